"""Trip points of the short read against the full read"""

import argparse
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .reads import (BITS, COLUMNS, ROWS, CHALLENGE_A, ReadError, Timing, chip_seed, environment, header_with_seed,
                    spice_init)

# bits decided by disjoint bitline pairs: bit b compares BL b with BL b+1
PARITIES = {"even": (0, 2, 4, 6), "odd": (1, 3, 5, 7)}
SPAN = 8e-6
ITERATIONS = 13


@dataclass(frozen=True)
class FullTiming:
    """The settled read of the read bench: idle, challenge at tc, sense 4 ns later, release, hold"""
    t0: float = 0.5e-9
    teq: float = 2e-9
    tact: float = 4e-9
    tchal: float = 7e-9
    thold: float = 1e-9
    edge: float = 50e-12
    step: float = 10e-12

    @property
    def tc(self):
        return self.t0 + self.teq

    @property
    def t1(self):
        return self.tc + self.tchal + self.thold

    @property
    def stop(self):
        return self.t1 + 0.2e-9

    @property
    def sample(self):
        return self.t1 - 0.1e-9


def controls(form, vdd, short, full):
    """EQ, SAEN and challenge sources of one form of the read"""
    if form == "short":
        eq_end = short.eq_fall + short.edge
        sense_end = short.sense + short.edge
        lines = [f"veq equ 0 pwl(0 {vdd:g} {short.eq_fall:g} {vdd:g} {eq_end:g} 0)",
                 f"vsa saen 0 pwl(0 {vdd:g} {short.sense:g} {vdd:g} {sense_end:g} 0)",
                 f"von on 0 pwl(0 0 {short.rise:g} 0 {short.rise + short.edge:g} {vdd:g})"]
        return lines, short.step, short.stop, short.stop - short.step
    if form == "full":
        f = full
        release = f.t1 + f.edge
        lines = [f"veq equ 0 pwl(0 {vdd:g} {f.tc + 0.5e-9:g} {vdd:g} {f.tc + 0.5e-9 + f.edge:g} 0 "
                 f"{f.t1:g} 0 {release:g} {vdd:g})",
                 f"vsa saen 0 pwl(0 {vdd:g} {f.tc + f.tact:g} {vdd:g} {f.tc + f.tact + f.edge:g} 0 "
                 f"{f.t1:g} 0 {release:g} {vdd:g})",
                 f"von on 0 pwl(0 0 {f.tc:g} 0 {f.tc + f.edge:g} {vdd:g} {f.tc + f.tchal:g} {vdd:g} "
                 f"{f.tc + f.tchal + f.edge:g} 0)"]
        return lines, f.step, f.stop, f.sample
    raise ReadError(f"no read form {form!r}")


def trip_deck(header, netlist, seed, form, parity, vdd, short=Timing(), full=FullTiming(),
              iterations=ITERATIONS, span=SPAN):
    """Bisection of the trip points of four amplifiers with disjoint bitline pairs, in one process"""
    bits = PARITIES[parity]
    sources, step, stop, sample = controls(form, vdd, short, full)
    challenge = " ".join("on" if row in CHALLENGE_A else "0" for row in range(ROWS))
    outputs = " ".join(f"r{bit}" for bit in range(BITS))
    lines = [f"PUF tile trip points, {form} read, {parity} bits", header_with_seed(header, seed).rstrip(),
             f".include {netlist}", "", "* supply and controls", f"vdd vdd 0 dc {vdd:g}"] + sources
    lines += ["", "* the tile and a register input on every response bit",
              f"xtile vdd {challenge} equ saen {outputs} vdd 0 puf_tile"]
    lines += [f"cr{bit} r{bit} 0 2f" for bit in range(BITS)]
    lines += ["", "* a current into every bitline"]
    lines += [f"iinj{column} 0 xtile.bl{column} dc 0" for column in range(COLUMNS)]
    lines += ["", ".control", "set num_threads=1", "option method=gear",
              f"let lo = vector({len(bits)})", f"let hi = vector({len(bits)})",
              f"let lo = 0 * lo - {span:g}", f"let hi = 0 * hi + {span:g}", "let pass = 0",
              f"while pass < {iterations}", "  let mid = (lo + hi) / 2"]

    # half the difference reaches the amplifier from each side of the pair
    for index, bit in enumerate(bits):
        lines += [f"  let up = mid[{index}]", "  let down = -up",
                  f"  alter iinj{bit + 1} dc = $&up", f"  alter iinj{bit} dc = $&down"]
    lines += [f"  tran {step:g} {stop:g}", "  meas tran supply find v(vdd) at=0"]
    for index, bit in enumerate(bits):
        lines += [f"  meas tran out{bit} find v(r{bit}) at={sample:g}",
                  f"  if out{bit} gt supply / 2", f"    let hi[{index}] = mid[{index}]",
                  "  else", f"    let lo[{index}] = mid[{index}]", "  end"]
    lines += ["  let pass = pass + 1", "end"]
    for index, bit in enumerate(bits):
        lines += [f"let low = lo[{index}]", f"let high = hi[{index}]", f'echo "trip {bit} $&low $&high"']
    lines += ['echo "trips done"', ".endc", ".end", ""]
    return "\n".join(lines)


