# Amplifier study scoring

import math

import numpy as np
import pytest

from daedal.studies import amplifier as ampstudy
from daedal.studies.cell import StudyError
from daedal.studies.amplifier import (AmpStudyError, LIMITS, Study, flip_share, latch_time_constant, parse_at, ratio_rows,
                             read_log, read_sigma_d, shortest_settled, sigma_d, write_sigma_d)

SIGMAS = {corner: 1e-6 for corner in ampstudy.SIGMA_D_POINTS}


# sigma_D

def test_sigma_d_by_hand():
    # four cells of 1 to 4 uA: sample sigma 1.291 uA; two 8-cell sums halved give 2 sigma
    assert sigma_d([1e-6, 2e-6, 3e-6, 4e-6]) == pytest.approx(2 * 1.2909944e-6, rel=1e-6)


@pytest.mark.parametrize("currents", [[1e-6], [1e-6, 0.0], [[1e-6, 2e-6]], []])
def test_sigma_d_refuses(currents):
    with pytest.raises(AmpStudyError):
        sigma_d(currents)


def test_sigma_d_table_round_trip(tmp_path):
    table = {corner: (1.25e-6, 2.5e-6, 1600, "tt box_nom, 100 seeds") for corner in ampstudy.SIGMA_D_POINTS}
    path = tmp_path / "sigma.csv"
    write_sigma_d(table, path, "made for a test")
    assert read_sigma_d(path) == pytest.approx({corner: 1.25e-6 for corner in table})
    assert read_sigma_d(path, field=2) == pytest.approx({corner: 2.5e-6 for corner in table})


@pytest.mark.parametrize("text", [
    "",
    "corner,sigma,mean_cell_na,cells,runs\ntt,1000,2000,1,x\n",
    "corner,sigma_d_na,mean_cell_na,cells,runs\ntt,10OO,2000,1600,x\n",
    "corner,sigma_d_na,mean_cell_na,cells,runs\ntt,-5,2000,1600,x\n",
    "corner,sigma_d_na,mean_cell_na,cells,runs\ntt,1000,2000,1600,x\n",
    "corner,sigma_d_na,mean_cell_na,cells,runs\ntt,1000,1600,x\n",
])
def test_sigma_d_table_refuses(tmp_path, text):
    path = tmp_path / "sigma.csv"
    path.write_text(text)
    with pytest.raises(AmpStudyError):
        read_sigma_d(path)


def test_sigma_d_table_missing(tmp_path):
    with pytest.raises(AmpStudyError):
        read_sigma_d(tmp_path / "none.csv")


# Ratios and limits

@pytest.mark.parametrize("order", [0, 1])
def test_ratio_rows_worst_first(order):
    items = [(("tt", "inner"), 5e-9), (("ss_hot", "beside a dummy"), -40e-9)]
    figures = dict(items if order == 0 else items[::-1])
    rows = ratio_rows(figures, SIGMAS, "trip point")
    assert rows[0][:2] == ("ss_hot", "beside a dummy")
    assert rows[0][2] == pytest.approx(0.04)
    assert rows[1][2] == pytest.approx(0.005)


def test_ratio_rows_refuses():
    with pytest.raises(AmpStudyError):
        ratio_rows({("nocorner", "inner"): 1e-9}, SIGMAS, "trip point")
    with pytest.raises(AmpStudyError):
        ratio_rows({("tt", "inner"): math.nan}, SIGMAS, "trip point")
    with pytest.raises(AmpStudyError):
        ratio_rows({}, SIGMAS, "trip point")


@pytest.mark.parametrize("value, met", [(0.0299, True), (0.0301, False)])
def test_imbalance_limit(value, met):
    study = Study(".", SIGMAS)
    study.add("imbalance_sigma_d", "systematic imbalance", value, "test", "sigma_D")
    assert study.rows[0][-1] is met
    assert LIMITS["imbalance_sigma_d"] == ("max", 0.03)


# Regeneration

def test_time_constant_by_hand():
    inputs = [200, 20, 2, -2]
    times = [1.0 - 0.1 * math.log(abs(value)) for value in inputs]
    assert latch_time_constant(inputs, times) == pytest.approx(0.1)


