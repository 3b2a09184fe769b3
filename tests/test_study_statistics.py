# Statistics bench checks

import csv

import pytest

from daedal.studies import statistics
from daedal.studies.statistics import (StatisticsError, challenge_check, ideal_response, read_bench_response,
                                       repeat_check, settled_check)

LADDER = [0.060 + 0.001 * column for column in range(9)]


def write_run(folder, rows):
    folder.mkdir(parents=True)
    with open(folder / "responses.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["chip", "seed", "read", "response", "unsettled"] + [f"bl{c}_v" for c in range(9)])
        for chip, read, response, levels in rows:
            writer.writerow([chip, 100 + chip, read, response, 0] + [f"{level:.9g}" for level in levels])
    return folder


def test_ideal_response_follows_the_larger_bitline():
    # rising levels: every right bitline is larger, so every bit is 1
    assert ideal_response(LADDER) == "11111111"
    assert ideal_response(LADDER[::-1]) == "00000000"
    levels = list(LADDER)
    levels[4] = 0.1
    assert ideal_response(levels) == "11110111"


def test_ideal_response_needs_nine_levels():
    with pytest.raises(StatisticsError, match="8 bitline levels"):
        ideal_response(LADDER[:8])


def test_challenge_check_by_hand(tmp_path):
    # chip 0: A 11111111 against B 11110000, 4 bits apart; chip 1: A 00000000 against B 00000011, 2 apart
    # bench distance (4 + 2) / 16 = 37.5 %; the ideal bits of both reads are 11111111 (rising ladder),
    # so the ideal distance is 0 % and the bench follows them in 8 + 4 + 0 + 2 = 14 of 32 bits
    run = write_run(tmp_path / "tt_sample_1", [(0, "a", "11111111", LADDER), (0, "b", "11110000", LADDER),
                                               (1, "a", "00000000", LADDER), (1, "b", "00000011", LADDER)])
    found = challenge_check([run])
    print(found)
    assert found["chips"] == 2
    assert found["bench_pct"] == pytest.approx(37.5)
    assert found["ideal_pct"] == pytest.approx(0.0)
    assert found["follow_ideal_pct"] == pytest.approx(100 * 14 / 32)


def test_challenge_check_without_challenge_b_fails(tmp_path):
    run = write_run(tmp_path / "tt_sample_1", [(0, "a", "11111111", LADDER)])
    with pytest.raises(StatisticsError, match="'b'"):
        challenge_check([run])


def test_repeat_check_by_hand(tmp_path):
    # 3 chips, 24 bits, 1 + 0 + 2 differ: 12.5 %, binomial error sqrt(0.125 * 0.875 / 24) = 6.75 %
    first = write_run(tmp_path / "one", [(0, "first", "10101010", LADDER), (0, "second", "10101011", LADDER),
                                         (1, "first", "11110000", LADDER), (1, "second", "11110000", LADDER)])
    second = write_run(tmp_path / "two", [(0, "first", "00000000", LADDER), (0, "second", "11000000", LADDER)])
    found = repeat_check([first, second])
    print(found)
    assert (found["chips"], found["bits"], found["differ"]) == (3, 24, 3)
    assert found["differ_pct"] == pytest.approx(12.5)
    assert found["error_pct"] == pytest.approx(6.75, abs=0.01)


@pytest.mark.parametrize("text", ["", "chip,seed,read,response,unsettled\n",
                                  "chip,seed,read,response,unsettled,bl0_v\n0,100,first,10101010,0,0.1\n",
                                  "chip,seed,read,response,unsettled," + ",".join(f"bl{c}_v" for c in range(9))
                                  + "\n0,100,first,1010101x,0," + ",".join(["0.1"] * 9) + "\n"],
                         ids=["empty", "no chip", "short row", "garbled response"])
def test_bad_responses_fail(tmp_path, text):
    (tmp_path / "responses.csv").write_text(text)
    with pytest.raises((StatisticsError, ValueError)):
        statistics.read_responses(tmp_path)


def test_missing_responses_fail(tmp_path):
    with pytest.raises(StatisticsError, match="missing"):
        statistics.read_responses(tmp_path)


def read_log(tmp_path, finals, supply=1.8):
    lines = [f"supply = {supply}"] + [f"final{bit} = {value}" for bit, value in enumerate(finals)]
    # the second read prints its own finals after the first
    lines += [f"final{bit} = 0" for bit in range(8)]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_bench_response_takes_the_first_read(tmp_path):
    log = read_log(tmp_path, [1.8, 0, 1.8, 0, 0, 0, 0, 1.8])
    assert read_bench_response(log) == "10100001"


def test_read_bench_response_follows_the_supply(tmp_path):
    # 0.85 V is a 1 at 1.62 V and a 0 at 1.8 V
    assert read_bench_response(read_log(tmp_path, [0.85] + [0] * 7, 1.62)) == "10000000"
    assert read_bench_response(read_log(tmp_path, [0.85] + [0] * 7, 1.8)) == "00000000"


def test_read_bench_response_short_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("supply = 1.8\nfinal0 = 1.8\n")
    with pytest.raises(StatisticsError, match="8 bits"):
        read_bench_response(path)


def test_settled_check_lists_the_differing_bits(tmp_path):
    run = write_run(tmp_path / "short" / "tt_sample_1", [(0, "point", "10100001", LADDER)])
    same = read_log(tmp_path, [1.8, 0, 1.8, 0, 0, 0, 0, 1.8])
    assert settled_check([(run, same)])[0][3] == []
    other = tmp_path / "other"
    other.mkdir()
    differ = read_log(other, [1.8, 1.8, 1.8, 0, 0, 0, 0, 0])
    assert settled_check([(run, differ)])[0][3] == [1, 7]
