# Cell study scoring

import math

import numpy as np
import pytest

from conftest import FIXTURES
from daedal.studies import cell as cellstudy
from daedal.studies.cell import StudyError


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def currents_text(values):
    return "".join(f"i(vb{k}) = {value:.10e}\n" for k, value in enumerate(values))


def table_text(time, currents):
    header = "time " + " ".join(f"i(vb{k})" for k in range(currents.shape[1]))
    rows = [" ".join(f"{value:.10e}" for value in (t, *row)) for t, row in zip(time, currents)]
    return header + "\n" + "\n".join(rows) + "\n"


# Limits

@pytest.mark.parametrize("item, inside, outside", [
    ("bit_error_pct", 2.0, 2.001),
    ("supply_change_pct", 8.0, 8.001),
    ("headroom_mv", 50.0, 49.999),
    ("switch_settle_ns", 1.0, 1.001),
    ("leakage_pct", 1.0, 1.001),
    ("spread_pct", 15.0, 14.999),
    ("same_point_pct", 1.0, 1.001),
])
def test_limit_edges(item, inside, outside):
    print(f"checking {item} at {inside} and {outside}")
    assert cellstudy.verdict(item, inside)
    assert not cellstudy.verdict(item, outside)


def test_never_settled_is_unmet():
    assert not cellstudy.verdict("switch_settle_ns", math.inf)
    assert not cellstudy.verdict("spread_pct", math.nan)


# Worst of several

def test_worst_max_both_orders():
    assert cellstudy.worst({"a": 1.0, "b": 3.0}, "max") == ("b", 3.0)
    assert cellstudy.worst({"b": 3.0, "a": 1.0}, "max") == ("b", 3.0)


def test_worst_min_both_orders():
    assert cellstudy.worst({"a": 1.0, "b": 3.0}, "min") == ("a", 1.0)
    assert cellstudy.worst({"b": 3.0, "a": 1.0}, "min") == ("a", 1.0)


def test_worst_refuses_nan_in_either_order():
    with pytest.raises(StudyError):
        cellstudy.worst({"a": 0.5, "b": math.nan}, "max")
    with pytest.raises(StudyError):
        cellstudy.worst({"b": math.nan, "a": 0.5}, "max")


def test_worst_refuses_empty_and_unknown_sense():
    with pytest.raises(StudyError):
        cellstudy.worst({}, "max")
    with pytest.raises(StudyError):
        cellstudy.worst({"a": 1.0}, "largest")


# Bit error

def test_bit_error_zero_for_a_common_scale():
    rng = np.random.default_rng(5)
    nominal = rng.normal(1.0, 0.2, 64)
    assert cellstudy.bit_error_pct(nominal, 1.7 * nominal, pairs=500) == 0.0


def test_bit_error_all_flip_when_the_order_reverses():
    rng = np.random.default_rng(5)
    nominal = rng.normal(1.0, 0.2, 64)
    assert cellstudy.bit_error_pct(nominal, 3.0 - nominal, pairs=500) == 100.0


def test_bit_error_one_cell_moved():
    # Cell 0 of 32 moves from just below the others to just above them. A pair without it is a tie and
    # never flips, and a pair with it always flips, so the error is the share of pairs that draw it.
    nominal = np.ones(32)
    nominal[0] = 0.5
    point = nominal.copy()
    point[0] = 1.5
    assert cellstudy.bit_error_pct(nominal, point, pairs=4000) == pytest.approx(50.0, abs=2.5)


def test_bit_error_refuses_short_or_unequal_inputs():
    with pytest.raises(StudyError):
        cellstudy.bit_error_pct(np.ones(15), np.ones(15))
    with pytest.raises(StudyError):
        cellstudy.bit_error_pct(np.ones(16), np.ones(17))


# Spread, supply and 3 sigma

def test_spread_by_hand():
    assert cellstudy.spread_pct([1.0, 2.0, 3.0]) == pytest.approx(50.0)


def test_spread_refuses_one_value():
    with pytest.raises(StudyError):
        cellstudy.spread_pct([1.0])


def test_group_change_by_hand():
    cells = 16
    worst, mean = cellstudy.group_change_pct(np.full(cells, 0.9), np.ones(cells), np.full(cells, 1.05))
    assert worst == pytest.approx(10.0)
    assert mean == pytest.approx(7.5)