@pytest.mark.parametrize("inputs, times", [
    ([200, 20], [1.0, 1.2]),
    ([200, 200, 20], [1.0, 1.0, 1.2]),
    ([200, 20, 2], [1.0, math.nan, 1.4]),
    ([200, 20, 0], [1.0, 1.2, 1.4]),
    ([200, 20, 2], [1.4, 1.2, 1.0]),
    ([200, 20, 2], [1.0, 1.2]),
])
def test_time_constant_refuses(inputs, times):
    with pytest.raises(AmpStudyError):
        latch_time_constant(inputs, times)


# Back-to-back reads

@pytest.mark.parametrize("counts, answer", [
    ({0.25e-9: 3, 0.5e-9: 0, 1e-9: 0}, 0.5e-9),
    ({1e-9: 0, 0.5e-9: 0, 0.25e-9: 3}, 0.5e-9),
    ({0.25e-9: 0, 0.5e-9: 1, 1e-9: 0}, 1e-9),
    ({1e-9: 0, 0.25e-9: 0, 0.5e-9: 1}, 1e-9),
    ({0.25e-9: 0}, 0.25e-9),
])
def test_shortest_settled(counts, answer):
    assert shortest_settled(counts) == answer


@pytest.mark.parametrize("counts", [{}, {0.5e-9: 1, 1e-9: 2}, {0.5e-9: -1}, {0.5e-9: 0.5}])
def test_shortest_settled_refuses(counts):
    with pytest.raises(AmpStudyError):
        shortest_settled(counts)


# Repeated reads

def test_flip_share_by_hand():
    # one chip reads 0, 0, 1, 1: four of its six pairs differ; a steady chip adds six pairs that agree
    assert flip_share([[0, 0, 1, 1], [1, 1, 1, 1]]) == pytest.approx(100 * 4 / 12)


@pytest.mark.parametrize("bits", [[[0, 1, 2]], [[0], [1]], [0, 1, 1], [[0, 1], [1]]])
def test_flip_share_refuses(bits):
    with pytest.raises((AmpStudyError, ValueError)):
        flip_share(np.array(bits, dtype=object) if isinstance(bits[0], list) and len(set(map(len, bits))) > 1
                   else bits)


# Logs and run names

def test_read_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\ntrip_inner_na = -1.5e+01\nnoise = 3\n")
    assert read_log(path, ["trip_inner_na"]) == {"trip_inner_na": -15.0}


