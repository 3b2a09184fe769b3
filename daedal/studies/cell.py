"""Cell study scoring"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CELLS = 16
COLUMN = 8
PAIRS = 20000
DRAW_SEED = 1

# Items of the cell table, in the unit that the report prints
LIMITS = {
    "bit_error_pct": ("max", 2.0),
    "supply_change_pct": ("max", 8.0),
    "headroom_mv": ("min", 50.0),
    "switch_settle_ns": ("max", 1.0),
    "leakage_pct": ("max", 1.0),
    "spread_pct": ("min", 15.0),
    "same_point_pct": ("max", 1.0),
    "unsettled_cells": ("max", 0),
}

BOX = {
    "box_lv_cold": "1.62 V, -40 C",
    "box_lv_hot": "1.62 V, 125 C",
    "box_hv_cold": "1.98 V, -40 C",
    "box_hv_hot": "1.98 V, 125 C",
}

# The devices of puf_cell by their nets: channel, gate and model
ROLES = {
    "M1": ({"ng", "vloop"}, "ng", "nfet_01v8"),
    "M2": ({"pg", "vloop"}, "ng", "nfet_01v8_lvt"),
    "M3": ({"ng", "vdd"}, "pg", "pfet_01v8_lvt"),
    "M4": ({"pg", "vdd"}, "pg", "pfet_01v8_lvt"),
    "M5": ({"od", "vdd"}, "pg", "pfet_01v8_lvt"),
    "M6": ({"bl", "od"}, "row", "nfet_01v8"),
}

# Row edge and PEN edges of the benches, at 50 %
ROW_EDGE = 2.05e-9
PEN_EDGES = {"ramp": 110.05e-9, "idle": 10.05e-9, "tied": 50e-9}

# Two operating points of one draw agree to the solver's tolerance; two draws differ by percent
SAME_DRAW = 1e-4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


# Simulator output

def read_values(path):
    """Read ngspice 'name = value' lines into a dict, refusing anything else."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; the bench did not write it")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise StudyError(f"{path}:{number}: cannot read {line.strip()!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: {match.group(1)} is not finite")
        values[match.group(1).lower()] = value
    if not values:
        raise StudyError(f"{path} holds no values")
    return values


def cell_currents(path, cells=CELLS):
    """The bitline currents i(vb0) to i(vbN) that a bench printed, in order."""
    values = read_values(path)
    try:
        return np.array([values[f"i(vb{k})"] for k in range(cells)])
    except KeyError as missing:
        raise StudyError(f"{path} lacks {missing.args[0]}") from None


def read_table(path, cells=CELLS):
    """Read a wrdata table with one time column and one current per cell."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; the bench did not write it")
    lines = path.read_text().splitlines()
    if not lines:
        raise StudyError(f"{path} is empty")
    header = lines[0].split()
    expected = [f"i(vb{k})" for k in range(cells)]
    if header[1:] != expected:
        raise StudyError(f"{path}: columns {header[1:]} are not {expected}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != cells + 1:
            raise StudyError(f"{path}:{number}: {len(words)} columns, expected {cells + 1}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    table = np.array(rows)
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise StudyError(f"{path}: too few rows or a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise StudyError(f"{path}: time does not rise")
    return table[:, 0], table[:, 1:]


def role_map(path):
    """Map M1 to M6 to the instance names that puf_cell has in a netlist, by their nets."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found, inside = {}, False
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "puf_cell"
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5:
            drain, gate, source, _, kind = words[1:6]
            for role, (channel, gate_net, model) in ROLES.items():
                if {drain, source} == channel and gate == gate_net and kind == f"sky130_fd_pr__{model}":
                    if role in found:
                        raise StudyError(f"{path}: two devices are {role}, {found[role]} and {words[0]}")
                    found[role] = words[0]
    missing = [role for role in ROLES if role not in found]
    if missing:
        raise StudyError(f"{path}: puf_cell has no {', '.join(missing)} with the nets of the schematic")
    return found