def test_group_change_with_one_cell_off():
    # cell 0 rises 85 % at the high supply and the others 5 %, so a group that holds it moves
    # (7 * 1.05 + 1.85) / 8 - 1 = 15 %
    high = np.full(16, 1.05)
    high[0] = 1.85
    worst, _ = cellstudy.group_change_pct(np.full(16, 0.95), np.ones(16), high)
    assert worst == pytest.approx(15.0)


def test_group_change_refuses_unequal_cells():
    with pytest.raises(StudyError):
        cellstudy.group_change_pct(np.ones(16), np.ones(16), np.ones(15))


def test_three_sigma_by_hand():
    values = [1.0, 2.0, 3.0]
    assert cellstudy.low_3sigma(values) == pytest.approx(-1.0)
    assert cellstudy.high_3sigma(values) == pytest.approx(5.0)
    with pytest.raises(StudyError):
        cellstudy.low_3sigma([1.0])


# Settling

def test_settle_of_an_exponential():
    tau = 1e-9
    time = np.linspace(0, 20e-9, 20001)
    current = 1 - np.exp(-time / tau)
    assert cellstudy.settle_time(time, current, 1.0, 0.0) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_after_an_overshoot_counts_the_last_exit():
    time = np.linspace(0, 10e-9, 10001)
    current = 1 + 0.5 * np.exp(-time / 1e-9) * np.cos(2 * np.pi * time / 4e-9)
    settled = cellstudy.settle_time(time, current, 1.0, 0.0)
    # the envelope enters the band at tau ln 50, and the current passes through it at 1 ns already
    assert 3e-9 < settled <= 1e-9 * math.log(50)
    assert np.all(np.abs(current[time > settled + 1e-12] - 1) <= 0.01)


def test_settle_measured_from_the_edge():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 2e-9, 0.0, 1 - np.exp(-(time - 2e-9) / 1e-9))
    assert cellstudy.settle_time(time, current, 1.0, 2e-9) == pytest.approx(1e-9 * math.log(100), rel=1e-3)


def test_settle_entry_just_after_the_edge():
    # the sample before the edge is outside the band and the next one, after it, inside
    time = np.array([0.0, 1.0, 3.0, 4.0])
    current = np.array([0.0, 0.0, 1.0, 1.0])
    assert cellstudy.settle_time(time, current, 1.0, 2.0) == pytest.approx(0.98)


def test_settle_refuses_a_run_that_ends_before_the_edge():
    with pytest.raises(StudyError):
        cellstudy.settle_time([0.0, 1e-9, 5e-9], [1.0, 1.0, 1.0], 1.0, 110e-9)


def test_settle_never_reached():
    time = np.linspace(0, 1e-9, 11)
    assert math.isinf(cellstudy.settle_time(time, np.full(11, 0.5), 1.0, 0.0))


def test_settle_refuses_a_zero_final():
    with pytest.raises(StudyError):
        cellstudy.settle_time([0, 1], [0, 0], 0.0, 0.0)


def test_value_at_interpolates():
    assert cellstudy.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 4.0], 2.0) == pytest.approx(3.0)


def test_value_at_outside_the_run():
    with pytest.raises(StudyError):
        cellstudy.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


# Simulator output

def test_read_values(tmp_path):
    path = write(tmp_path / "a.txt", "i(vb0) = 1.5e-06\n\ni(vb1) = -2e-06\n")
    assert cellstudy.read_values(path) == {"i(vb0)": 1.5e-06, "i(vb1)": -2e-06}


@pytest.mark.parametrize("text", ["i(vb0) = 1.5e-06\nError: no such vector\n", "i(vb0) = nan\n", "", "i(vb0) =\n"])
def test_read_values_refuses_garbled(tmp_path, text):
    with pytest.raises(StudyError):
        cellstudy.read_values(write(tmp_path / "a.txt", text))


def test_read_values_refuses_missing(tmp_path):
    with pytest.raises(StudyError):
        cellstudy.read_values(tmp_path / "none.txt")


def test_cell_currents_needs_every_cell(tmp_path):
    path = write(tmp_path / "a.txt", currents_text([1e-6] * 15))
    with pytest.raises(StudyError):
        cellstudy.cell_currents(path)


