"""Trip points of the tile's amplifiers after each history"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .amplifier import AmpStudyError, read_sigma_d
from .reads import (AMPLIFIERS, BITS, CHALLENGE_A, COLUMNS, ROWS, SEED_LIMIT, ReadError, Timing, check_bitlines,
                    environment, header_with_seed, latch_node, load_config, spice_init)
from .shortform import PARITIES, interval

# latch levels held before the read: x, y in units of the supply; after0 follows a read of 0 (x high)
HISTORIES = {"settled": (0, 0), "after0": (1, 0), "after1": (0, 1)}
SPAN = 8e-6
WINDOW = 0.5e-6
COARSE = 17
FINE = 13


# the last read's hold ends at T0 and the idle lasts t_eq, so the challenge rises 2.5 ns into the run
T0 = 0.5e-9
TEQ = 2e-9
STEP = 10e-12


def cycle(step=STEP):
    """The read bench's read after an earlier one: the statistics benches' read, t_eq after the reset"""
    return Timing(rise=T0 + TEQ, step=step)


def sample_time(timing):
    return timing.stop - timing.step


def controls(history, vdd, timing):
    """Pulse parameters of EQ and SAEN: high from the start after a long idle, or low until t0 after a read"""
    if history not in HISTORIES:
        raise ReadError(f"no history {history!r}")
    edge, hold, period = timing.edge, 1.0, 2.0
    if history == "settled":
        return (f"{vdd:g} 0 {timing.eq_fall:g} {edge:g} {edge:g} {hold:g} {period:g}",
                f"{vdd:g} 0 {timing.sense:g} {edge:g} {edge:g} {hold:g} {period:g}")

    # both fall at the same moments as after a long idle
    return (f"0 {vdd:g} {T0:g} {edge:g} {edge:g} {timing.eq_fall - T0 - edge:g} {period:g}",
            f"0 {vdd:g} {T0:g} {edge:g} {edge:g} {timing.sense - T0 - edge:g} {period:g}")


def deck(header, netlist, seed, parity, vdd, histories, timing=None, coarse=COARSE, fine=FINE, span=SPAN,
         window=WINDOW, netlist_text=None, decide="latch"):
    """Bisection of four trip points in one process, first after a long idle, then after each other history.

    decide="latch" takes each bit from the sign of its latch (1 when y is above x), decide="output" from its R
    output against half the supply."""
    if decide not in ("latch", "output"):
        raise ReadError(f"no decision {decide!r}; use latch or output")
    if not histories or histories[0] != "settled" or len(set(histories)) != len(histories):
        raise ReadError(f"histories {list(histories)} must start with settled and name each once")
    timing = timing or cycle()
    for history in histories:
        controls(history, vdd, timing)
    bits = PARITIES[parity]
    netlist = Path(netlist).resolve()
    if netlist_text is None:
        netlist_text = netlist.read_text()
    check_bitlines(netlist_text)
    challenge = " ".join("c" if row in CHALLENGE_A else "0" for row in range(ROWS))
    outputs = " ".join(f"r{bit}" for bit in range(BITS))
    eq, sense = controls("settled", vdd, timing)
    lines = [f"PUF tile trip points after each history, {parity} bits", header_with_seed(header, seed).rstrip(),
             f".include {netlist}", "", ".param icx = 0 icy = 0", "",
             "* supply and controls", f"vdd vdd 0 dc {vdd:g}", f"veq equ 0 pulse({eq})", f"vsa saen 0 pulse({sense})",
             f"vc c 0 pulse(0 {vdd:g} {timing.rise:g} {timing.edge:g} {timing.edge:g} 1 2)", "",
             "* the tile and a register input on every response bit",
             f"xtile vdd {challenge} equ saen {outputs} vdd 0 puf_tile"]
    lines += [f"cr{bit} r{bit} 0 2f" for bit in range(BITS)]
    lines += ["", "* a current into every bitline"]
    lines += [f"iinj{column} 0 xtile.bl{column} dc 0" for column in range(COLUMNS)]
    lines += ["", "* latch nodes before the read; the settled history holds them at their reset level"]
    for amplifier in range(AMPLIFIERS):
        x, y = latch_node(netlist_text, amplifier, "x"), latch_node(netlist_text, amplifier, "y")
        lines.append(f".ic v({x})={{icx*{vdd:g}}} v({y})={{icy*{vdd:g}}}")

    # keep only what is measured: 40 transients of the whole tile would otherwise hold every node
    latches = {bit: (latch_node(netlist_text, bit + 1, "x"), latch_node(netlist_text, bit + 1, "y")) for bit in bits}
    kept = [f"v(r{bit})" for bit in range(BITS)] if decide == "output" else \
        [f"v({node})" for bit in bits for node in latches[bit]]
    lines += ["", ".save " + " ".join(["v(vdd)"] + kept)]
    lines += ["", ".control", "set num_threads=1", "option method=gear",
              f"let lo = vector({len(bits)})", f"let hi = vector({len(bits)})", f"let base = vector({len(bits)})"]
    for number, history in enumerate(histories):
        x, y = HISTORIES[history]
        eq, sense = controls(history, vdd, timing)
        lines += ["", f"* {history}"]
        if number:
            lines += [f"alterparam icx = {x}", f"alterparam icy = {y}", "reset",
                      f"alter @veq[pulse] = [ {eq} ]", f"alter @vsa[pulse] = [ {sense} ]",
                      f"let lo = base - {window:g}", f"let hi = base + {window:g}"]
        else:
            lines += [f"let lo = 0 * lo - {span:g}", f"let hi = 0 * hi + {span:g}"]
        lines += ["let pass = 0", f"while pass < {fine if number else coarse}", "  let mid = (lo + hi) / 2"]

        # half the difference reaches the amplifier from each side of the pair
        for index, bit in enumerate(bits):
            lines += [f"  let up = mid[{index}]", "  let down = -up",
                      f"  alter iinj{bit + 1} dc = $&up", f"  alter iinj{bit} dc = $&down"]
        lines += [f"  tran {timing.step:g} {timing.stop:g}", "  meas tran supply find v(vdd) at=0"]
        for index, bit in enumerate(bits):
            if decide == "output":
                lines += [f"  meas tran out{bit} find v(r{bit}) at={sample_time(timing):g}",
                          f"  let one = out{bit} gt supply / 2"]
            else:
                x, y = latches[bit]
                lines += [f"  meas tran x{bit} find v({x}) at={sample_time(timing):g}",
                          f"  meas tran y{bit} find v({y}) at={sample_time(timing):g}", f"  let one = y{bit} gt x{bit}"]
            lines += ["  if one", f"    let hi[{index}] = mid[{index}]",
                      "  else", f"    let lo[{index}] = mid[{index}]", "  end"]
        lines += ["  let pass = pass + 1", "end"]
        for index, bit in enumerate(bits):
            lines += [f"let low = lo[{index}]", f"let high = hi[{index}]",
                      f'echo "trip {history} {bit} $&low $&high"']
        if not number:
            lines.append("let base = (lo + hi) / 2")
    lines += ['echo "trips done"', ".endc", ".end", ""]
    return "\n".join(lines)


def parse_trips(text, parity, histories, span=SPAN, window=WINDOW):
    """Trip point of each bit after each history, midway in its last interval"""
    if "trips done" not in text:
        raise ReadError("the log does not end its trip search; the simulation failed")
    for line in text.splitlines():
        if re.search(r"^\s*Error\b|\berror:|simulation interrupted|doAnalyses: |aborted", line, re.IGNORECASE):
            raise ReadError(f"the log reports an error: {line.strip()}")
    found = {}
    for history, bit, low, high in re.findall(r"^trip (\w+) (\d+) (\S+) (\S+)\s*$", text, re.MULTILINE):
        low, high = interval(f"trip {history} {bit}", low, high)
        if (history, int(bit)) in found:
            raise ReadError(f"trip {history} {bit} is printed twice")
        found[history, int(bit)] = (low, high)
    expected = {(history, bit) for history in histories for bit in PARITIES[parity]}
    if set(found) != expected:
        raise ReadError(f"the log gives trips {sorted(found)}, not {sorted(expected)}")

    # a search that ends at the edge of its range never saw the output flip
    trips = {}
    for (history, bit), (low, high) in found.items():
        if history == "settled":
            edges = (-span, span)
        else:
            base = sum(found["settled", bit]) / 2
            edges = (base - window, base + window)
        margin = 1e-3 * (edges[1] - edges[0])
        if low <= edges[0] + margin or high >= edges[1] - margin:
            raise ReadError(f"trip {history} {bit} lies at the edge of its search, {edges[0]:g} to {edges[1]:g} A")
        trips[history, bit] = (low + high) / 2
    return trips


def memory(trips, histories):
    """Largest shift of each bit's trip point between the settled history and any other"""
    others = [history for history in histories if history != "settled"]
    if not others:
        raise ReadError("the memory needs a history besides settled")
    bits = sorted({bit for _, bit in trips})
    return {bit: max(abs(trips[history, bit] - trips["settled", bit]) for history in others) for bit in bits}