def read_show(path):
    """Read the table that ngspice's 'show' prints, as {instance path: {parameter: value}}."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; the bench did not write it")
    table, columns = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("BSIM") or words[0] == "device":
            continue
        if words[0] == "model":
            columns = [word.split(":")[0].lower() for word in words[1:]]
            if not columns or any(":" not in word for word in words[1:]):
                raise StudyError(f"{path}:{number}: cannot read the model row {line.strip()!r}")
            for column in columns:
                table.setdefault(column, {})
            continue
        if not columns or len(words) != len(columns) + 1:
            raise StudyError(f"{path}:{number}: cannot read {line.strip()!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            table[column][words[0].lower()] = value
    if not table:
        raise StudyError(f"{path} holds no devices")
    return table


def device_value(table, instance, parameter, path):
    try:
        return table[instance][parameter]
    except KeyError:
        raise StudyError(f"{path} lacks {parameter} of {instance}") from None


def device_sizes(path, subckt="puf_cell"):
    """W and L of each instance of a subcircuit, or of the top level when subckt is None."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    sizes, inside = {}, subckt is None
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = subckt is not None and len(words) > 1 and words[1] == subckt
        elif words[0].startswith(".ends"):
            inside = subckt is None
        elif inside and words[0].startswith("x"):
            found = dict(re.findall(rf"\b([wl])\s*=\s*({NUMBER})", line))
            if "w" in found and "l" in found:
                sizes[words[0]] = (float(found["w"]), float(found["l"]))
    return sizes


def single_run(folder, bench, corner):
    runs = find_runs(folder, bench, corner)
    if len(runs) != 1:
        raise StudyError(f"{bench} has {len(runs)} runs at {corner}, expected one without mismatch")
    return runs[0]


def seed_range(runs):
    """The sample numbers of a list of runs, for the report."""
    numbers = [int(match.group(1)) for match in (re.search(r"_sample_(\d+)$", run.name) for run in runs) if match]
    if len(numbers) != len(runs):
        raise StudyError("a run without a sample number among samples")
    return f"{len(numbers)} seeds, {min(numbers)} to {max(numbers)}"


def find_runs(folder, bench, corner):
    """The run folders of one bench at one corner: its samples in seed order, or its one run."""
    base = Path(folder) / "spec" / bench
    samples, single = [], []
    if base.is_dir():
        for path in base.iterdir():
            match = re.fullmatch(rf"{re.escape(corner)}(?:_.*)?_sample_(\d+)", path.name)
            if match:
                samples.append((int(match.group(1)), path))
            elif re.fullmatch(rf"{re.escape(corner)}(?:_.*)?", path.name) and "_sample_" not in path.name:
                single.append(path)
    if samples and single:
        raise StudyError(f"{base} holds both samples and plain runs at {corner}")
    if len(single) > 1:
        raise StudyError(f"{base} holds {len(single)} plain runs at {corner}, expected one")
    if not samples and not single:
        raise StudyError(f"no {bench} run at {corner} under {base}")
    return [path for _, path in sorted(samples)] or single


# Figures

def bit_error_pct(nominal, point, column=COLUMN, pairs=PAIRS, seed=DRAW_SEED):
    """Share of bits that flip between two points, for random pairs of 8-cell columns."""
    nominal, point = np.asarray(nominal, float), np.asarray(point, float)
    if nominal.shape != point.shape or nominal.ndim != 1:
        raise StudyError("bit error needs one current for every cell at both points")
    if len(nominal) < 2 * column:
        raise StudyError(f"bit error needs at least {2 * column} cells, got {len(nominal)}")
    rng = np.random.default_rng(seed)
    picks = np.array([rng.choice(len(nominal), 2 * column, replace=False) for _ in range(pairs)])
    first, second = picks[:, :column], picks[:, column:]
    before = nominal[first].sum(axis=1) > nominal[second].sum(axis=1)
    after = point[first].sum(axis=1) > point[second].sum(axis=1)
    return 100.0 * np.mean(before != after)