def test_read_table(tmp_path):
    currents = np.ones((3, 16))
    time, read = cellstudy.read_table(write(tmp_path / "t.txt", table_text([0, 1e-9, 2e-9], currents)))
    assert list(time) == [0, 1e-9, 2e-9]
    assert read.shape == (3, 16)


@pytest.mark.parametrize("damage", ["header", "short", "word", "time"])
def test_read_table_refuses_garbled(tmp_path, damage):
    text = table_text([0, 1e-9, 2e-9], np.ones((3, 16)))
    lines = text.splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("i(vb3)", "i(vb9)")
    elif damage == "short":
        lines[2] = " ".join(lines[2].split()[:-1])
    elif damage == "word":
        lines[2] = lines[2].replace(lines[2].split()[4], "x")
    else:
        lines[3] = lines[3].replace(lines[3].split()[0], "0.0")
    with pytest.raises(StudyError):
        cellstudy.read_table(write(tmp_path / "t.txt", "\n".join(lines) + "\n"))


def test_roles_of_the_drawn_cell():
    roles = cellstudy.role_map(FIXTURES / "puf_cell_extracted.spice")
    assert sorted(roles) == ["M1", "M2", "M3", "M4", "M5", "M6"]
    assert len(set(roles.values())) == 6


def test_roles_follow_the_nets_not_the_numbers(tmp_path):
    text = (FIXTURES / "puf_cell_extracted.spice").read_text()
    roles = cellstudy.role_map(FIXTURES / "puf_cell_extracted.spice")
    swapped = text.replace(f"\n{roles['M2'].upper()} ", "\nXT ").replace(f"\n{roles['M4'].upper()} ", f"\n{roles['M2'].upper()} ")
    swapped = swapped.replace("\nXT ", f"\n{roles['M4'].upper()} ")
    moved = cellstudy.role_map(write(tmp_path / "cells.spice", swapped))
    assert moved["M2"] == roles["M4"] and moved["M4"] == roles["M2"]


def test_roles_refuse_a_rewired_cell(tmp_path):
    text = (FIXTURES / "puf_cell_extracted.spice").read_text()
    rewired = text.replace("pg ng VLOOP VSS sky130_fd_pr__nfet_01v8_lvt", "pg ng VSS VSS sky130_fd_pr__nfet_01v8_lvt")
    assert rewired != text
    with pytest.raises(StudyError):
        cellstudy.role_map(write(tmp_path / "cells.spice", rewired))


def test_device_sizes():
    sizes = cellstudy.device_sizes(FIXTURES / "puf_cell_extracted.spice")
    roles = cellstudy.role_map(FIXTURES / "puf_cell_extracted.spice")
    assert sizes[roles["M1"]] == (0.42, 0.5)
    assert sizes[roles["M2"]] == (0.42, 2.0)


def test_read_show():
    table = cellstudy.read_show(FIXTURES / "loop_show.txt")
    assert table["x0.x5"]["vth"] == pytest.approx(0.612672)
    assert table["xm2"]["id"] == pytest.approx(1.37616e-06)
    assert len(table) == 8


@pytest.mark.parametrize("damage", ["short", "word", "model"])
def test_read_show_refuses_garbled(tmp_path, damage):
    lines = (FIXTURES / "loop_show.txt").read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.split()[:1] == ["vth"])
    if damage == "short":
        lines[row] = " ".join(lines[row].split()[:-1])
    elif damage == "word":
        lines[row] = lines[row].replace(lines[row].split()[1], "nan?")
    else:
        lines = [line for line in lines if not line.strip().startswith("model")]
    with pytest.raises(StudyError):
        cellstudy.read_show(write(tmp_path / "show.txt", "\n".join(lines) + "\n"))


def test_read_show_refuses_missing(tmp_path):
    with pytest.raises(StudyError):
        cellstudy.read_show(tmp_path / "show.txt")
    table = cellstudy.read_show(FIXTURES / "loop_show.txt")
    with pytest.raises(StudyError):
        cellstudy.device_value(table, "x0.x9", "vth", "loop_show.txt")


# Hand estimate