def interval(name, low, high):
    """The two ends of a search's last interval, as numbers in order"""
    try:
        low, high = float(low), float(high)
    except ValueError:
        raise ReadError(f"{name}: {low!r} {high!r} are not numbers") from None
    if not (math.isfinite(low) and math.isfinite(high)) or high < low:
        raise ReadError(f"{name}: interval {low} to {high}")
    return low, high


def parse_trips(text, parity, span=SPAN):
    """Trip point of each bit, midway in its last interval; a bit that never flipped fails"""
    if "trips done" not in text:
        raise ReadError("the log does not end its trip search; the simulation failed")
    if re.search(r"^\s*Error\b", text, re.MULTILINE):
        raise ReadError("the log reports an error")
    found = {}
    for bit, low, high in re.findall(r"^trip (\d+) (\S+) (\S+)\s*$", text, re.MULTILINE):
        low, high = interval(f"trip {bit}", low, high)
        if low <= -span * 0.999 or high >= span * 0.999:
            raise ReadError(f"trip {bit} lies outside +-{span:g} A")
        found[int(bit)] = (low + high) / 2
    if sorted(found) != sorted(PARITIES[parity]):
        raise ReadError(f"the log gives trips for bits {sorted(found)}, not {list(PARITIES[parity])}")
    return found


def label(form, step):
    return f"{form}{round(step * 1e12)}p"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daedal.studies.shortform",
                                     description="Trip points of every amplifier of one chip, short and full read")
    parser.add_argument("--config", required=True, help="signoff configuration, for its [spice] init lines")
    parser.add_argument("--steps", default="20e-12", help="largest steps of the short read, comma separated")
    parser.add_argument("--iterations", type=int, default=ITERATIONS)
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        Path(netlist).read_text()
        seed = chip_seed(int(environment("SIGNOFF_SEED")), 0)
        vdd = float(environment("SIGNOFF_VDD"))
        (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in spice_init(args.config)))
        forms = [("full", FullTiming().step)] + [("short", float(step)) for step in args.steps.split(",")]
        jobs = []
        for form, step in forms:
            for parity in PARITIES:
                name = f"{label(form, step)}_{parity}"
                text = trip_deck(header, netlist, seed, form, parity, vdd, short=Timing(step=step),
                                 iterations=args.iterations)
                (folder / f"{name}.sp").write_text(text)
                log = open(folder / f"{name}.log", "w")
                jobs.append((name, form, step, parity, log,
                             subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                              stderr=subprocess.STDOUT)))
        start = time.monotonic()
        trips = {}
        for name, form, step, parity, log, process in jobs:
            if process.wait() != 0:
                raise ReadError(f"{name}: ngspice exited with {process.returncode}")
            log.close()
            for bit, value in parse_trips((folder / f"{name}.log").read_text(), parity).items():
                trips[form, step, bit] = value
            print(f"{name}: done after {time.monotonic() - start:.0f} s", flush=True)
        full_step = FullTiming().step
        for form, step in forms:
            for bit in range(BITS):
                print(f"trip_{label(form, step)}_bit{bit}_na = {1e9 * trips[form, step, bit]:.4f}")
        for form, step in forms[1:]:
            worst = max(abs(trips[form, step, bit] - trips["full", full_step, bit]) for bit in range(BITS))
            print(f"worst_{label(form, step)}_na = {1e9 * worst:.4f}")
    except (ReadError, OSError, ValueError) as error:
        print(f"shortform: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
