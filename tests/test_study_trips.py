# Trip points after each history

import io
import re
from contextlib import redirect_stderr, redirect_stdout

import pytest

from conftest import CASES
from daedal.studies.amplifier import read_sigma_d
from daedal.studies.reads import ReadError
from daedal.studies.trips import (COARSE, FINE, HISTORIES, SPAN, T0, WINDOW, controls, corner_points, cycle, deck, main,
                                  header_seed, memory, parse_trips, sigma_key, with_mismatch)
from test_study_reads import kit_header, write

TOY = CASES / "trips" / "toy_memory.spice"
TOY_LATCH = CASES / "trips" / "toy_latch.spice"
CONFIG = "signoff/puf_sky130.toml"
SIGMA = "doc/puf/sigma_d_sky130.csv"
HEADER = ".param MC_MM_SWITCH=0\n.option seed=3 klu\n.temp 27\n.param vdd=1.8\n"
ALL = list(HISTORIES)


def trip_log(trips, done=True):
    lines = [f"trip {history} {bit} {low:g} {high:g}" for (history, bit), (low, high) in trips.items()]
    return "\n".join(lines + (["trips done"] if done else [])) + "\n"


def even(settled=0.0, after0=None, after1=None, width=1e-10):
    """Log intervals of the even bits, every bit at the same trips"""
    found = {}
    for history, value in (("settled", settled), ("after0", after0), ("after1", after1)):
        if value is None:
            continue
        for bit in (0, 2, 4, 6):
            found[history, bit] = (value - width / 2, value + width / 2)
    return found


# Controls

def test_opposite_history_falls_with_the_settled_one():
    timing = cycle()
    for settled, opposite in zip(controls("settled", 1.8, timing), controls("after1", 1.8, timing)):
        first, second, delay, rise, fall, width, _ = map(float, opposite.split())
        print(f"settled {settled}, opposite {opposite}")
        # low before t0, high from t0, falling where the settled control falls
        assert (first, second, delay) == (0, 1.8, T0)
        assert float(settled.split()[2]) == pytest.approx(delay + rise + width)
        assert float(settled.split()[0]) == 1.8


def test_sense_follows_the_challenge_by_four_nanoseconds():
    timing = cycle()
    assert timing.rise == pytest.approx(2.5e-9)
    assert timing.sense - timing.rise == pytest.approx(4e-9)
    assert timing.eq_fall - timing.rise == pytest.approx(0.5e-9)
    assert timing.step == pytest.approx(10e-12)
    assert timing.stop - timing.sense == pytest.approx(2.55e-9)


def test_unknown_history_fails():
    with pytest.raises(ReadError, match="history"):
        controls("after2", 1.8, cycle())


# Decks

def test_deck_holds_each_history_in_order():
    text = deck(HEADER, TOY, 7, "odd", 1.8, ALL)
    assert "\n.option seed=7 klu\n" in text
    assert ".ic v(xtile.xsa4_x)={icx*1.8} v(xtile.xsa4_y)={icy*1.8}" in text
    assert len(re.findall(r"^\.ic ", text, re.MULTILINE)) == 10
    # after0 follows a read of 0, whose latch left x high
    held = re.findall(r"^alterparam icx = (\d)\nalterparam icy = (\d)$", text, re.MULTILINE)
    assert held == [("1", "0"), ("0", "1")]
    assert [line.split()[2] for line in re.findall(r"^echo \"trip \w+ 3 ", text, re.MULTILINE)] == ALL
    assert text.count(f"while pass < {COARSE}") == 1 and text.count(f"while pass < {FINE}") == 2
    # only the supply and the latch nodes are kept
    assert re.search(r"^\.save v\(vdd\) v\(xtile\.xsa2_x\) .* v\(xtile\.xsa8_y\)$", text, re.MULTILINE)


def test_deck_fine_search_is_centred_on_the_settled_trip():
    text = deck(HEADER, TOY, 7, "even", 1.8, ["settled", "after1"], window=2e-7)
    assert "let lo = base - 2e-07" in text and "let hi = base + 2e-07" in text
    assert text.index("let base = (lo + hi) / 2") < text.index("alterparam icx = 0")


@pytest.mark.parametrize("histories", [[], ["after0", "settled"], ["settled", "after0", "after0"],
                                       ["settled", "later"]])
