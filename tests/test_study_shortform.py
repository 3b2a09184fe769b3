# Trip-point check and noise table

import re

import pytest

from daedal.studies import noisetable
from daedal.studies.cell import StudyError
from daedal.studies.noisetable import NoiseTableError
from daedal.studies.reads import ReadError, Timing
from daedal.studies.shortform import FullTiming, PARITIES, SPAN, parse_trips, trip_deck

HEADER = ".param MC_MM_SWITCH=1\n.option seed=1 klu\n.temp 27\n.param vdd=1.8\n.param vnom=1.8\n"


def trip_log(trips, done=True):
    lines = [f"trip {bit} {low:g} {high:g}" for bit, (low, high) in trips.items()]
    return "\n".join(lines + (["trips done"] if done else [])) + "\n"


# Trip decks

@pytest.mark.parametrize("parity", sorted(PARITIES))
def test_trip_deck_injects_into_each_pair(parity):
    text = trip_deck(HEADER, "/cells.spice", 300, "short", parity, 1.8)
    assert "\n.option seed=300 klu\n" in text
    for bit in PARITIES[parity]:
        # half the difference from each side: +mid into the right bitline, -mid into the left
        assert f"alter iinj{bit + 1} dc = $&up" in text
        assert f"alter iinj{bit} dc = $&down" in text
    assert len(re.findall(r"^iinj\d dc 0$|^iinj\d 0 xtile\.bl\d dc 0$", text, re.MULTILINE)) == 9


def test_trip_deck_forms_follow_their_timing():
    short = trip_deck(HEADER, "/cells.spice", 300, "short", "even", 1.8, short=Timing(step=20e-12))
    full = trip_deck(HEADER, "/cells.spice", 300, "full", "even", 1.8)
    assert f"tran 2e-11 {Timing().stop:g}" in short
    assert f"tran 1e-11 {FullTiming().stop:g}" in full
    # the short read raises the challenge at once, the full read after the idle phase
    assert "von on 0 pwl(0 0 5e-11 0 1e-10 1.8)" in short
    assert f"von on 0 pwl(0 0 {FullTiming().tc:g} 0" in full


def test_trip_deck_unknown_form_fails():
    with pytest.raises(ReadError, match="settled"):
        trip_deck(HEADER, "/cells.spice", 300, "settled", "even", 1.8)


# Trip logs

def test_parse_trips_takes_the_middle_of_each_interval():
    trips = {0: (-1e-6, -0.9e-6), 2: (2e-6, 2.002e-6), 4: (0, 1e-9), 6: (-3e-6, -2.99e-6)}
    found = parse_trips(trip_log(trips), "even")
    assert found[0] == pytest.approx(-0.95e-6)
    assert found[2] == pytest.approx(2.001e-6)
    assert found[4] == pytest.approx(0.5e-9)


@pytest.mark.parametrize("edge", [-SPAN, SPAN])
def test_parse_trips_at_the_span_fails(edge):
    # a bit that never flipped ends its search at the edge of the span
    trips = {0: (edge * 0.9995, edge * 0.9995 + 1e-9) if edge < 0 else (edge - 1e-9, edge),
             2: (0, 1e-9), 4: (0, 1e-9), 6: (0, 1e-9)}
    with pytest.raises(ReadError, match="outside"):
        parse_trips(trip_log(trips), "even")


def test_parse_trips_just_inside_the_span_passes():
    trips = {0: (-SPAN * 0.998, -SPAN * 0.998 + 1e-9), 2: (0, 1e-9), 4: (0, 1e-9), 6: (0, 1e-9)}
    assert parse_trips(trip_log(trips), "even")[0] < -3.9e-6


@pytest.mark.parametrize("text", [
    trip_log({0: (0, 1e-9), 2: (0, 1e-9), 4: (0, 1e-9), 6: (0, 1e-9)}, done=False),
    trip_log({0: (0, 1e-9), 2: (0, 1e-9), 4: (0, 1e-9)}),
    trip_log({1: (0, 1e-9), 3: (0, 1e-9), 5: (0, 1e-9), 7: (0, 1e-9)}),
    trip_log({0: (1e-9, 0), 2: (0, 1e-9), 4: (0, 1e-9), 6: (0, 1e-9)}),
    "trip 0 1e-9x 2e-9\ntrip 2 0 1e-9\ntrip 4 0 1e-9\ntrip 6 0 1e-9\ntrips done\n",
    "Error: measure out0 failed\n" + trip_log({0: (0, 1e-9), 2: (0, 1e-9), 4: (0, 1e-9), 6: (0, 1e-9)})],
    ids=["unfinished", "bit missing", "other parity", "reversed interval", "garbled", "error line"])
def test_bad_trip_logs_fail(text):
    with pytest.raises(ReadError):
        parse_trips(text, "even")


# Noise table

def noise_run(folder, vdd, temp, bitline="61.836", latch="12.346"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.temp {temp}\n.param vdd={vdd}\n.param vnom=1.8\n")
    (folder / "run.log").write_text(f"bitline_source_na = {bitline}\nlatch_source_na = {latch}\n")


def test_noise_table_rows_sorted_by_temperature(tmp_path):
    noise_run(tmp_path / "b", 1.62, 125, "57.262", "10.515")
    noise_run(tmp_path / "a", 1.8, -40, "88.726", "21.078")
    rows = noisetable.table(tmp_path)
    assert list(rows) == [(1.8, -40.0), (1.62, 125.0)]
    assert rows[1.62, 125.0] == (57.262, 10.515)
    out = tmp_path / "noise.csv"
    noisetable.write(rows, out, "Generated for a test")
    assert out.read_text().splitlines() == ["# Generated for a test", "vdd,temp,bitline_na,latch_na",
                                            "1.8,-40,88.73,21.08", "1.62,125,57.26,10.52"]


def test_noise_table_repeated_point_fails(tmp_path):
    noise_run(tmp_path / "a", 1.8, 27)
    noise_run(tmp_path / "b", 1.8, 27)
    with pytest.raises(NoiseTableError, match="repeats"):
        noisetable.table(tmp_path)


def test_noise_table_missing_figure_fails(tmp_path):
    noise_run(tmp_path / "a", 1.8, 27)
    (tmp_path / "a" / "run.log").write_text("bitline_source_na = 61.8\n")
    with pytest.raises(StudyError, match="latch_source_na"):
        noisetable.table(tmp_path)


def test_noise_table_without_runs_fails(tmp_path):
    with pytest.raises(NoiseTableError, match="no noise runs"):
        noisetable.table(tmp_path)


def test_noise_table_deck_without_temperature_fails(tmp_path):
    noise_run(tmp_path / "a", 1.8, 27)
    (tmp_path / "a" / "run.sp").write_text(".param vdd=1.8\n")
    with pytest.raises(NoiseTableError, match="temperatures"):
        noisetable.table(tmp_path)
