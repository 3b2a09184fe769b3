"""Tile read checks"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .ampstudy import read_log
from .cellstudy import StudyError

BITS = 8
WAVE_COLUMNS = ["time", "v(on)", "v(saen)"] + [f"v(r{bit})" for bit in range(BITS)] + ["i(vdd)"]
# share of the supply around the final rail that counts as settled
BAND = 0.1


class TileStudyError(StudyError):
    pass


# Waveforms

def read_wave(path, columns=WAVE_COLUMNS):
    """Columns of an ngspice wrdata file written with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise TileStudyError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise TileStudyError(f"{path} is empty")
    header = lines[0].split()
    if header != columns:
        raise TileStudyError(f"{path} holds columns {header}, not {columns}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise TileStudyError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or len(data) < 2:
        raise TileStudyError(f"{path} has rows of the wrong length or too few rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TileStudyError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossing(time, value, level, rising, start=0.0):
    """First crossing of a level after start, by linear interpolation."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = value[index - 1], value[index]
        if (before < level <= after) if rising else (before > level >= after):
            return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
    raise TileStudyError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")


def last_settle(time, value, rail, band, start, stop):
    """Time after which the value stays within band of its rail, between start and stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = np.abs(value - rail) <= band
    window = np.flatnonzero((time >= start) & (time <= stop))
    if len(window) == 0:
        raise TileStudyError("the waveform has no samples in the window")
    if not inside[window[-1]]:
        raise TileStudyError(f"the value is not within {band:g} of {rail:g} at {stop:g} s")
    outside = [index for index in window if not inside[index]]
    if not outside:
        return start
    index = outside[-1]
    level = rail - band if rail > value[index] else rail + band
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def decision_from_wave(path, supply):
    """Challenge edge at half the supply to the last response bit within a tenth of the supply of its rail.

    The window ends where SAEN rises again, which starts the next idle; the rails are read just before it."""
    wave = read_wave(path)
    time = wave["time"]
    edge = crossing(time, wave["v(on)"], supply / 2, rising=True)
    stop = crossing(time, wave["v(saen)"], supply / 2, rising=True, start=edge)
    last = np.flatnonzero(time < stop)[-1]
    settled = []
    for bit in range(BITS):
        value = wave[f"v(r{bit})"]
        rail = supply if value[last] > supply / 2 else 0.0
        settled.append(last_settle(time, value, rail, BAND * supply, edge, time[last]))
    return max(settled) - edge


# Energy

def energy_per_bit(supply, static, switched, bits=BITS):
    """Supply energy of one cycle per bit from static currents and switched charges.

    static holds (current in A, duration in s) pairs; switched holds the capacitances in F that are charged
    from the supply once a cycle."""
    if supply <= 0:
        raise TileStudyError("the supply must be positive")
    for current, duration in static:
        if current < 0 or duration < 0:
            raise TileStudyError(f"a static part of {current:g} A over {duration:g} s is not a drawn charge")
    if any(capacitance < 0 for capacitance in switched):
        raise TileStudyError("a switched capacitance is negative")
    charge = sum(current * duration for current, duration in static) + sum(switched) * supply
    return supply * charge / bits


def agree(first, second, tolerance=0.10):
    """True when two figures of one quantity differ by at most the tolerance, relative to the second."""
    if second == 0:
        raise TileStudyError("cannot compare against zero")
    return abs(first - second) <= tolerance * abs(second)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the read bench's decision time against its waveform.")
    parser.add_argument("run", nargs="+", help="run folders of the read bench")
    parser.add_argument("--supply", type=float, required=True)
    args = parser.parse_args(argv)
    status = 0
    for run in args.run:
        printed = read_log(Path(run) / "run.log", ["decision_ns"])["decision_ns"]
        second = 1e9 * decision_from_wave(Path(run) / "read_wave.txt", args.supply)
        same = agree(second, printed)
        status |= not same
        print(f"{run}: bench {printed:.3f} ns, waveform {second:.3f} ns, {'agree' if same else 'DIFFER'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
