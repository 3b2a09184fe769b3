"""Amplifier study scoring"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .cell import NUMBER, StudyError, cell_currents, find_runs, format_report, seed_range

COLUMN = 8

# Budgets of the amplifier, as fractions of sigma_D unless a unit is given
LIMITS = {
    "offset_sigma_d": ("max", 1 / 3),
    "imbalance_sigma_d": ("max", 0.03),
    "kick_sigma_d": ("max", 0.03),
    "noise_sigma_d": ("max", 0.02),
    "flip_pct": ("max", 1.0),
    "latch_tau_ns": ("max", 0.3),
    "unsettled_reads": ("max", 0),
    "bitline_mv": ("max", 100.0),
}



# Tile corners and the cell study point that holds each one's cells: cell_mc run, point printed by the bench
SIGMA_D_POINTS = {
    "tt": ("tt", "box_nom"),
    "ss_cold": ("ss_hot", "box_lv_cold"),
    "ss_hot": ("ss_hot", "box_lv_hot"),
    "ff_cold": ("ff_cold", "box_hv_cold"),
    "ff_hot": ("ff_cold", "box_hv_hot"),
    "sf": ("sf", "box_nom"),
    "fs": ("fs", "box_nom"),
    "tt_125": ("tt", "box_lv_hot"),
}

SIGMA_D_HEADER = "corner,sigma_d_na,mean_cell_na,cells,runs"


class AmpStudyError(StudyError):
    pass


# Figures

def sigma_d(currents, column=COLUMN):
    """Spread of the current difference at an amplifier's inputs, each input taking half of an 8-cell column."""
    currents = np.asarray(currents, float)
    if currents.ndim != 1 or len(currents) < 2:
        raise AmpStudyError("sigma_D needs the currents of at least two cells")
    if np.any(currents <= 0):
        raise AmpStudyError("sigma_D needs positive cell currents")
    return math.sqrt(2 * column) * float(np.std(currents, ddof=1)) / 2


def ratio_rows(figures, sigmas, what):
    """Each figure over sigma_D at its corner, as (corner, position, ratio) with the worst first."""
    rows = []
    for (corner, position), value in figures.items():
        if corner not in sigmas:
            raise AmpStudyError(f"no sigma_D for corner {corner} ({what})")
        if not math.isfinite(value):
            raise AmpStudyError(f"{what} at {corner}, {position} is not a number")
        rows.append((corner, position, abs(value) / sigmas[corner]))
    if not rows:
        raise AmpStudyError(f"no {what} figures")
    return sorted(rows, key=lambda row: row[2], reverse=True)


def first_crossing(time, value, level, falling=True, start=0.0):
    """Time of the first crossing of a level after start, by linear interpolation between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise AmpStudyError("a waveform needs matching time and value columns")
    if np.any(np.diff(time) <= 0):
        raise AmpStudyError("waveform time does not rise")
    side = value < level if falling else value > level
    for index in range(1, len(time)):
        if time[index] <= start or not side[index] or side[index - 1]:
            continue
        t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AmpStudyError(f"the waveform never crosses {level:g} after {start:g} s")


def decision_from_wave(path, supply):
    """Decision time from a written waveform: sense edge at half the supply to the first output at a tenth."""
    path = Path(path)
    if not path.is_file():
        raise AmpStudyError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise AmpStudyError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4:
        raise AmpStudyError(f"{path} does not hold time, saen, out and outb")
    time, saen, out, outb = data.T
    edge = first_crossing(time, saen, supply / 2)
    low = np.minimum(out, outb)
    return first_crossing(time, low, supply / 10, start=edge) - edge


def latch_time_constant(inputs, times):
    """Time constant of regeneration from decision times against the input difference: t = a - tau ln|input|."""
    inputs, times = np.abs(np.asarray(inputs, float)), np.asarray(times, float)
    if inputs.shape != times.shape or inputs.ndim != 1:
        raise AmpStudyError("a decision sweep needs one time for every input")
    if np.any(~np.isfinite(times)) or np.any(times <= 0):
        raise AmpStudyError("a decision sweep has a point that did not decide")
    if np.any(inputs <= 0):
        raise AmpStudyError("a decision sweep needs nonzero inputs")
    if len(np.unique(inputs)) < 3:
        raise AmpStudyError("a decision sweep needs at least three different input sizes")
    slope, _ = np.polyfit(np.log(inputs), times, 1)
    if slope >= 0:
        raise AmpStudyError("decision time does not fall as the input grows; the sweep is not a regeneration")
    return -slope


def shortest_settled(differences):
    """The shortest equalization time after which this and every longer one gave no differing decision."""
    if not differences:
        raise AmpStudyError("no back-to-back runs")
    ordered = sorted(differences.items())
    for time, count in ordered:
        if count < 0 or not float(count).is_integer():
            raise AmpStudyError(f"count of differing decisions at {time} is {count}")
    answer = None
    for time, count in reversed(ordered):
        if count:
            break
        answer = time
    if answer is None:
        raise AmpStudyError(f"every equalization time tried, up to {ordered[-1][0]:g} s, left a differing decision")
    return answer


def flip_share(bits):
    """Share of bit pairs of one chip that differ between two of its reads, over all chips and read pairs."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] < 2:
        raise AmpStudyError("a repeated read needs a table of chips by reads, with at least two reads")
    if not np.isin(bits, (0, 1)).all():
        raise AmpStudyError("repeated reads hold values other than 0 and 1")
    reads = bits.shape[1]
    ones = bits.sum(axis=1)
    differing = ones * (reads - ones)
    return 100.0 * float(differing.sum()) / (bits.shape[0] * reads * (reads - 1) / 2)