@pytest.mark.parametrize("text", ["other = 1\n", "trip_inner_na = 1\ntrip_inner_na = 2\n", "trip_inner_na = nan\n"])
def test_read_log_refuses(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(AmpStudyError):
        read_log(path, ["trip_inner_na"])


def test_read_log_missing(tmp_path):
    with pytest.raises(AmpStudyError):
        read_log(tmp_path / "run.log", ["x"])


def test_parse_at():
    assert parse_at("ss_cold_teq_0.5n", "teq") == pytest.approx(0.5e-9)
    assert parse_at("ss_hot_teq_2n_sample_3", "teq") == pytest.approx(2e-9)
    with pytest.raises(AmpStudyError):
        parse_at("ss_cold", "teq")
    with pytest.raises(AmpStudyError):
        parse_at("ss_cold_teq_2x", "teq")


# Waveform crossings

def test_first_crossing_by_hand():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [1.8, 1.8, 0.0, 0.0]
    assert ampstudy.first_crossing(time, value, 0.9) == pytest.approx(1.5)
    assert ampstudy.first_crossing([0, 1, 2], [0.0, 0.0, 1.8], 0.45, falling=False) == pytest.approx(1.25)


@pytest.mark.parametrize("time, value", [([0, 1, 2], [1.8, 1.8, 1.8]), ([0, 2, 1], [1.8, 0, 0]), ([0], [1.8])])
def test_first_crossing_refuses(time, value):
    with pytest.raises(AmpStudyError):
        ampstudy.first_crossing(time, value, 0.9)


def test_decision_from_wave(tmp_path):
    # sense edge at half of 1.8 V at 1.5 ns, OUTB reaches 0.18 V at 2.9 ns
    path = tmp_path / "decision_wave.txt"
    rows = ["time v(saen) v(out) v(outb)", "0 1.8 1.8 1.8", "1e-9 1.8 1.8 1.8", "2e-9 0 1.8 1.8",
            "3e-9 0 1.8 0", "4e-9 0 1.8 0"]
    path.write_text("\n".join(rows) + "\n")
    assert ampstudy.decision_from_wave(path, 1.8) == pytest.approx(1.4e-9)


def test_decision_from_wave_refuses(tmp_path):
    path = tmp_path / "decision_wave.txt"
    path.write_text("time v(saen) v(out)\n0 1.8 1.8\n1e-9 0 0\n")
    with pytest.raises(AmpStudyError):
        ampstudy.decision_from_wave(path, 1.8)
    with pytest.raises(AmpStudyError):
        ampstudy.decision_from_wave(tmp_path / "none.txt", 1.8)


# Noise from repeated reads

def test_noise_fit_recovers_a_known_noise():
    # counts drawn from 40 nA of noise about a trip point at -10 nA
    rng = np.random.default_rng(1)
    inputs = np.array([-120, -60, -30, 0, 30, 60, 120]) * 1e-9
    chance = ampstudy.normal_cdf((inputs + 10e-9) / 40e-9)
    ones = rng.binomial(400, chance)
    sigma, trip = ampstudy.noise_from_reads(inputs, ones, 400)
    assert sigma == pytest.approx(40e-9, rel=0.15)
    assert trip == pytest.approx(-10e-9, abs=6e-9)


@pytest.mark.parametrize("inputs, ones, reads", [
    ([-1e-8, 0, 1e-8], [0, 64, 64], 64),
    ([-1e-8, 1e-8], [10, 50], 64),
    ([-1e-8, 0, 1e-8], [0, 70, 64], 64),
    ([-1e-8, 0, 1e-8], [0, 32.5, 64], 64),
    ([-1e-8, 0, 1e-8], [0, 32, 64], 1),
])
def test_noise_fit_refuses(inputs, ones, reads):
    with pytest.raises(AmpStudyError):
        ampstudy.noise_from_reads(inputs, ones, reads)


def test_flip_from_noise_closed_form():
    # small noise: 0.45 times the ratio; 0.18 gives about 8 %, as the second review worked out
    assert ampstudy.flip_from_noise(0.02) == pytest.approx(0.45 * 2, rel=0.02)
    assert ampstudy.flip_from_noise(0.18) == pytest.approx(7.9, abs=0.3)
    with pytest.raises(AmpStudyError):
        ampstudy.flip_from_noise(0)


def test_sweep_runs(tmp_path):
    base = tmp_path / "spec" / "decision"
    for name in ("ss_cold_di_2n", "ss_cold_di_20n", "ss_hot_di_2n", "ss_coldish"):
        (base / name).mkdir(parents=True)
    names = [path.name for path in ampstudy.sweep_runs(tmp_path, "decision", "ss_cold")]
    assert names == ["ss_cold_di_20n", "ss_cold_di_2n"]
    with pytest.raises(AmpStudyError):
        ampstudy.sweep_runs(tmp_path, "decision", "tt")
    with pytest.raises(AmpStudyError):
        ampstudy.sweep_runs(tmp_path, "trip", "tt")


# Trip scoring on made-up runs

def write_trip_runs(folder, levels, dummy=-20.0):
    for corner, level in levels.items():
        run = folder / "trip" / "spec" / "trip" / corner
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text(f"trip_dummy_na = {dummy}\ntrip_inner_na = 0.1\nbitline_mv = {level}\n")


def test_score_trip_by_hand(tmp_path):
    corners = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
    write_trip_runs(tmp_path, {corner: (90.0 if corner == "fs" else 60.0) for corner in corners})
    means = {corner: 2.5e-6 for corner in ampstudy.SIGMA_D_POINTS}
    study = Study(tmp_path, SIGMAS, means)
    study.score_trip()
    rows = {row[0]: row for row in study.rows}
    # cells 0.5 uA over 2.5 uA: a column 3 sigma high carries 1 + 3 x 0.2 / root 8 = 1.212 times the mean
    level = rows["bitline before sensing, column 3 sigma high, highest corner"]
    assert level[3] == pytest.approx(90 * 1.21213, rel=1e-4)
    assert level[-1] is False
    assert rows["systematic imbalance, worst position"][3] == pytest.approx(0.02)


def test_score_trip_missing_corner(tmp_path):
    write_trip_runs(tmp_path, {"tt": 60.0})
    with pytest.raises(StudyError):
        Study(tmp_path, SIGMAS, {}).score_trip()
