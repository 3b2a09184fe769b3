"""PUF tile reads for the statistics benches"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import metrics

BITS = 8
ROWS = 16
COLUMNS = 9
AMPLIFIERS = 10
NOMINAL_TEMP = 27.0
# ngspice keeps its seed in a signed 32-bit integer
SEED_LIMIT = 2**31 - 1
CHALLENGE_A = tuple(range(0, 8))
CHALLENGE_B = tuple(range(4, 12))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReadError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    """Read from the settled idle state: challenge edge, EQ 0.5 ns later, SAEN 4 ns after the edge"""
    rise: float = 50e-12
    edge: float = 50e-12
    overlap: float = 0.5e-9
    active: float = 4e-9
    window: float = 2.5e-9
    step: float = 20e-12

    @property
    def eq_fall(self):
        return self.rise + self.overlap

    @property
    def sense(self):
        return self.rise + self.active

    @property
    def stop(self):
        return self.sense + self.edge + self.window


@dataclass(frozen=True)
class Read:
    label: str
    vdd: float
    temp: float
    rows: tuple = CHALLENGE_A


@dataclass
class ChipResult:
    seed: int
    bits: dict = field(default_factory=dict)
    unsettled: dict = field(default_factory=dict)
    bitlines: dict = field(default_factory=dict)
    seconds: float = 0.0

    def response(self, label):
        return "".join(str(bit) for bit in self.bits[label])

    def smallest_difference(self, label):
        lines = self.bitlines[label]
        return min(abs(lines[column + 1] - lines[column]) for column in range(COLUMNS - 1))


# Seeds and header

def chip_seed(sample_seed, chip):
    """Seed of one chip of a run: 100 times the run's seed plus the chip's number"""
    if sample_seed < 0 or not 0 <= chip < 100:
        raise ReadError(f"no chip seed for run seed {sample_seed} and chip {chip}")
    return (100 * sample_seed + chip) % SEED_LIMIT or SEED_LIMIT


def header_with_seed(text, seed):
    """The run's header with its seed replaced, for inlining at the deck's top level"""
    pattern = re.compile(r"^([ \t]*\.options?[ \t][^\n]*?\bseed[ \t]*=[ \t]*)(\d+)", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReadError(f"the header holds {len(found)} seed options, not one")
    return pattern.sub(lambda match: f"{match.group(1)}{seed}", text)


def header_value(text, name):
    found = re.findall(rf"^[ \t]*\.param[ \t]+{name}[ \t]*=[ \t]*({NUMBER})[ \t]*$", text,
                       re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ReadError(f"the header sets no parameter {name}")
    return float(found[-1])


def load_config(config):
    """A signoff configuration's table"""
    path = Path(config)
    if not path.is_file():
        raise ReadError(f"configuration {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReadError(f"{path}: {error}") from None


def spice_init(config):
    """The [spice] init lines of a signoff configuration, which signoff leaves out of a command's run folder"""
    path = Path(config)
    table = load_config(path)
    spice = table.get("spice", {})
    if not isinstance(spice, dict):
        raise ReadError(f"{path}: spice must be a table")
    lines = spice.get("init", [])
    if not isinstance(lines, list) or not all(isinstance(line, str) for line in lines):
        raise ReadError(f"{path}: [spice] init must be a list of strings")
    return lines


# Noise sources

@dataclass(frozen=True)
class NoisePoint:
    vdd: float
    temp: float
    bitline_na: float
    latch_na: float


def read_noise(path):
    """Noise source table: one row for each supply and temperature"""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"noise table {path} is missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows:
        raise ReadError(f"noise table {path} is empty")
    reader = csv.DictReader(rows)
    need = {"vdd", "temp", "bitline_na", "latch_na"}
    if not need <= set(reader.fieldnames or []):
        raise ReadError(f"noise table {path} lacks columns {sorted(need - set(reader.fieldnames or []))}")
    points = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise ReadError(f"noise table {path}, row {number} has {'more' if None in row else 'fewer'} fields "
                            f"than the header")
        try:
            point = NoisePoint(*(float(row[name]) for name in ("vdd", "temp", "bitline_na", "latch_na")))
        except (TypeError, ValueError):
            raise ReadError(f"noise table {path}, row {number}: {row}") from None
        if point.bitline_na < 0 or point.latch_na < 0 or not all(map(math.isfinite, vars(point).values())):
            raise ReadError(f"noise table {path}, row {number}: a source rms is negative or not finite")
        points.append(point)
    return points


def noise_at(points, vdd, temp):
    found = [point for point in points if abs(point.vdd - vdd) < 1e-6 and abs(point.temp - temp) < 1e-6]
    if len(found) != 1:
        raise ReadError(f"the noise table has {len(found)} rows for {vdd:g} V and {temp:g} C, not one")
    return found[0]


# Deck

def latch_node(netlist_text, amplifier, name):
    """Node of an amplifier inside the tile, in the flat extracted netlist or the schematic's"""
    flat = f"xsa{amplifier}_{name}"
    if re.search(rf"\b{flat}\b", netlist_text, re.IGNORECASE):
        return f"xtile.{flat}"
    if re.search(rf"^xsa{amplifier}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        return f"xtile.xsa{amplifier}.{name}"
    raise ReadError(f"the tile holds no amplifier {amplifier} with a node {name}")


def pulses(read, timing):
    """Pulse parameters of the controls for one read: rows rise, EQ and SAEN fall, at the read's supply"""
    hold, period = 1.0, 2.0

    def edge(start, first, second):
        return f"{first:g} {second:g} {start:g} {timing.edge:g} {timing.edge:g} {hold:g} {period:g}"

    return {"rise": [edge(timing.rise, 0, read.vdd if row in read.rows else 0) for row in range(ROWS)],
            "eq": edge(timing.eq_fall, read.vdd, 0), "sense": edge(timing.sense, read.vdd, 0)}


def check_bitlines(netlist_text):
    # a source on a node the tile lacks would float a new node and pass without an error
    missing = [f"bl{column}" for column in range(COLUMNS)
               if not re.search(rf"\bbl{column}\b", netlist_text, re.IGNORECASE)]
    if missing:
        raise ReadError(f"the tile has no bitline nodes {missing}")


def deck(header, netlist, seed, reads, noise=None, timing=Timing(), netlist_text=None):
    """ngspice deck of one chip read once for each entry of reads, in one process"""
    if not reads:
        raise ReadError("a deck needs at least one read")
    netlist = Path(netlist).resolve()
    if netlist_text is None:
        netlist_text = netlist.read_text()
    check_bitlines(netlist_text)
    lines = ["PUF tile decision reads of one chip", header_with_seed(header, seed).rstrip(),
             f".include {netlist}", ""]

    # supply and controls
    first = pulses(reads[0], timing)
    lines += ["* supply, and PEN tied to it",
              f"vdd vdd 0 dc {reads[0].vdd:g}",
              "vss vss 0 dc 0", "",
              "* challenge, EQ and SAEN; each read sets their levels to its supply"]

    # plain sources: a B-source control stalled the time step at the EQ edge in 3 of 64 runs
    for row in range(ROWS):
        lines.append(f"vc{row} c{row} 0 pulse({first['rise'][row]})")
    lines += [f"veq equ 0 pulse({first['eq']})", f"vsa saen 0 pulse({first['sense']})", ""]
    challenge = " ".join(f"c{row}" for row in range(ROWS))
    outputs = " ".join(f"r{bit}" for bit in range(BITS))
    lines += ["* the tile and a register input on every response bit",
              f"xtile vdd {challenge} equ saen {outputs} vdd vss puf_tile"]
    lines += [f"cr{bit} r{bit} 0 2f" for bit in range(BITS)]

    # one Gaussian value per read at every bitline and latch input
    if noise is not None:
        lines += ["", "* noise: a new unit value for each read, scaled by the gains below"]
        hold = 4 * timing.stop
        sources = [(f"bl{column}", f"xtile.bl{column}") for column in range(COLUMNS)]
        for amplifier in range(AMPLIFIERS):
            for name in ("p", "q"):
                sources.append((f"{name}{amplifier}", latch_node(netlist_text, amplifier, name)))
        for name, node in sources:
            lines.append(f"vn{name} n{name} 0 dc 0 trrandom(2 {hold:g} 0 1 0)")
            lines.append(f"rn{name} n{name} 0 1k")
            lines.append(f"gn{name} 0 {node} n{name} 0 0")
    lines += ["", ".control", "set num_threads=1", "option method=gear"]

    # reads
    sample = timing.stop - timing.step
    for index, read in enumerate(reads):
        lines += ["", f"* read {index}: {read.label}", f"option temp = {read.temp:g}", f"alter vdd dc = {read.vdd:g}"]
        levels = pulses(read, timing)
        for row in range(ROWS):
            lines.append(f"alter @vc{row}[pulse] = [ {levels['rise'][row]} ]")
        lines += [f"alter @veq[pulse] = [ {levels['eq']} ]", f"alter @vsa[pulse] = [ {levels['sense']} ]"]
        if noise is not None:
            point = noise_at(noise, read.vdd, read.temp)
            for column in range(COLUMNS):
                lines.append(f"alter @gnbl{column}[gain] = {point.bitline_na * 1e-9:g}")
            for amplifier in range(AMPLIFIERS):
                for name in ("p", "q"):
                    lines.append(f"alter @gn{name}{amplifier}[gain] = {point.latch_na * 1e-9:g}")
        lines.append(f"tran {timing.step:g} {timing.stop:g}")
        for column in range(COLUMNS):
            lines.append(f"meas tran line{column} find v(xtile.bl{column}) at={timing.sense:g}")
            lines.append(f'echo "bitline {index} {column} $&line{column}"')
        for bit in range(BITS):
            lines.append(f"meas tran out{bit} find v(r{bit}) at={sample:g}")
            lines.append(f'echo "output {index} {bit} $&out{bit}"')
    lines += ['echo "reads done"', ".endc", ".end", ""]
    return "\n".join(lines)


# Log

def parse_log(text, reads, vdds):
    """Bits, unsettled outputs and sense-edge bitlines of each read from an ngspice log"""
    if "reads done" not in text:
        raise ReadError("the log does not end its reads; the simulation failed")
    for line in text.splitlines():
        if re.search(r"^\s*Error\b|\berror:|simulation interrupted|doAnalyses: |aborted", line, re.IGNORECASE):
            raise ReadError(f"the log reports an error: {line.strip()}")
    outputs, bitlines = {}, {}
    for kind, index, position, value in re.findall(rf"^(output|bitline) (\d+) (\d+) (\S+)\s*$", text, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            raise ReadError(f"read {index}, {kind} {position}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ReadError(f"read {index}, {kind} {position}: {value}")
        table = outputs if kind == "output" else bitlines
        key = (int(index), int(position))
        if key[0] >= len(reads) or key[1] >= (BITS if kind == "output" else COLUMNS):
            raise ReadError(f"the log prints {kind} {position} of read {index}, which the deck does not hold")
        if key in table:
            raise ReadError(f"read {index}, {kind} {position} is printed twice")
        table[key] = number
    result = ChipResult(seed=0)
    for index, read in enumerate(reads):
        missing = [bit for bit in range(BITS) if (index, bit) not in outputs]
        missing += [f"bl{column}" for column in range(COLUMNS) if (index, column) not in bitlines]
        if missing:
            raise ReadError(f"read {index} ({read.label}) prints no value for {missing}")
        supply = vdds[index]
        levels = [outputs[index, bit] for bit in range(BITS)]
        result.bits[read.label] = [int(level > supply / 2) for level in levels]
        result.unsettled[read.label] = sum(min(level, supply - level) > 0.1 * supply for level in levels)
        result.bitlines[read.label] = [bitlines[index, column] for column in range(COLUMNS)]
    return result


# Runs

def run_chip(folder, name, deck_text, reads, init_lines, ngspice="ngspice", minutes=30):
    """One ngspice process for one chip; fails on any simulation error"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in init_lines))
    (folder / f"{name}.sp").write_text(deck_text)
    start = time.monotonic()
    try:
        process = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                 timeout=60 * minutes)
    except FileNotFoundError:
        raise ReadError(f"{ngspice} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ReadError(f"{name}: ngspice took longer than {minutes} minutes") from None
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise ReadError(f"{name}: ngspice exited with {process.returncode} (see {folder / (name + '.log')})")
    result = parse_log(log, reads, [read.vdd for read in reads])
    result.seconds = time.monotonic() - start
    return result


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise ReadError(f"{name} is not set; run this command through signoff")
    return value


def bench_reads(bench, vdd, temp, vnom):
    if bench == "mc":
        return [Read("point", vdd, temp), Read("nominal", vnom, NOMINAL_TEMP)]
    if bench == "bits":
        return [Read("point", vdd, temp)]
    if bench == "chal":
        return [Read("a", vdd, temp, CHALLENGE_A), Read("b", vdd, temp, CHALLENGE_B)]
    if bench == "repeat":
        return [Read("first", vdd, temp), Read("second", vdd, temp)]
    raise ReadError(f"no bench {bench!r}")


def figures(bench, chips):
    """The bench's printed figures from its chips' responses"""
    if not chips:
        raise ReadError("no chip was read")
    first = "point" if bench in ("mc", "bits") else ("a" if bench == "chal" else "first")
    smallest = min(chip.smallest_difference(first) for chip in chips)
    found = {}
    if bench == "mc" and len(chips) < 2:
        raise ReadError("the mc bench needs at least 2 chips for its uniqueness")
    if bench == "mc":
        point = [chip.response("point") for chip in chips]
        nominal = [chip.response("nominal") for chip in chips]
        found["reliability_pct"] = metrics.reliability_pct(point, nominal)
        found["uniqueness_pct"] = metrics.uniqueness_pct(point)
        found["uniformity_pct"] = metrics.uniformity_pct(point)
    elif bench == "bits":
        shares = metrics.bit_uniformity_pct([chip.response("point") for chip in chips])
        for bit, share in enumerate(shares):
            found[f"uniformity_bit{bit}_pct"] = share
    elif bench == "chal":
        found["challenge_distance_pct"] = metrics.challenge_distance_pct(
            [chip.response("a") for chip in chips], [chip.response("b") for chip in chips])
    elif bench == "repeat":
        found["repeat_differ_pct"] = 100 - metrics.reliability_pct(
            [chip.response("first") for chip in chips], [chip.response("second") for chip in chips])
    found["min_dv_uv"] = 1e6 * smallest
    found["unsettled_bits"] = sum(sum(chip.unsettled.values()) for chip in chips)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daedal.studies.reads",
                                     description="Read the chips of one statistics run of the PUF tile")
    parser.add_argument("bench", choices=["mc", "bits", "chal", "repeat"])
    parser.add_argument("--chips", type=int, required=True, help="chips in this run, one ngspice process each")
    parser.add_argument("--config", required=True, help="signoff configuration, for its [spice] init lines")
    parser.add_argument("--noise", help="noise source table; without it the reads have no noise")
    parser.add_argument("--step", type=float, default=Timing.step, help="largest time step in seconds")
    parser.add_argument("--seed-from-run", action="store_true",
                        help="read one chip with the run's own seed, as the read bench does")
    args = parser.parse_args(argv)
    try:
        if not 1 <= args.chips < 100:
            raise ReadError(f"--chips {args.chips} is out of 1 to 99")
        if args.seed_from_run and args.chips != 1:
            raise ReadError("--seed-from-run reads exactly one chip")
        if args.bench == "mc" and args.chips < 2:
            raise ReadError("the mc bench needs at least 2 chips for its uniqueness")
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        netlist_text = netlist.read_text()
        sample_seed = int(environment("SIGNOFF_SEED"))
        vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
        vnom = header_value(header, "vnom")
        init_lines = spice_init(args.config)
        noise = read_noise(args.noise) if args.noise else None
        timing = Timing(step=args.step)
        reads = bench_reads(args.bench, vdd, temp, vnom)
        chips = []
        for chip in range(args.chips):
            seed = sample_seed if args.seed_from_run else chip_seed(sample_seed, chip)
            text = deck(header, netlist, seed, reads, noise, timing, netlist_text)
            result = run_chip(folder, f"chip{chip}", text, reads, init_lines)
            result.seed = seed
            chips.append(result)
            responses = " ".join(f"{label} {result.response(label)}" for label in result.bits)
            print(f"chip {chip} seed {seed}: {responses}, {result.seconds:.1f} s", flush=True)
        with open(folder / "responses.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["chip", "seed", "read", "response", "unsettled"] + [f"bl{c}_v" for c in range(COLUMNS)])
            for number, chip in enumerate(chips):
                for label in chip.bits:
                    writer.writerow([number, chip.seed, label, chip.response(label), chip.unsettled[label]]
                                    + [f"{level:.9g}" for level in chip.bitlines[label]])
        for name, value in figures(args.bench, chips).items():
            print(f"{name} = {value:.6g}")
    except (ReadError, metrics.MetricError, OSError, ValueError) as error:
        print(f"reads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