def normal_cdf(values):
    values = np.asarray(values, float)
    return 0.5 * (1 + np.vectorize(math.erf)(values / math.sqrt(2)))


def noise_from_reads(inputs, ones, reads):
    """Input-referred noise and trip point from the share of ones in repeated reads at set input differences.

    A maximum-likelihood fit of P(one) = Phi((input - trip) / sigma) on a grid fine enough for 1 % in sigma."""
    inputs, ones = np.asarray(inputs, float), np.asarray(ones, float)
    if inputs.shape != ones.shape or inputs.ndim != 1 or len(np.unique(inputs)) < 3:
        raise AmpStudyError("a noise fit needs at least three different input differences, each with its count")
    if not isinstance(reads, int) or reads < 2:
        raise AmpStudyError("a noise fit needs at least two reads at each input")
    if np.any(ones < 0) or np.any(ones > reads) or np.any(ones != np.round(ones)):
        raise AmpStudyError("counts of ones must be whole numbers between 0 and the number of reads")
    if not np.any((ones > 0) & (ones < reads)):
        raise AmpStudyError("no input difference gave a mixed result, so the noise is not resolved")
    span = inputs.max() - inputs.min()
    trips = np.linspace(inputs.min(), inputs.max(), 401)
    sigmas = span * np.logspace(-3, 1, 929)
    best = (-math.inf, None, None)
    for sigma in sigmas:
        chance = normal_cdf((inputs[None, :] - trips[:, None]) / sigma).clip(1e-12, 1 - 1e-12)
        likelihood = (ones * np.log(chance) + (reads - ones) * np.log(1 - chance)).sum(axis=1)
        index = int(np.argmax(likelihood))
        if likelihood[index] > best[0]:
            best = (likelihood[index], trips[index], sigma)
    _, trip, sigma = best
    if sigma in (sigmas[0], sigmas[-1]):
        raise AmpStudyError("the noise fit ended at the edge of its range; widen the inputs")
    return sigma, trip


def flip_from_noise(ratio, points=4001):
    """Share of bits that differ between two reads, for noise of ratio times sigma_D on every read."""
    if ratio <= 0 or not math.isfinite(ratio):
        raise AmpStudyError("the noise ratio must be positive")
    signal = np.linspace(-8, 8, points)
    weight = np.exp(-signal ** 2 / 2) / math.sqrt(2 * math.pi)
    one = normal_cdf(signal / ratio)
    return 100.0 * float(np.sum(weight * 2 * one * (1 - one)) * (signal[1] - signal[0]))


# Files