def spread_pct(currents):
    currents = np.asarray(currents, float)
    if len(currents) < 2 or np.mean(currents) <= 0:
        raise StudyError("spread needs at least two positive currents")
    return 100.0 * np.std(currents, ddof=1) / np.mean(currents)


def group_change_pct(low, nominal, high, column=COLUMN, groups=2000, seed=DRAW_SEED):
    """Worst and mean change of the mean current of random 8-cell groups over the supply."""
    low, nominal, high = (np.asarray(x, float) for x in (low, nominal, high))
    if not (low.shape == nominal.shape == high.shape) or len(nominal) < column:
        raise StudyError("supply change needs the same cells at all three supplies")
    rng = np.random.default_rng(seed)
    picks = np.array([rng.choice(len(nominal), column, replace=False) for _ in range(groups)])
    base = nominal[picks].mean(axis=1)
    changes = np.concatenate([np.abs(low[picks].mean(axis=1) / base - 1),
                              np.abs(high[picks].mean(axis=1) / base - 1)])
    return 100.0 * changes.max(), 100.0 * changes.mean()


def settle_time(time, current, final, start, band=0.01):
    """Time after start from which the current stays within band of final; inf if it never does."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if final == 0 or not math.isfinite(final):
        raise StudyError("the settled current must be finite and not zero")
    if len(time) < 2 or time[-1] <= start:
        raise StudyError(f"the run ends at {time[-1]:g} s, before the edge at {start:g} s")
    outside = np.abs(current - final) > band * abs(final)
    if outside[-1]:
        return math.inf
    # a sample outside counts while the next one lies after the edge
    after = np.r_[time[1:] > start, True]
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    # interpolate into the band between the last sample outside and the next
    edge = final + math.copysign(band * abs(final), current[last] - final)
    t0, t1, i0, i1 = time[last], time[last + 1], current[last], current[last + 1]
    crossing = t0 + (edge - i0) * (t1 - t0) / (i1 - i0) if i1 != i0 else t1
    return max(crossing - start, 0.0)


def value_at(time, current, when):
    time = np.asarray(time, float)
    if when < time[0] or when > time[-1]:
        raise StudyError(f"{when:g} s lies outside the simulated {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, current))


def low_3sigma(values):
    values = np.asarray(values, float)
    if len(values) < 2:
        raise StudyError("a 3-sigma figure needs at least two values")
    return float(np.mean(values) - 3 * np.std(values, ddof=1))


def high_3sigma(values):
    values = np.asarray(values, float)
    if len(values) < 2:
        raise StudyError("a 3-sigma figure needs at least two values")
    return float(np.mean(values) + 3 * np.std(values, ddof=1))


def worst(figures, sense):
    """The (where, value) of the largest figure for 'max' items and of the smallest for 'min'."""
    if not figures:
        raise StudyError("no figures to pick the worst from")
    if sense not in ("max", "min"):
        raise StudyError(f"unknown sense {sense!r}")
    if any(math.isnan(value) for value in figures.values()):
        raise StudyError(f"a figure is not a number: {figures}")
    pick = max if sense == "max" else min
    return pick(figures.items(), key=lambda item: item[1])


def verdict(item, value):
    sense, limit = LIMITS[item]
    if not math.isfinite(value):
        return False
    return bool(value <= limit if sense == "max" else value >= limit)


# Hand estimate of the loop current

THERMAL_VOLTAGE_27C = 0.025852
SLOPE_FACTOR = 1.3
# u0 of the kit's continuous models for M1 (nfet_01v8 0.42/0.5, bin 45) and M2 (nfet_01v8_lvt 0.42/2, bin 35),
# with each bin's lu0, wu0 and pu0 terms applied, and toxe; worked by hand from the model file for these sizes only
MOBILITY_M1 = 0.022819
MOBILITY_M2 = 0.031083
HAND_SIZES = {"M1": (0.42, 0.5), "M2": (0.42, 2.0)}
OXIDE_THICKNESS = 4.148e-9
PERMITTIVITY_OXIDE = 3.9 * 8.854e-12


def inversion_overdrive(coefficient, slope=SLOPE_FACTOR, thermal=THERMAL_VOLTAGE_27C):
    """Gate overdrive at an inversion coefficient, EKV interpolation."""
    return 2 * slope * thermal * math.log(math.expm1(math.sqrt(coefficient)))


def loop_current_hand(threshold_gap, ratio1, ratio2, mobility1=MOBILITY_M1, mobility2=MOBILITY_M2,
                      slope=SLOPE_FACTOR, thermal=THERMAL_VOLTAGE_27C):
    """Current at which M2 needs threshold_gap more overdrive than M1, with W/L ratios ratio1 and ratio2."""
    if threshold_gap <= 0 or ratio1 <= 0 or ratio2 <= 0:
        raise StudyError("the loop needs a positive threshold gap and positive W/L")
    oxide = PERMITTIVITY_OXIDE / OXIDE_THICKNESS
    specific1 = 2 * slope * mobility1 * oxide * thermal ** 2 * ratio1
    specific2 = 2 * slope * mobility2 * oxide * thermal ** 2 * ratio2
    if specific2 >= specific1:
        raise StudyError("M2 must be the weaker device, or the loop has no operating point")

    def gap(current):
        return (inversion_overdrive(current / specific2, slope, thermal)
                - inversion_overdrive(current / specific1, slope, thermal))

    low, high = 1e-12, 1e-2
    if not gap(low) < threshold_gap < gap(high):
        raise StudyError(f"a {1000 * threshold_gap:.0f} mV gap has no loop current between {low:g} and {high:g} A; "
                         f"weak inversion alone needs more than {1000 * gap(low):.0f} mV")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gap(middle) < threshold_gap:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Study

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
# one corner for each process, where cell_mc runs with samples
PROCESSES = ("ss_hot", "ff_cold", "sf", "fs")
PARTS = ("monte_carlo", "corners", "headroom", "powerup", "switch", "switch_attempts", "loop")
WINDOWS = {"powerup": 2e-6, "powerup_long": 100e-6, "powerup_high": 1e-6, "switch": 30e-9}


class Study:
    """Figures of one kit's study runs, under build/study/KIT."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.rows = []

    def bench(self, name):
        path = self.folder / name
        if not path.is_dir():
            raise StudyError(f"{path} is missing; run 'make study' first")
        return path

    def add(self, item, label, value, where, unit):
        sense, limit = LIMITS.get(item, (None, None))
        met = verdict(item, value) if item in LIMITS else None
        self.rows.append((label, sense, limit, value, where, unit, met))

    def score(self, parts=PARTS):
        for part in parts:
            if part not in PARTS:
                raise StudyError(f"unknown part {part!r}; the parts are {', '.join(PARTS)}")
            getattr(self, f"score_{part}")()
        return self.rows

    def monte_carlo(self, corner):
        runs = find_runs(self.bench("cell_mc"), "cell_mc", corner)
        if len(runs) < 2:
            raise StudyError(f"cell_mc at {corner} has {len(runs)} run; the Monte Carlo needs samples")
        points = {}
        for name in ["box_nom", "box_nom_again", "supply_low", "supply_nom", "supply_high", *BOX]:
            points[name] = np.concatenate([cell_currents(run / f"{name}.txt") for run in runs])
        repeat = np.max(np.abs(points["box_nom_again"] / points["box_nom"] - 1))
        if repeat > SAME_DRAW:
            raise StudyError(f"the nominal point moved by {repeat:.2e} within a run; mismatch was not kept")
        return runs, points

    def score_monte_carlo(self):
        runs, points = self.monte_carlo("tt")
        seeds = f"tt, {seed_range(runs)}, {len(points['box_nom'])} cells"
        errors = {BOX[name]: bit_error_pct(points["box_nom"], points[name]) for name in BOX}
        where, value = worst(errors, "max")
        self.add("bit_error_pct", "cell bit error, worst box corner", value, f"{where}; {seeds}", "%")
        for name in BOX:
            self.add("bit_error_pct", f"cell bit error, {BOX[name]}", errors[BOX[name]], seeds, "%")

        # the same Monte Carlo on the other processes
        for corner in PROCESSES:
            others, other = self.monte_carlo(corner)
            errors = {BOX[name]: bit_error_pct(other["box_nom"], other[name]) for name in BOX}
            where, value = worst(errors, "max")
            self.add("bit_error_pct", f"cell bit error, worst box corner, process of {corner}", value,
                     f"{where}; {seed_range(others)}", "%")

        spreads = {"1.8 V, 27 C": spread_pct(points["box_nom"])}
        spreads.update({BOX[name]: spread_pct(points[name]) for name in BOX})
        where, value = worst(spreads, "min")
        self.add("spread_pct", "sigma over mean, lowest point", value, f"{where}; {seeds}", "%")
        self.add("current", "mean cell current at 1.8 V, 27 C", 1e6 * np.mean(points["box_nom"]), seeds, "uA")

        worst_change, mean_change = group_change_pct(points["supply_low"], points["supply_nom"],
                                                     points["supply_high"])
        self.add("supply_change_pct", "supply change of 8-cell means, worst of 2,000 groups", worst_change,
                 f"{seeds}, 27 C", "%")
        self.add("supply_change_mean", "supply change of 8-cell means, average", mean_change, f"{seeds}, 27 C", "%")

    def score_corners(self):
        bench = self.bench("cell_mc_corners")
        changes, leaks = {}, {}
        for corner in CORNERS:
            run = single_run(bench, "cell_mc", corner)
            low, nominal, high = (cell_currents(run / f"supply_{name}.txt") for name in ("low", "nom", "high"))
            changes[corner] = 100 * max(abs(np.mean(low) / np.mean(nominal) - 1),
                                        abs(np.mean(high) / np.mean(nominal) - 1))
            for point, enabled in (("leak_lv_hot", "box_lv_hot"), ("leak_hv_hot", "box_hv_hot")):
                ratio = np.abs(cell_currents(run / f"{point}.txt")) / cell_currents(run / f"{enabled}.txt")
                leaks[f"process of {corner}, {BOX[enabled]}"] = 100 * float(np.max(ratio))
        where, value = worst(changes, "max")
        self.add("supply_change_pct", "supply change of the cell current, worst corner", value,
                 f"{where}, no mismatch", "%")
        where, value = worst(leaks, "max")
        self.add("leakage_pct", "disabled-row leakage over an enabled cell", value, f"{where}, no mismatch", "%")

    def score_headroom(self):
        bench = self.bench("headroom")
        for corner in ("tt", "ss_cold"):
            runs = find_runs(bench, "headroom", corner)
            for temp, label in (("cold", "-40 C"), ("hot", "125 C")):
                margins = {"M2": [], "M3": [], "M4": [], "M5": []}
                for run in runs:
                    roles = role_map(run / "cells.spice")
                    path = run / f"headroom_{temp}.txt"
                    table = read_show(path)
                    if temp == "cold":
                        # check the role map against the node voltage that the deck prints; the source and
                        # drain resistances take a few millivolts from the device's own V_DS
                        printed = read_values_log(run / "run.log", ["vpg_mv"])["vpg_mv"]
                        shown = 1000 * abs(device_value(table, f"x0.{roles['M2']}", "vds", path))
                        if abs(printed - shown) > 5.0:
                            raise StudyError(f"{path}: M2's V_DS is {shown:.1f} mV, but pg sits at {printed:.1f} mV")
                    for k in range(CELLS):
                        for device in margins:
                            instance = f"x{k}.{roles[device]}"
                            vds = device_value(table, instance, "vds", path)
                            vdsat = device_value(table, instance, "vdsat", path)
                            margins[device].append(1000 * (abs(vds) - abs(vdsat)))
                figures = {device: low_3sigma(values) for device, values in margins.items()}
                device, value = worst(figures, "min")
                self.add("headroom_mv", f"V_DS - V_DSAT of M2 to M5 at 1.62 V, {label}, mean - 3 sigma", value,
                         f"{device}; {corner}, {seed_range(runs)}", "mV")

    def settle_times(self, runs, tables, stop, high_runs=None):
        """Settling times of every cell and the offset of every cell's last sample from its operating point."""
        times = {table: [] for table in tables}
        offsets = []
        for index, run in enumerate(runs):
            final = cell_currents(run / "powerup_op.txt")
            sources = [(table, run / f"powerup_{table}.txt", PEN_EDGES[table], stop) for table in tables]
            if high_runs is not None:
                high_run = high_runs[index]
                if np.any(np.abs(cell_currents(high_run / "high_op.txt") / final - 1) > SAME_DRAW):
                    raise StudyError(f"{high_run} and {run} differ at the operating point; the draws differ")
                times["high"] = times.get("high", [])
                sources.append(("high", high_run / "high_tran.txt", 0.0, WINDOWS["powerup_high"]))
            for table, path, start, end in sources:
                time, currents = read_table(path)
                if time[-1] < 0.999 * end:
                    raise StudyError(f"{path} ends at {time[-1]:g} s, before {end:g} s")
                for k in range(CELLS):
                    times[table].append(settle_time(time, currents[:, k], final[k], start))
                    offsets.append(100 * abs(currents[-1, k] / final[k] - 1))
        return times, offsets

    def power_rows(self, times, offsets, where):
        labels = {"ramp": "PEN after a supply ramp", "idle": "PEN from the idle state",
                  "tied": "PEN tied to a supply ramp", "high": "high-current start"}
        for table, values in times.items():
            self.add("power_up", f"power-up to 1 %, {labels[table]}, slowest cell", 1e9 * max(values), where, "ns")
            late = sum(1 for value in values if not math.isfinite(value))
            self.add("unsettled_cells", f"cells not settled at the end, {labels[table]}", late, where, "cells")
        self.add("same_point_pct", "end of every start against the operating point", max(offsets), where, "%")

    def score_powerup(self):
        # at ss_cold the starts from a supply ramp take microseconds, so they are judged over the long window
        plans = (("ss_hot", "powerup", ("ramp", "idle", "tied"), True),
                 ("tt", "powerup", ("ramp", "idle", "tied"), True),
                 ("ss_cold", "powerup", ("idle",), True),
                 ("ss_cold", "powerup_long", ("ramp", "tied"), False))
        for corner, bench, tables, high in plans:
            runs = find_runs(self.bench(bench), "powerup", corner)
            high_runs = find_runs(self.bench("powerup_high"), "powerup_high", corner) if high else None
            if high and len(runs) != len(high_runs):
                raise StudyError(f"powerup has {len(runs)} samples at {corner}, powerup_high {len(high_runs)}")
            times, offsets = self.settle_times(runs, tables, WINDOWS[bench], high_runs)
            window = f"{WINDOWS[bench] * 1e6:g} us" + (", high-current start 1 us" if high else "")
            self.power_rows(times, offsets, f"{corner}, {seed_range(runs)}, {window}")

    def switch_figures(self, bench):
        settles, errors = {}, {}
        for corner in CORNERS:
            runs = find_runs(self.bench(bench), "switch", corner)
            corner_settle, corner_error = [], []
            for run in runs:
                final = cell_currents(run / "switch_op.txt")
                time, currents = read_table(run / "switch_tran.txt")
                if time[-1] < 0.999 * WINDOWS["switch"]:
                    raise StudyError(f"{run}/switch_tran.txt ends at {time[-1]:g} s")
                for k in range(CELLS):
                    corner_settle.append(settle_time(time, currents[:, k], final[k], ROW_EDGE))
                    corner_error.append(100 * abs(value_at(time, currents[:, k], ROW_EDGE + 1e-9) / final[k] - 1))
            where = f"{corner}, {seed_range(runs)}" if len(runs) > 1 else f"{corner}, no mismatch"
            settles[where] = 1e9 * max(corner_settle)
            errors[where] = max(corner_error)
        return settles, errors

    def switch_rows(self, bench, label):
        settles, errors = self.switch_figures(bench)
        where, value = worst(settles, "max")
        self.add("switch_settle_ns", f"output switch settling to 1 %, {label}, slowest cell", value, where, "ns")
        where, value = worst(errors, "max")
        self.add("switch_error", f"output switch error 1 ns after the row edge, {label}", value, where, "%")

    def score_switch(self):
        self.switch_rows("switch", "as drawn")

    def score_switch_attempts(self):
        self.switch_rows("switch_shielded", "row coupling removed")
        self.switch_rows("switch_cancelled", "row coupling to pg alone, 0.30 fF")

    def score_loop(self):
        run = single_run(self.bench("loop"), "loop", "tt")
        roles = role_map(run / "cells.spice")
        cell = device_sizes(run / "cells.spice")
        bench = device_sizes(run / "run.sp", subckt=None)
        sizes = {}
        for role, probe in (("M1", "xm1"), ("M2", "xm2")):
            sizes[role] = cell.get(roles[role])
            if sizes[role] != bench.get(probe):
                raise StudyError(f"{run}: the open-loop {probe} is {bench.get(probe)}, the cell's {role} {sizes[role]}")
            if sizes[role] != HAND_SIZES[role]:
                raise StudyError(f"{run}: {role} is {sizes[role]}; the hand estimate's mobility holds for {HAND_SIZES[role]}")
        path = run / "loop_show.txt"
        table = read_show(path)
        vth1 = device_value(table, f"x0.{roles['M1']}", "vth", path)
        vth2 = device_value(table, f"x0.{roles['M2']}", "vth", path)
        loop = 1e6 * abs(device_value(table, f"x0.{roles['M2']}", "id", path))
        values = read_values_log(run / "run.log", ["open_loop_ua"])
        gap = vth1 - vth2
        (w1, l1), (w2, l2) = sizes["M1"], sizes["M2"]
        hand = 1e6 * loop_current_hand(gap, w1 / l1, w2 / l2)
        self.add("loop_check", "loop current, simulated (M2 branch)", loop, "tt, no mismatch", "uA")
        self.add("loop_check", f"loop current, hand estimate from the {1000 * gap:.0f} mV gap", hand,
                 "EKV, n = 1.3, u0 of the model bins", "uA")
        self.add("loop_check", "loop current, open-loop halves", values["open_loop_ua"], "tt, no mismatch", "uA")