def test_hand_loop_current_strong_inversion_limit():
    # far in strong inversion the interpolation becomes the square law I = beta Vov^2 / (2 n)
    gap, ratio1, ratio2 = 2.0, 0.84, 0.21
    oxide = cellstudy.PERMITTIVITY_OXIDE / cellstudy.OXIDE_THICKNESS
    beta1 = cellstudy.MOBILITY_M1 * oxide * ratio1
    beta2 = cellstudy.MOBILITY_M2 * oxide * ratio2
    square = gap ** 2 / (2 * cellstudy.SLOPE_FACTOR * (beta2 ** -0.5 - beta1 ** -0.5) ** 2)
    assert cellstudy.loop_current_hand(gap, ratio1, ratio2) == pytest.approx(square, rel=0.05)


def test_hand_loop_current_grows_with_the_gap():
    small = cellstudy.loop_current_hand(0.10, 0.84, 0.21)
    large = cellstudy.loop_current_hand(0.20, 0.84, 0.21)
    # four times in strong inversion, more where M1 nears weak inversion
    assert 4.0 < large / small < 10.0


def test_hand_loop_current_refuses_a_dead_loop():
    with pytest.raises(StudyError):
        cellstudy.loop_current_hand(0.1, 0.21, 0.84)
    with pytest.raises(StudyError):
        cellstudy.loop_current_hand(-0.1, 0.84, 0.21)


def test_hand_loop_current_refuses_a_gap_below_weak_inversion():
    # in weak inversion the two overdrives differ by n U_T ln(4 u1 / u2), about 36 mV here
    with pytest.raises(StudyError):
        cellstudy.loop_current_hand(0.03, 0.84, 0.21)


# A whole Monte Carlo part on made-up runs

def monte_carlo_folder(root, samples=2, damage=None):
    rng = np.random.default_rng(3)
    base = root / "cell_mc" / "spec" / "cell_mc"
    for corner in ("tt", *cellstudy.PROCESSES):
        for seed in range(1, samples + 1):
            run = base / f"{corner}_sample_{seed}"
            nominal = rng.normal(1.5e-6, 0.3e-6, 16)
            points = {"box_nom": nominal, "box_nom_again": nominal, "supply_low": 0.94 * nominal,
                      "supply_nom": nominal, "supply_high": 1.06 * nominal, "box_lv_cold": 1.4 * nominal,
                      "box_lv_hot": 0.6 * nominal, "box_hv_cold": 1.5 * nominal, "box_hv_hot": 0.7 * nominal}
            if damage == "repeat" and seed == 2:
                points["box_nom_again"] = 1.01 * nominal
            for name, values in points.items():
                if damage == "missing" and seed == 2 and name == "box_lv_hot":
                    continue
                write(run / f"{name}.txt", currents_text(values))
    if damage == "process":
        for path in base.glob("sf_sample_*"):
            for item in path.iterdir():
                item.unlink()
            path.rmdir()
    return root


def test_monte_carlo_part(tmp_path):
    rows = cellstudy.Study(monte_carlo_folder(tmp_path)).score(["monte_carlo"])
    figures = {row[0]: row for row in rows}
    assert figures["cell bit error, worst box corner"][3] == 0.0
    assert figures["supply change of 8-cell means, worst of 2,000 groups"][3] == pytest.approx(6.0)
    text = cellstudy.format_report(rows)
    assert "| cell bit error, worst box corner | at most 2 % | 0 % |" in text


@pytest.mark.parametrize("damage", ["repeat", "missing", "process"])
def test_monte_carlo_part_refuses_damage(tmp_path, damage):
    with pytest.raises(StudyError):
        cellstudy.Study(monte_carlo_folder(tmp_path, damage=damage)).score(["monte_carlo"])


def test_main_fails_without_runs(tmp_path, capsys):
    assert cellstudy.main([str(tmp_path), "--parts", "monte_carlo"]) == 1
    assert "make study" in capsys.readouterr().err


def test_unknown_part(tmp_path):
    with pytest.raises(StudyError):
        cellstudy.Study(tmp_path).score(["everything"])


# Power-up on made-up runs

def powerup_run(root, corner, seed, end_offsets):
    run = root / "powerup" / "spec" / "powerup" / f"{corner}_sample_{seed}"
    final = np.full(16, 2e-6)
    write(run / "powerup_op.txt", currents_text(final))
    time = np.linspace(0, 2e-6, 2001)
    for table, edge in cellstudy.PEN_EDGES.items():
        rise = np.clip((time - edge) / 50e-9, 0, None)
        currents = np.outer(1 - np.exp(-rise), final * (1 + np.asarray(end_offsets)))
        write(run / f"powerup_{table}.txt", table_text(time, currents))
    return run