def read_log(path, names):
    """Named figures from an ngspice log; each must appear exactly once as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise AmpStudyError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if not re.fullmatch(NUMBER, match.group(2)):
            raise AmpStudyError(f"{path}: {name} = {match.group(2)!r} is not a number")
        if name in found:
            raise AmpStudyError(f"{path} prints {name} twice")
        found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise AmpStudyError(f"{path} lacks {', '.join(missing)}")
    return found


def write_sigma_d(table, path, note):
    lines = [f"# {note}", SIGMA_D_HEADER]
    lines += [f"{corner},{value * 1e9:.2f},{mean * 1e9:.2f},{cells},{runs.replace(',', ';')}"
              for corner, (value, mean, cells, runs) in table.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sigma_d(path, field=1):
    """sigma_D in amperes for each corner (or, with field 2, the mean cell current), from the cell study's table."""
    path = Path(path)
    if not path.is_file():
        raise AmpStudyError(f"{path} is missing; make it with 'python -m daedal.studies.amplifier sigma-d'")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != SIGMA_D_HEADER:
        raise AmpStudyError(f"{path} does not start with the header {SIGMA_D_HEADER!r}")
    table = {}
    for number, line in enumerate(rows[1:], 2):
        fields = line.split(",")
        if len(fields) != 5 or not all(re.fullmatch(NUMBER, field_) for field_ in fields[1:3]):
            raise AmpStudyError(f"{path}: cannot read {line!r}")
        value = float(fields[field]) * 1e-9
        if value <= 0:
            raise AmpStudyError(f"{path}: {SIGMA_D_HEADER.split(',')[field]} at {fields[0]} is not positive")
        table[fields[0]] = value
    missing = [corner for corner in SIGMA_D_POINTS if corner not in table]
    if missing:
        raise AmpStudyError(f"{path} lacks {', '.join(missing)}")
    return table


def sigma_d_table(cell_mc_folder):
    table = {}
    for corner, (run_corner, point) in SIGMA_D_POINTS.items():
        runs = find_runs(cell_mc_folder, "cell_mc", run_corner)
        if len(runs) < 2:
            raise AmpStudyError(f"cell_mc at {run_corner} has no Monte Carlo samples")
        currents = np.concatenate([cell_currents(run / f"{point}.txt") for run in runs])
        table[corner] = (sigma_d(currents), float(np.mean(currents)), len(currents),
                         f"{run_corner} {point}, {seed_range(runs)}")
    return table


# Study

def parse_at(name, prefix):
    """The value of one swept parameter in a run folder's name, such as 'ss_cold_di_2n'."""
    match = re.search(rf"_{prefix}_(-?[0-9.]+)([a-z]?)(?:_|$)", name)
    if not match:
        raise AmpStudyError(f"run {name} names no {prefix}")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    if match.group(2) not in scale:
        raise AmpStudyError(f"run {name}: unknown unit {match.group(2)!r}")
    return float(match.group(1)) * scale[match.group(2)]