def read_values_log(path, names):
    """Read named figures from an ngspice log, where other lines are allowed."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{path} lacks {', '.join(missing)}")
    return found


def format_report(rows):
    lines = ["| item | requirement | figure | where | verdict |", "|---|---|---|---|---|"]
    for label, sense, limit, value, where, unit, met in rows:
        requirement = "" if sense is None else f"{'at most' if sense == 'max' else 'at least'} {limit:g} {unit}"
        figure = "never settled" if not math.isfinite(value) else f"{value:.3g} {unit}"
        state = "" if met is None else ("met" if met else "unmet")
        lines.append(f"| {label} | {requirement} | {figure} | {where} | {state} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Score the cell study runs of one kit.")
    parser.add_argument("folder", help="the study folder, build/study/KIT")
    parser.add_argument("--report", help="write the table to this file as well")
    parser.add_argument("--title", help="a heading for the report file")
    parser.add_argument("--note", help="a paragraph under the heading of the report file")
    parser.add_argument("--parts", default=",".join(PARTS), help=f"parts to score, from {', '.join(PARTS)}")
    args = parser.parse_args(argv)
    try:
        rows = Study(args.folder).score(args.parts.split(","))
    except StudyError as error:
        print(f"cell study: {error}", file=sys.stderr)
        return 1
    text = format_report(rows)
    print(text, end="")
    if args.report:
        head = "".join(f"{line}\n\n" for line in (f"# {args.title}" if args.title else None, args.note) if line)
        Path(args.report).write_text(head + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