def test_deck_bad_histories_fail(histories):
    with pytest.raises(ReadError):
        deck(HEADER, TOY, 7, "even", 1.8, histories)


def test_deck_on_a_tile_without_latch_nodes_fails():
    with pytest.raises(ReadError, match="node x"):
        deck(HEADER, CASES / "reads" / "toy_tile.spice", 7, "even", 1.8, ALL)


# Logs

def test_parse_trips_takes_the_middle_of_each_interval():
    trips = parse_trips(trip_log(even(-2e-7, -1.9e-7, -2.05e-7)), "even", ALL)
    assert trips["settled", 4] == pytest.approx(-2e-7)
    assert trips["after0", 4] == pytest.approx(-1.9e-7)
    assert trips["after1", 6] == pytest.approx(-2.05e-7)


@pytest.mark.parametrize("settled", [-SPAN + 1e-10, SPAN - 1e-10])
def test_parse_trips_at_the_edge_of_the_span_fails(settled):
    with pytest.raises(ReadError, match="edge"):
        parse_trips(trip_log(even(settled, width=2e-11)), "even", ["settled"])


def test_parse_trips_just_inside_the_span_passes():
    assert parse_trips(trip_log(even(SPAN * 0.995)), "even", ["settled"])["settled", 0] > 7.9e-6


@pytest.mark.parametrize("shift", [-WINDOW + 1e-10, WINDOW - 1e-10])
def test_parse_trips_at_the_edge_of_the_window_fails(shift):
    with pytest.raises(ReadError, match="edge"):
        parse_trips(trip_log(even(1e-6, 1e-6 + shift, 1e-6, width=2e-11)), "even", ALL)


def test_parse_trips_just_inside_the_window_passes():
    trips = parse_trips(trip_log(even(1e-6, 1e-6 + 0.99 * WINDOW, 1e-6)), "even", ALL)
    assert trips["after0", 2] - trips["settled", 2] == pytest.approx(0.99 * WINDOW)


@pytest.mark.parametrize("text", [
    trip_log(even(0, 0, 0), done=False),
    trip_log({key: value for key, value in even(0, 0, 0).items() if key != ("after1", 6)}),
    trip_log(even(0, 0, 0)).replace("trip settled 0", "trip settled 1"),
    trip_log(even(0, 0, 0)).replace("trip after0 2 -5e-11 5e-11", "trip after0 2 5e-11 -5e-11"),
    trip_log(even(0, 0, 0)).replace("trip after0 2 -5e-11", "trip after0 2 -5e-11x"),
    trip_log(even(0, 0, 0)) + "trip after0 2 -5e-11 5e-11\n",
    "Error: measure out4 failed\n" + trip_log(even(0, 0, 0))],
    ids=["unfinished", "history missing", "other parity", "reversed", "garbled", "twice", "error line"])
def test_parse_bad_trip_logs_fail(text):
    with pytest.raises(ReadError):
        parse_trips(text, "even", ALL)


# Memory

@pytest.mark.parametrize("after0, after1, worst", [(3e-9, -1e-9, 3e-9), (1e-9, -3e-9, 3e-9), (-2e-9, 2e-9, 2e-9)])
def test_memory_is_the_larger_shift_either_way(after0, after1, worst):
    trips = {("settled", 1): 5e-7, ("after0", 1): 5e-7 + after0, ("after1", 1): 5e-7 + after1}
    assert memory(trips, ALL)[1] == pytest.approx(worst)


def test_memory_without_an_other_history_fails():
    with pytest.raises(ReadError):
        memory({("settled", 1): 0.0}, ["settled"])


# Corners and sigma_D

def test_corner_points_come_from_the_included_limits():
    points = corner_points(CONFIG)
    assert points["ss_cold"] == (1.62, -40.0)
    assert points["ff_hot"] == (1.98, 125.0)
    assert len(points) == 7


def test_sigma_key():
    table = read_sigma_d(SIGMA)
    points = corner_points(CONFIG)
    assert sigma_key("ss_cold", 1.62, -40, points, table) == "ss_cold"
    assert sigma_key("tt", 1.62, 125, points, table) == "tt_125"
    assert sigma_key("tt", 1.8, 27, points, table) == "tt"