def sweep_runs(folder, bench, corner):
    """Every run folder of one bench at one corner, over the swept parameters and samples, in name order."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise AmpStudyError(f"no {bench} runs under {base}")
    runs = sorted(path for path in base.iterdir()
                  if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))
    if not runs:
        raise AmpStudyError(f"no {bench} run at {corner} under {base}")
    return runs


class Study:
    def __init__(self, folder, sigmas, means=None):
        self.folder = Path(folder)
        self.sigmas = sigmas
        self.means = means or {}
        self.rows = []

    def runs(self, bench, corner, out=None):
        return find_runs(self.folder / (out or bench), bench, corner)

    def sweep(self, bench, corner, out=None):
        return sweep_runs(self.folder / (out or bench), bench, corner)

    def add(self, item, label, value, where, unit):
        sense, limit = LIMITS.get(item, (None, None))
        met = None if sense is None else (value <= limit if sense == "max" else value >= limit)
        self.rows.append((label, sense, limit, value, where, unit, met))

    def score_trip(self, corners=("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")):
        figures, levels = {}, {}
        for corner in corners:
            [run] = self.runs("trip", corner)
            values = read_log(run / "run.log", ["trip_dummy_na", "trip_inner_na", "bitline_mv"])
            figures[(corner, "beside a dummy")] = values["trip_dummy_na"] * 1e-9
            figures[(corner, "inner")] = values["trip_inner_na"] * 1e-9
            levels[corner] = values["bitline_mv"]
        # a column 3 sigma high: sigma_D is twice a cell's sigma, and a column's sigma is the cell's times root 8
        highs = {}
        for corner, level in levels.items():
            if corner not in self.means:
                raise AmpStudyError(f"no mean cell current for corner {corner}")
            spread = self.sigmas[corner] / 2 / self.means[corner]
            highs[corner] = (level * (1 + 3 * spread / math.sqrt(COLUMN)), level)
        corner = max(highs, key=lambda name: highs[name][0])
        high, level = highs[corner]
        self.add("bitline_mv", "bitline before sensing, column 3 sigma high, highest corner", high,
                 f"{corner}, {level:.3g} mV without mismatch", "mV")
        rows = ratio_rows(figures, self.sigmas, "trip point")
        corner, position, ratio = rows[0]
        self.add("imbalance_sigma_d", "systematic imbalance, worst position", ratio,
                 f"{position}, {corner}, no mismatch", "sigma_D")
        for corner, position, ratio in rows[1:]:
            self.add("imbalance_sigma_d", f"systematic imbalance, {position}", ratio, f"{corner}, no mismatch",
                     "sigma_D")

    def score_decision(self, corners=("ss_cold", "ss_hot")):
        for corner in corners:
            runs = self.sweep("decision", corner)
            inputs, times = [], []
            for run in runs:
                values = read_log(run / "run.log", ["decision_ps", "input_na"])
                inputs.append(values["input_na"])
                times.append(values["decision_ps"] * 1e-3)
            tau = latch_time_constant(inputs, times)
            self.add("latch_tau_ns", f"regeneration time constant, {corner}", tau,
                     f"{len(runs)} inputs from {min(map(abs, inputs)):.3g} to {max(map(abs, inputs)):.3g} nA", "ns")
            check = decision_from_wave(runs[0] / "decision_wave.txt",
                                       read_log(runs[0] / "run.log", ["supply"])["supply"])
            printed = times[0] * 1e-9
            self.add("decision_check_pct", f"decision time from the waveform against the bench's, {corner}",
                     100 * (check - printed) / printed, f"{runs[0].name}, {check * 1e9:.4g} ns", "%")
            slowest = max(times)
            self.add("decision_ns", f"decision after the sense edge, smallest input, {corner}", slowest,
                     f"{min(map(abs, inputs)):.3g} nA", "ns")

    def score_backtoback(self, corners=("ss_cold", "ss_hot")):
        for corner in corners:
            runs = self.sweep("backtoback", corner)
            counts, opposite = {}, 0
            for run in runs:
                time = parse_at(run.name, "teq")
                values = read_log(run / "run.log", ["differs_pct", "opposite_pct"])
                if values["opposite_pct"] != 100:
                    opposite += 1
                counts[time] = counts.get(time, 0) + (values["differs_pct"] == 100)
            if opposite:
                raise AmpStudyError(f"backtoback at {corner}: {opposite} first reads were not forced to the opposite")
            teq = shortest_settled(counts)
            self.add("teq_ns", f"shortest equalization time with no differing decision, {corner}", teq * 1e9,
                     f"{len(runs)} runs, {len(counts)} times", "ns")


    def score_offset(self, corners=("tt", "ss_cold", "ss_hot", "ff_cold")):
        for corner in corners:
            runs = self.runs("offset", corner)
            if len(runs) < 2:
                raise AmpStudyError(f"offset at {corner} has no Monte Carlo samples")
            offsets = []
            for run in runs:
                values = read_log(run / "run.log", ["offset_na", "bound"])
                if values["bound"] != 1:
                    raise AmpStudyError(f"{run.name}: the bisection ended at its bound; the offset is out of range")
                offsets.append(values["offset_na"] * 1e-9)
            spread = float(np.std(offsets, ddof=1))
            self.add("offset_sigma_d", f"random offset over sigma_D, {corner}", spread / self.sigmas[corner],
                     f"sigma {spread * 1e9:.3g} nA of {seed_range(runs)}", "sigma_D")

    def score_kickback(self, corners=("tt", "ss_cold", "ss_hot")):
        for corner in corners:
            [run] = self.runs("kickback", corner)
            values = read_log(run / "run.log", ["kick_shift_na", "neighbour_bits"])
            if values["neighbour_bits"] != 1:
                raise AmpStudyError(f"kickback at {corner}: the neighbour was not forced both ways "
                                    f"(bits {values['neighbour_bits']:g})")
            self.add("kick_sigma_d", f"trip shift by the neighbour's decision, {corner}",
                     values["kick_shift_na"] * 1e-9 / self.sigmas[corner], "no mismatch", "sigma_D")

    def score_noise(self):
        [run] = self.runs("noise", "tt")
        values = read_log(run / "run.log", ["output_noise_uv", "gain_current_kohm", "bitline_noise_uv",
                                            "latch_noise_uv", "bitline_source_na", "latch_source_na"])
        # a current into one bitline reaches the amplifier's input by half, beside an equal load
        referred = values["output_noise_uv"] * 1e-6 / (2 * values["gain_current_kohm"] * 1e3)
        self.add("noise_sigma_d", "input-referred noise over sigma_D, tt, 125 C", referred / self.sigmas["tt_125"],
                 f"{referred * 1e9:.3g} nA rms, 1 MHz to 100 GHz", "sigma_D")
        for name, label, unit in (("bitline_noise_uv", "bitline noise", "uV"), ("latch_noise_uv",
                                  "preamplifier output noise, inputs held", "uV"),
                                  ("bitline_source_na", "bitline noise source", "nA"),
                                  ("latch_source_na", "latch input noise source", "nA")):
            self.add(name, f"{label}, tt, 125 C", values[name], "rms, 1 MHz to 100 GHz", unit)

    def flip_pct(self, out):
        runs = self.runs("noisereads", "tt", out=out)
        if len(runs) < 2:
            raise AmpStudyError(f"{bench} has no Monte Carlo samples")
        shares = [read_log(run / "run.log", ["flip_pairs_pct"])["flip_pairs_pct"] for run in runs]
        return float(np.mean(shares)), runs

    def score_noisefit(self):
        runs = self.sweep("noisereads", "tt", out="noisefit")
        inputs, ones, reads = [], [], 64
        for run in runs:
            values = read_log(run / "run.log", ["ones_pct"])
            inputs.append(parse_at(run.name, "di"))
            ones.append(round(values["ones_pct"] * reads / 100))
        sigma, trip = noise_from_reads(inputs, ones, reads)
        ratio = sigma / self.sigmas["tt_125"]
        self.add("noise_sigma_d", "input-referred noise over sigma_D from repeated reads, tt, 125 C", ratio,
                 f"{sigma * 1e9:.3g} nA rms, {len(runs)} input differences of {reads} reads", "sigma_D")
        self.add("flip_pct", "bits that differ between two reads of one chip, from that noise", flip_from_noise(ratio),
                 "sigma_D of tt at 125 C and 1.62 V", "%")

    def score_noisereads(self):
        # few chips lie near their threshold, so this count is a check of the sources, not the figure of the budget
        share, runs = self.flip_pct("noisereads")
        self.add("chip_flip_pct", "bits that differ between two reads of one chip, with noise, counted on chips", share,
                 f"tt, 125 C, {seed_range(runs)}, 64 reads each", "%")
        quiet, runs = self.flip_pct("quiet")
        self.add("quiet_flip_pct", "bits that differ between two reads of one chip, without noise", quiet,
                 f"tt, 125 C, {seed_range(runs)}", "%")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Score the amplifier study runs of one kit.")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("sigma-d", help="write sigma_D at each corner from the cell study's Monte Carlo")
    table.add_argument("folder", help="the cell study folder, build/study/KIT")
    table.add_argument("--out", required=True)
    table.add_argument("--note", required=True)
    score = commands.add_parser("score", help="score the amplifier runs")
    score.add_argument("folder", help="the amplifier study folder")
    score.add_argument("--sigma-d", required=True, help="the sigma_D table")
    score.add_argument("--parts", default="trip,decision,kickback,noise,noisefit,offset,backtoback,noisereads")
    score.add_argument("--report")
    score.add_argument("--title")
    score.add_argument("--note")
    args = parser.parse_args(argv)
    try:
        if args.command == "sigma-d":
            write_sigma_d(sigma_d_table(Path(args.folder) / "cell_mc"), args.out, args.note)
            print(Path(args.out).read_text(), end="")
            return 0
        study = Study(args.folder, read_sigma_d(args.sigma_d), read_sigma_d(args.sigma_d, field=2))
        for part in args.parts.split(","):
            getattr(study, f"score_{part}")()
    except (StudyError, ValueError) as error:
        print(f"amplifier study: {error}", file=sys.stderr)
        return 1
    text = format_report(study.rows)
    print(text, end="")
    if args.report:
        head = "".join(f"{line}\n\n" for line in (f"# {args.title}" if args.title else None, args.note) if line)
        Path(args.report).write_text(head + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
