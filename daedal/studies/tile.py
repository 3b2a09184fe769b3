"""Tile read checks"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .amplifier import first_crossing, read_log
from .cell import StudyError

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
    edge = first_crossing(time, wave["v(on)"], supply / 2, falling=False)
    stop = first_crossing(time, wave["v(saen)"], supply / 2, falling=False, start=edge)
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


# Zero-bias capacitances of the SKY130 tt models (per um of width or perimeter, per um2 of area), and the
# oxide capacitance from toxe (4.148 nm NMOS, 4.23 nm PMOS)
DEVICE_CAPS = {
    "n": {"oxide": 8.32e-15, "overlap": 0.245e-15, "area": 1.34e-15, "perimeter": 0.037e-15},
    "p": {"oxide": 8.16e-15, "overlap": 0.052e-15, "area": 0.74e-15, "perimeter": 0.099e-15},
}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.I)


def spice_number(text):
    """A SPICE value with an optional scale suffix (1.5u, 2.9k)."""
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


DEVICE_LINE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet\S*\s+(.*)$", re.I)
CAP_LINE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def read_netlist(path):
    """Devices (drain, gate, source, polarity, parameters) and wiring capacitors of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise TileStudyError(f"{path} is missing")
    devices, caps = [], []
    for line in path.read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            drain, gate, source, _, polarity, rest = match.groups()
            values = dict(re.findall(r"(\w+)=(\S+)", rest))
            try:
                values = {key: spice_number(values[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
            except (KeyError, ValueError):
                raise TileStudyError(f"{path}: device line without w, l, ad, as, pd and ps: {line}") from None
            devices.append((drain.lower(), gate.lower(), source.lower(), polarity.lower(), values))
            continue
        match = CAP_LINE.match(line)
        if match:
            try:
                caps.append((match.group(1).lower(), match.group(2).lower(), spice_number(match.group(3))))
            except ValueError:
                raise TileStudyError(f"{path}: capacitor line without a value: {line}") from None
    if not devices:
        raise TileStudyError(f"{path} holds no SKY130 device")
    return devices, caps


def net_capacitance(devices, caps, net):
    """Wiring, gate and junction capacitance on one net, at zero bias; sizes in um."""
    net = net.lower()
    wiring = sum(value for first, second, value in caps if net in (first, second))
    gate = junction = 0.0
    for drain, gate_net, source, polarity, size in devices:
        table = DEVICE_CAPS[polarity]
        if gate_net == net:
            gate += table["oxide"] * size["w"] * size["l"] + 2 * table["overlap"] * size["w"]
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal == net:
                junction += table["area"] * size[area] + table["perimeter"] * size[perimeter]
    if wiring == gate == junction == 0:
        raise TileStudyError(f"net {net} is not in the netlist")
    return wiring + gate + junction




def read_timing(deck):
    """The read cycle's times in s from the .param lines of a read deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise TileStudyError(f"{deck} is missing")
    found = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, number, unit in re.findall(r"(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)\b", line):
                found[name.lower()] = float(number) * UNITS[unit]
    names = ("t0", "teq", "tact", "tchal", "thold")
    missing = [name for name in names if name not in found]
    if missing:
        raise TileStudyError(f"{deck} gives no {', '.join(missing)}")
    return {name: found[name] for name in names}


def switched_nets(ones, rows=8, amplifiers=10):
    """Nets charged from VDD once a cycle, with the share of the supply that each swings.

    The reset at the start of the cycle recharges the outputs that fell in the read before, which was the
    opposite of this one, so OUT (R) recharges for each bit that this read sets to 1."""
    nets = [(f"row{row}", 1.0) for row in range(rows)] + [(f"xrow{row}_inb", 1.0) for row in range(rows)]
    nets += [("eqi", 1.0), ("xeq_inb", 1.0), ("saeni", 1.0), ("xsaen_inb", 1.0)]
    for index in range(amplifiers):
        # the tail rises from about two thirds of the supply; one latch node and both stage nodes go full swing
        nets += [(f"xsa{index}_s", 0.35), (f"xsa{index}_a", 1.0), (f"xsa{index}_b", 1.0),
                 (f"xsa{index}_x", 0.5), (f"xsa{index}_y", 0.5)]
    outputs = [(f"r{bit}", f"outb{bit}") for bit in range(amplifiers - 2)]
    share = ones / len(outputs)
    for out, outb in outputs:
        nets += [(out, share), (outb, 1 - share)]
    nets += [("dummy0_out", 0.5), ("dummy0_outb", 0.5), ("dummy9_out", 0.5), ("dummy9_outb", 0.5)]
    return nets


def energy_by_hand(run, supply, netlist=None, load=2e-15):
    """Energy per bit of the measured cycle from its quiet supply currents and the switched charge."""
    run = Path(run)
    timing = read_timing(run / "run.sp")
    wave = read_wave(run / "read_wave.txt")
    ones = read_log(run / "run.log", ["ones"])["ones"]
    devices, caps = read_netlist(netlist or run / "cells.spice")
    t0, teq, tact, tchal, thold = (timing[name] for name in ("t0", "teq", "tact", "tchal", "thold"))
    tc, t1 = t0 + teq, t0 + teq + tchal + thold
    time, current = wave["time"], -wave["i(vdd)"]

    def quiet(at):
        return float(np.interp(at - 0.1e-9, time, current))

    static = [(quiet(tc), teq), (quiet(tc + tact), tact), (quiet(tc + tchal), tchal - tact), (quiet(t1), thold)]
    switched = [share * (net_capacitance(devices, caps, net) + (load if re.fullmatch(r"r\d", net) else 0.0))
                for net, share in switched_nets(ones)]
    return energy_per_bit(supply, static, switched), static, sum(switched)


def read_supply(deck):
    """The supply of a run from the title line that signoff writes ('* run at ff, 1.98 V, 125 C')."""
    deck = Path(deck)
    if not deck.is_file():
        raise TileStudyError(f"{deck} is missing")
    match = re.search(r"^\* run at \w+, ([\d.]+) V,", deck.read_text(), re.M)
    if not match:
        raise TileStudyError(f"{deck} does not give the run's supply on its title line")
    return float(match.group(1))


def agree(first, second, tolerance=0.10):
    """True when two figures of one quantity differ by at most the tolerance, relative to the second."""
    if second == 0:
        raise TileStudyError("cannot compare against zero")
    return abs(first - second) <= tolerance * abs(second)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the read bench's figures by a second method.")
    parser.add_argument("run", nargs="+", help="run folders of the read bench")
    args = parser.parse_args(argv)
    status = 0
    for run in args.run:
        supply = read_supply(Path(run) / "run.sp")
        printed = read_log(Path(run) / "run.log", ["decision_seen_ns", "energy_seen_pj"])
        second = 1e9 * decision_from_wave(Path(run) / "read_wave.txt", supply)
        same = agree(second, printed["decision_seen_ns"])
        status |= not same
        print(f"{run}: decision {printed['decision_seen_ns']:.3f} ns by the bench, {second:.3f} ns from the "
              f"waveform, {'agree' if same else 'DIFFER'}")
        energy, static, switched = energy_by_hand(run, supply)
        energy *= 1e12
        same = agree(energy, printed["energy_seen_pj"])
        status |= not same
        charge = sum(current * duration for current, duration in static)
        print(f"{run}: energy {printed['energy_seen_pj']:.3f} pJ a bit by the bench, {energy:.3f} pJ by hand "
              f"({1e12 * charge:.2f} pC static, {1e15 * switched:.0f} fF switched), {'agree' if same else 'DIFFER'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