@pytest.mark.parametrize("corner, temp", [("tt", -40), ("ss_hot", 27), ("nokit", 27)])
def test_sigma_key_without_a_row_fails(corner, temp):
    with pytest.raises(ReadError):
        sigma_key(corner, 1.8, temp, corner_points(CONFIG), read_sigma_d(SIGMA))


def test_corner_points_of_a_missing_configuration_fail(tmp_path):
    with pytest.raises(ReadError, match="missing"):
        corner_points(tmp_path / "none.toml")


# Runs of the toy tile with a planted current and a planted memory

def run_trips(folder, mode, corner="tt", vdd=1.8, temp=27.0, chip=None, mismatch=False, seed=3, toy=TOY,
              decide="output", parities="even,odd"):
    folder.mkdir(parents=True)
    header = kit_header(vdd, temp)
    if not mismatch:
        header = header.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    header = write(folder / "header.spice", header)
    out, err = io.StringIO(), io.StringIO()
    print(f"{folder.name}: trips {mode} on the toy tile, {corner}")
    with pytest.MonkeyPatch.context() as patch:
        for name, value in (("DIR", folder), ("HEADER", header), ("NETLIST", toy), ("SEED", seed), ("CORNER", corner),
                            ("VDD", vdd), ("TEMP", temp)):
            if value is None:
                patch.delenv(f"SIGNOFF_{name}", raising=False)
            else:
                patch.setenv(f"SIGNOFF_{name}", str(value))
        patch.setenv("OMP_NUM_THREADS", "1")
        if chip is None:
            patch.delenv("SIGNOFF_CHIP", raising=False)
        else:
            patch.setenv("SIGNOFF_CHIP", chip)
        with redirect_stdout(out), redirect_stderr(err):
            code = main([mode, "--config", CONFIG, "--sigma", SIGMA, "--coarse", "15", "--fine", "11", "--decide", decide,
                         "--parities", parities])
    print(out.getvalue())
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out.getvalue(), re.MULTILINE)}, \
        err.getvalue()


@pytest.fixture(scope="module")
def toy_memory(tmp_path_factory):
    return run_trips(tmp_path_factory.mktemp("trips") / "memory", "memory")


def test_toy_planted_current_trips_by_hand(toy_memory):
    code, found, err = toy_memory
    assert code == 0, err
    # each toy bitline has one 20 kOhm load, so a current P planted on one trips its two neighbours at -P/2 and +P/2
    resolution = 2 * SPAN / 2 ** 15
    for history in ALL:
        assert found[f"trip_{history}_bit1_na"] == pytest.approx(-50, abs=1e9 * resolution)
        assert found[f"trip_{history}_bit2_na"] == pytest.approx(50, abs=1e9 * resolution)
        assert found[f"trip_{history}_bit0_na"] == pytest.approx(0, abs=1e9 * resolution)


def test_toy_planted_memory_by_hand(toy_memory):
    code, found, err = toy_memory
    assert code == 0, err
    # after a read of 0 the held x of 1.8 V puts 90 nA into bl4, so bits 3 and 4 move by 45 nA
    fine = 1e9 * 2 * WINDOW / 2 ** 11 + 1e9 * 2 * SPAN / 2 ** 15
    assert found["trip_after0_bit3_na"] - found["trip_settled_bit3_na"] == pytest.approx(-45, abs=fine)
    assert found["trip_after0_bit4_na"] - found["trip_settled_bit4_na"] == pytest.approx(45, abs=fine)
    assert found["trip_after1_bit3_na"] - found["trip_settled_bit3_na"] == pytest.approx(0, abs=fine)
    sigma = 1e9 * read_sigma_d(SIGMA)["tt"]
    assert found["memory_bit3_sigma_d"] == pytest.approx(45 / sigma, abs=fine / sigma)
    assert found["memory_sigma_d"] == pytest.approx(max(found[f"memory_bit{bit}_sigma_d"] for bit in range(8)))
    assert found["memory_bit5_sigma_d"] < fine / sigma


def test_toy_imbalance(tmp_path):
    code, found, err = run_trips(tmp_path / "imbalance", "imbalance", corner="tt", vdd=1.62, temp=125.0)
    assert code == 0, err
    sigma = 1e9 * read_sigma_d(SIGMA)["tt_125"]
    assert found["sigma_d_na"] == pytest.approx(sigma, abs=0.01)
    assert found["imbalance_bit1_sigma_d"] == pytest.approx(50 / sigma, rel=0.01)
    assert found["imbalance_sigma_d"] == pytest.approx(found["imbalance_bit2_sigma_d"])
    assert "trip_after0_bit0_na" not in found