def test_settle_times_of_made_up_starts(tmp_path):
    runs = [powerup_run(tmp_path, "tt", 1, np.zeros(16))]
    times, offsets = cellstudy.Study(tmp_path).settle_times(runs, ("ramp", "idle"), 2e-6)
    # an exponential with a 50 ns time constant settles to 1 % in 50 ns times ln 100
    assert max(times["idle"]) == pytest.approx(50e-9 * math.log(100), rel=0.02)
    assert max(offsets) < 1e-6


def test_a_cell_off_its_operating_point_is_caught(tmp_path):
    offsets = np.zeros(16)
    offsets[3] = 0.10
    runs = [powerup_run(tmp_path, "tt", 1, offsets)]
    study = cellstudy.Study(tmp_path)
    times, ends = study.settle_times(runs, ("ramp", "idle", "tied"), 2e-6)
    assert math.isinf(times["idle"][3])
    assert max(ends) == pytest.approx(10.0, rel=1e-3)
    study.power_rows(times, ends, "tt")
    verdicts = {row[0]: row[6] for row in study.rows}
    assert verdicts["end of every start against the operating point"] is False
    assert verdicts["cells not settled at the end, PEN from the idle state"] is False
    assert verdicts["cells not settled at the end, PEN after a supply ramp"] is False


def test_settle_times_refuse_a_short_run(tmp_path):
    runs = [powerup_run(tmp_path, "tt", 1, np.zeros(16))]
    with pytest.raises(StudyError):
        cellstudy.Study(tmp_path).settle_times(runs, ("idle",), 100e-6)


def test_single_run_refuses_samples(tmp_path):
    powerup_run(tmp_path, "tt", 1, np.zeros(16))
    powerup_run(tmp_path, "tt", 2, np.zeros(16))
    with pytest.raises(StudyError):
        cellstudy.single_run(tmp_path / "powerup", "powerup", "tt")


# Corners, headroom, switch and loop parts on made-up runs

def test_corners_part(tmp_path):
    base = tmp_path / "cell_mc_corners" / "spec" / "cell_mc"
    for corner in cellstudy.CORNERS:
        run = base / corner
        change = 0.07 if corner == "sf" else 0.05
        for name, scale in (("supply_low", 1 - change), ("supply_nom", 1.0), ("supply_high", 1 + change),
                            ("box_lv_hot", 1.0), ("box_hv_hot", 1.0)):
            write(run / f"{name}.txt", currents_text(np.full(16, 2e-6 * scale)))
        leak = 4e-8 if corner == "ff_hot" else 1e-11
        for name in ("leak_lv_hot", "leak_hv_hot"):
            write(run / f"{name}.txt", currents_text(np.full(16, -leak)))
    rows = {row[0]: row for row in cellstudy.Study(tmp_path).score(["corners"])}
    supply = rows["supply change of the cell current, worst corner"]
    assert supply[3] == pytest.approx(7.0) and supply[4].startswith("sf") and supply[6]
    leakage = rows["disabled-row leakage over an enabled cell"]
    assert leakage[3] == pytest.approx(2.0) and "ff_hot" in leakage[4] and not leakage[6]


def switch_folder(root, bench, slow_corner):
    time = np.linspace(0, 30e-9, 3001)
    for corner in cellstudy.CORNERS:
        run = root / bench / "spec" / "switch" / corner
        tau = 3e-9 if corner == slow_corner else 0.1e-9
        rise = np.clip((time - cellstudy.ROW_EDGE) / tau, 0, None)
        final = np.full(16, 2e-6)
        write(run / "switch_op.txt", currents_text(final))
        write(run / "switch_tran.txt", table_text(time, np.outer(1 - np.exp(-rise), final)))


def test_switch_part(tmp_path):
    switch_folder(tmp_path, "switch", "ss_hot")
    rows = {row[0]: row for row in cellstudy.Study(tmp_path).score(["switch"])}
    settle = rows["output switch settling to 1 %, as drawn, slowest cell"]
    assert settle[3] == pytest.approx(3 * math.log(100), rel=0.01) and settle[4].startswith("ss_hot")
    assert not settle[6]
    error = rows["output switch error 1 ns after the row edge, as drawn"]
    assert error[3] == pytest.approx(100 * math.exp(-1 / 3), rel=0.01)