def corner_points(config):
    """Supply and temperature of each corner named in the configuration and the files it includes"""
    path = Path(config)
    table = load_config(path)
    points = {}
    for included in [table.get("include", [])] if isinstance(table.get("include"), str) else table.get("include", []):
        points.update(corner_points(included))
    for corner in table.get("corner", []):
        try:
            points[corner["name"]] = (float(corner["vdd"]), float(corner["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ReadError(f"{path}: a corner lacks its name, vdd or temp") from None
    return points


def sigma_key(corner, vdd, temp, points, table):
    """Row of the sigma_D table for a run: its corner at the corner's own temperature, or tt at 125 C"""
    if corner == "tt" and abs(temp - 125) < 1e-6 and "tt_125" in table:
        return "tt_125"
    if corner not in points:
        raise ReadError(f"no corner {corner!r} in the configuration")
    if abs(points[corner][1] - temp) > 1e-6 or corner not in table:
        raise ReadError(f"the sigma_D table has no row for {corner} at {temp:g} C")
    return corner


def header_seed(header):
    """The seed that the run's header sets"""
    found = re.findall(r"^[ \t]*\.options?[ \t][^\n]*?\bseed[ \t]*=[ \t]*(\d+)", header, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ReadError(f"the header holds {len(found)} seed options, not one")
    return int(found[0])


def with_mismatch(header):
    """The run's header with device mismatch switched on"""
    pattern = re.compile(r"^([ \t]*\.param[ \t]+MC_MM_SWITCH[ \t]*=[ \t]*)([01])[ \t]*$", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(header)) != 1:
        raise ReadError("the header does not set MC_MM_SWITCH exactly once")
    return pattern.sub(lambda match: f"{match.group(1)}1", header)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daedal.studies.trips",
                                     description="Trip points of the tile's amplifiers after each history")
    parser.add_argument("mode", choices=["memory", "imbalance"])
    parser.add_argument("--config", required=True, help="signoff configuration, for its corners and init lines")
    parser.add_argument("--sigma", required=True, help="sigma_D table of the cell study")
    parser.add_argument("--coarse", type=int, default=COARSE, help="bisection steps after a long idle")
    parser.add_argument("--fine", type=int, default=FINE, help="bisection steps after each other history")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step in seconds")
    parser.add_argument("--decide", choices=["latch", "output"], default="latch",
                        help="take a bit from its latch nodes or from its R output")
    parser.add_argument("--parities", default="even,odd", help="bit sets to search, even, odd or both")
    args = parser.parse_args(argv)
    histories = list(HISTORIES) if args.mode == "memory" else ["settled"]
    try:
        # a run named with --at parity=0 or 1 searches only the even or the odd bits
        parity = os.environ.get("SIGNOFF_PARITY", os.environ.get("SIGNOFF_parity"))
        if parity:
            number = float(parity)
            if number not in (0, 1):
                raise ReadError(f"parity {parity} is neither 0 (even bits) nor 1 (odd bits)")
            args.parities = "odd" if number else "even"
        parities = args.parities.split(",")
        if not parities or len(set(parities)) != len(parities) or not set(parities) <= set(PARITIES):
            raise ReadError(f"--parities {args.parities!r} must name even, odd or both once")
        searched = sorted(bit for parity in parities for bit in PARITIES[parity])
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        netlist_text = netlist.read_text()
        # a chip named with --at chip=N on a run without samples is the read bench's sample N: mismatch on, seed N
        chip = os.environ.get("SIGNOFF_CHIP", os.environ.get("SIGNOFF_chip"))
        if chip:
            seed = int(float(chip))
            if not 0 < seed <= SEED_LIMIT:
                raise ReadError(f"chip seed {chip} is out of 1 to {SEED_LIMIT}")
            header = with_mismatch(header)
        elif os.environ.get("SIGNOFF_SEED"):
            seed = int(os.environ["SIGNOFF_SEED"])
        else:
            # a run without samples has no seed of its own and no mismatch, so the header's seed stands
            seed = header_seed(header)
        corner = environment("SIGNOFF_CORNER")
        vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
        table = read_sigma_d(args.sigma)
        sigma = table[sigma_key(corner, vdd, temp, corner_points(args.config), table)]
        (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in spice_init(args.config)))
        timing = cycle(args.step)

        jobs = []
        for parity in parities:
            text = deck(header, netlist, seed, parity, vdd, histories, timing, args.coarse, args.fine,
                        netlist_text=netlist_text, decide=args.decide)
            (folder / f"{parity}.sp").write_text(text)
            log = open(folder / f"{parity}.log", "w")
            try:
                process = subprocess.Popen(["ngspice", "-b", f"{parity}.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise ReadError("ngspice is not on the PATH") from None
            jobs.append((parity, log, process))
        start = time.monotonic()
        trips = {}
        for parity, log, process in jobs:
            process.wait()
            log.close()
            if process.returncode != 0:
                raise ReadError(f"{parity}: ngspice exited with {process.returncode}")
            trips.update(parse_trips((folder / f"{parity}.log").read_text(), parity, histories))
            print(f"{parity} bits: done after {time.monotonic() - start:.0f} s", flush=True)

        for bit in searched:
            for history in histories:
                print(f"trip_{history}_bit{bit}_na = {1e9 * trips[history, bit]:.4f}")
        if args.mode == "imbalance":
            ratios = {bit: abs(trips["settled", bit]) / sigma for bit in searched}
            for bit in searched:
                print(f"imbalance_bit{bit}_sigma_d = {ratios[bit]:.5f}")
            print(f"imbalance_sigma_d = {max(ratios.values()):.5f}")
        else:
            shifts = memory(trips, histories)
            for bit in searched:
                print(f"memory_bit{bit}_sigma_d = {shifts[bit] / sigma:.5f}")
            print(f"memory_sigma_d = {max(shifts.values()) / sigma:.5f}")
        print(f"sigma_d_na = {1e9 * sigma:.2f}")
        print(f"chip_seed = {seed}")
    except (ReadError, AmpStudyError, OSError, ValueError) as error:
        print(f"trips: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