def test_toy_latch_decision(tmp_path):
    # the latch nodes of the toy follow its comparators, y high for a 1, so the planted current trips as before
    code, found, err = run_trips(tmp_path / "latch", "imbalance", toy=TOY_LATCH, decide="latch")
    assert code == 0, err
    resolution = 1e9 * 2 * SPAN / 2 ** 15
    assert found["trip_settled_bit1_na"] == pytest.approx(-50, abs=resolution)
    assert found["trip_settled_bit2_na"] == pytest.approx(50, abs=resolution)
    text = (tmp_path / "latch" / "odd.sp").read_text()
    assert "let one = y3 gt x3" in text and "meas tran y3 find v(xtile.xsa4_y)" in text


def test_deck_latch_decision_keeps_the_latch_nodes():
    text = deck(HEADER, TOY, 7, "even", 1.8, ALL)
    assert re.search(r"^\.save v\(vdd\) v\(xtile\.xsa1_x\) v\(xtile\.xsa1_y\) .* v\(xtile\.xsa7_y\)$", text, re.M)
    assert "v(r0)" not in text


def test_deck_unknown_decision_fails():
    with pytest.raises(ReadError, match="decision"):
        deck(HEADER, TOY, 7, "even", 1.8, ALL, decide="sign")


def test_one_parity(tmp_path):
    code, found, err = run_trips(tmp_path / "odd", "memory", parities="odd")
    assert code == 0, err
    assert not (tmp_path / "odd" / "even.sp").exists()
    assert {name for name in found if name.startswith("memory_bit")} == {f"memory_bit{bit}_sigma_d" for bit in (1, 3, 5, 7)}
    assert found["memory_sigma_d"] == pytest.approx(found["memory_bit3_sigma_d"])


def test_run_without_samples_keeps_the_header_seed(tmp_path):
    # kit_header sets seed 1; a run without samples has no SIGNOFF_SEED
    code, found, err = run_trips(tmp_path / "nominal", "imbalance", seed=None)
    assert code == 0, err
    assert found["chip_seed"] == 1


@pytest.mark.parametrize("header", ["* none\n", ".option seed=1\n.option seed=2\n"])
def test_header_seed_not_once_fails(header):
    with pytest.raises(ReadError, match="seed options"):
        header_seed(header)


def test_parity_from_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PARITY", "0.0")
    code, found, err = run_trips(tmp_path / "even", "imbalance")
    assert code == 0, err
    assert not (tmp_path / "even" / "odd.sp").exists()
    assert "imbalance_bit2_sigma_d" in found and "imbalance_bit3_sigma_d" not in found


def test_bad_parity_from_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PARITY", "2")
    code, found, err = run_trips(tmp_path / "bad", "imbalance")
    assert code == 1
    assert "neither 0" in err


@pytest.mark.parametrize("parities", ["odd,odd", "third", ""])
def test_bad_parities_fail(tmp_path, parities):
    code, found, err = run_trips(tmp_path / "bad", "memory", parities=parities)
    assert code == 1
    assert "--parities" in err


def test_main_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["memory", "--config", CONFIG, "--sigma", SIGMA]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_chip_seed_replaces_the_run_seed(tmp_path):
    # a run without samples becomes the read bench's sample: mismatch on, the chip's seed
    code, found, err = run_trips(tmp_path / "chip", "imbalance", chip="73510004.0", seed=None)
    assert code == 0, err
    assert found["chip_seed"] == 73510004
    text = (tmp_path / "chip" / "odd.sp").read_text()
    assert "\n.option seed=73510004 klu\n" in text
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text


@pytest.mark.parametrize("chip, message", [("12x", "could not convert"), ("0", "out of 1")])
def test_bad_chip_seed_fails(tmp_path, chip, message):
    code, found, err = run_trips(tmp_path / "bad", "imbalance", chip=chip)
    assert code == 1
    assert message in err


@pytest.mark.parametrize("header", ["* no switch\n.option seed=1\n",
                                    ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n"])
def test_mismatch_switch_not_set_once_fails(header):
    with pytest.raises(ReadError, match="exactly once"):
        with_mismatch(header)