def test_switch_attempts_are_required(tmp_path):
    switch_folder(tmp_path, "switch_shielded", "tt")
    with pytest.raises(StudyError):
        cellstudy.Study(tmp_path).score(["switch_attempts"])


def show_text(values):
    # one block in the layout that ngspice's show prints, three devices a block
    lines = []
    names = list(values)
    for start in range(0, len(names), 3):
        block = names[start:start + 3]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append("     device " + " ".join(f"m.{name}.msky130" for name in block))
        lines.append("      model " + " ".join(f"{name}:model.1" for name in block))
        for parameter in ("vds", "vdsat"):
            lines.append(f"        {parameter} " + " ".join(f"{values[name][parameter]:.6g}" for name in block))
        lines.append("")
    return "\n".join(lines) + "\n"


def test_headroom_part(tmp_path):
    cells = (FIXTURES / "puf_cell_extracted.spice").read_text()
    roles = cellstudy.role_map(FIXTURES / "puf_cell_extracted.spice")
    rng = np.random.default_rng(7)
    for corner in ("tt", "ss_cold"):
        for seed in (1, 2):
            run = tmp_path / "headroom" / "spec" / "headroom" / f"{corner}_vdd_1.62_sample_{seed}"
            write(run / "cells.spice", cells)
            values = {}
            # M2 sits 40 mV above V_DSAT with 10 mV of spread, so its 3-sigma figure is about 10 mV
            for k in range(16):
                for role in ("M1", "M2", "M3", "M4", "M5", "M6"):
                    vds = (0.24 if role == "M2" else 0.6) + 0.01 * rng.standard_normal()
                    values[f"x{k}.{roles[role]}"] = {"vds": vds, "vdsat": 0.2}
            for temp in ("cold", "hot"):
                write(run / f"headroom_{temp}.txt", show_text(values))
            pg = 1000 * values["x0." + roles["M2"]]["vds"]
            write(run / "run.log", f"vpg_mv = {pg:.3f}\n")
    rows = cellstudy.Study(tmp_path).score(["headroom"])
    assert all(row[4].startswith("M2") for row in rows)
    assert all(-30 < row[3] < 40 and row[6] is False for row in rows)


def test_headroom_part_refuses_a_wrong_device(tmp_path):
    test_headroom_part(tmp_path)
    for log in (tmp_path / "headroom").rglob("run.log"):
        log.write_text("vpg_mv = 950.0\n")
    with pytest.raises(StudyError):
        cellstudy.Study(tmp_path).score(["headroom"])


def test_loop_part(tmp_path):
    run = tmp_path / "loop" / "spec" / "loop" / "tt"
    cells = (FIXTURES / "puf_cell_extracted.spice").read_text()
    write(run / "cells.spice", cells)
    write(run / "run.sp", "* loop\nxm1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5\n"
                          "xm2 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2\n")
    write(run / "loop_show.txt", (FIXTURES / "loop_show.txt").read_text())
    write(run / "run.log", "open_loop_ua = 2.0273\n")
    rows = {row[0]: row for row in cellstudy.Study(tmp_path).score(["loop"])}
    simulated = rows["loop current, simulated (M2 branch)"][3]
    hand = next(row[3] for label, row in rows.items() if label.startswith("loop current, hand"))
    assert simulated == pytest.approx(2.09302, rel=1e-4)
    # the hand estimate must land within a factor of 2 of the simulation
    assert 0.5 < hand / simulated < 2.0


def test_loop_part_refuses_stale_open_loop_sizes(tmp_path):
    test_loop_part(tmp_path)
    run = tmp_path / "loop" / "spec" / "loop" / "tt"
    write(run / "run.sp", "* loop\nxm1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=1\n"
                          "xm2 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2\n")
    with pytest.raises(StudyError):
        cellstudy.Study(tmp_path).score(["loop"])


def test_seed_range_names_the_draw(tmp_path):
    runs = [tmp_path / f"tt_sample_{number}" for number in (20002, 20001)]
    assert cellstudy.seed_range(runs) == "2 seeds, 20001 to 20002"
    with pytest.raises(StudyError):
        cellstudy.seed_range([tmp_path / "tt"])
