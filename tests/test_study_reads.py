"""Statistics bench reads"""

import csv
import io
import os
import re
import shutil
from contextlib import redirect_stderr, redirect_stdout
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import CASES
from daedal.studies import metrics
from daedal.studies.reads import (BITS, COLUMNS, SEED_LIMIT, ChipResult, NoisePoint, Read, ReadError, bench_reads,
                                  chip_seed, deck, figures, header_value, header_with_seed, latch_node, main,
                                  noise_at, parse_log, read_noise, run_chip, spice_init)

READS = CASES / "reads"
TOY_TILE = READS / "toy_tile.spice"
NOISE = READS / "noise.csv"

HEADER = """* tt temp=27.0 sample 1
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=1 klu
.temp 27.0
.param vdd=1.8
.param vnom=1.8
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Chip seeds

def test_chip_seeds_are_distinct_within_and_across_runs():
    seeds = [chip_seed(run, chip) for run in range(1, 17) for chip in range(100)]
    print(f"{len(seeds)} chip seeds from runs 1 to 16")
    assert len(set(seeds)) == len(seeds)
    assert chip_seed(1, 0) == 100
    assert chip_seed(16, 99) == 1699


def test_chip_seed_wraps_below_the_ngspice_limit():
    # 100 x 21474836 + 47 is exactly 2**31 - 1, which wraps to 0 and is then kept as the limit
    assert chip_seed(21474836, 46) == SEED_LIMIT - 1
    assert chip_seed(21474836, 47) == SEED_LIMIT
    assert chip_seed(21474837, 0) == 53
    assert 1 <= chip_seed(10**12, 7) <= SEED_LIMIT


@pytest.mark.parametrize("run, chip", [(-1, 0), (1, 100), (1, -1)])
def test_chip_seed_out_of_range_fails(run, chip):
    with pytest.raises(ReadError):
        chip_seed(run, chip)


def test_chip_seed_at_the_last_chip():
    assert chip_seed(3, 99) == 399


# Header

def test_header_seed_is_replaced_and_other_options_kept():
    text = header_with_seed(HEADER, 4321)
    assert ".option seed=4321 klu" in text.splitlines()
    assert "seed=1 " not in text
    assert text.replace("seed=4321", "seed=1") == HEADER


def test_header_seed_in_a_comment_is_not_counted():
    text = "* .option seed=3\n.options SEED = 7 klu method=gear\n"
    assert header_with_seed(text, 12) == "* .option seed=3\n.options SEED = 12 klu method=gear\n"


@pytest.mark.parametrize("text", [".temp 27\n.option klu\n", ".option seed=1 klu\n.option seed=2\n"],
                         ids=["no seed", "two seeds"])
def test_header_without_exactly_one_seed_fails(text):
    with pytest.raises(ReadError, match="seed"):
        header_with_seed(text, 5)


def test_header_seed_parameter_after_a_bare_option_fails():
    with pytest.raises(ReadError, match="seed"):
        header_with_seed(".option\n.param seed=5\n.temp 27\n", 9)


def test_header_value():
    assert header_value(HEADER, "vnom") == 1.8
    assert header_value(".param vdd=1.62\n.param vnom = 1.8e0\n", "vnom") == 1.8


def test_header_value_missing_fails():
    with pytest.raises(ReadError, match="vnom"):
        header_value(".param vdd=1.8\n.param vnominal=1.8\n", "vnom")


# Configuration

def test_spice_init(tmp_path):
    path = write(tmp_path / "puf.toml", '[spice]\noptions = "klu"\ninit = ["set ngbehavior=hsa"]\n')
    assert spice_init(path) == ["set ngbehavior=hsa"]


def test_spice_init_missing_file_fails(tmp_path):
    with pytest.raises(ReadError, match="missing"):
        spice_init(tmp_path / "none.toml")


@pytest.mark.parametrize("text", ['[spice\ninit = ["set ngbehavior=hsa"]\n',
                                  '[spice]\ninit = "set ngbehavior=hsa"\n',
                                  '[spice]\ninit = [1]\n'],
                         ids=["garbled", "string", "number"])
def test_spice_init_bad_configuration_fails(tmp_path, text):
    with pytest.raises(ReadError):
        spice_init(write(tmp_path / "puf.toml", text))


def test_spice_init_spice_key_not_a_table_fails(tmp_path):
    with pytest.raises(ReadError):
        spice_init(write(tmp_path / "puf.toml", 'spice = "set ngbehavior=hsa"\n'))


# Noise table

def noise_table(tmp_path, rows, columns="vdd,temp,bitline_na,latch_na"):
    return write(tmp_path / "noise.csv", "# noise sources\n" + columns + "\n" + "".join(f"{row}\n" for row in rows))


def test_noise_table():
    points = read_noise(NOISE)
    assert points == [NoisePoint(1.8, 27.0, 73.05, 16.57), NoisePoint(1.98, 125.0, 66.06, 14.02)]
    assert noise_at(points, 1.98, 125) == points[1]
    assert noise_at(points, 1.8, 27.0) == points[0]


def test_noise_table_missing_fails(tmp_path):
    with pytest.raises(ReadError, match="missing"):
        read_noise(tmp_path / "noise.csv")


def test_noise_table_missing_column_fails(tmp_path):
    with pytest.raises(ReadError, match="latch_na"):
        read_noise(noise_table(tmp_path, ["1.8,27,73.05"], "vdd,temp,bitline_na"))


@pytest.mark.parametrize("row", ["1.8,27,7x3.05,16.57", "1.8,27,73.05", "1.8,27,nan,16.57",
                                 "1.8,27,73.05,-0.01", "1.8,27,-1,16.57"],
                         ids=["garbled", "short", "nan", "negative latch", "negative bitline"])
def test_noise_table_bad_row_fails(tmp_path, row):
    with pytest.raises(ReadError, match="row 3"):
        read_noise(noise_table(tmp_path, ["1.62,27,67.02,13.54", row]))


def test_noise_table_row_with_an_extra_field_fails(tmp_path):
    with pytest.raises(ReadError, match="row 2"):
        read_noise(noise_table(tmp_path, ["1.8,27,73.05,16.57,99"]))


def test_noise_table_zero_rms_is_kept(tmp_path):
    assert read_noise(noise_table(tmp_path, ["1.8,27,0,0"])) == [NoisePoint(1.8, 27.0, 0.0, 0.0)]


def test_noise_at_a_point_not_in_the_table_fails():
    with pytest.raises(ReadError, match="0 rows"):
        noise_at(read_noise(NOISE), 1.62, 27)


def test_noise_at_a_point_given_twice_fails(tmp_path):
    points = read_noise(noise_table(tmp_path, ["1.8,27,73.05,16.57", "1.8,27.0,70,15"]))
    with pytest.raises(ReadError, match="2 rows"):
        noise_at(points, 1.8, 27)


# Log

TWO_READS = [Read("point", 1.8, 27.0), Read("nominal", 1.62, 27.0)]


def log_lines(outputs, bitlines):
    """ngspice echo lines of each read: outputs[i] holds 8 levels and bitlines[i] 9"""
    lines = []
    for index, (levels, lines_of_read) in enumerate(zip(outputs, bitlines)):
        lines += [f"line{column}               =  {level:.6e}" for column, level in enumerate(lines_of_read)]
        lines += [f"bitline {index} {column} {level:g}" for column, level in enumerate(lines_of_read)]
        lines += [f"output {index} {bit} {level:g}" for bit, level in enumerate(levels)]
    return lines


def good_log(extra=(), drop=(), done=True):
    outputs = [[1.8, 0, 1.8, 0, 0, 0, 1.8, 1.8], [0.85, 0, 1.62, 0, 1.62, 0, 0, 1.62]]
    bitlines = [[0.9 + 0.001 * column for column in range(COLUMNS)], [0.8 - 0.002 * column for column in range(COLUMNS)]]
    lines = ["Circuit: puf tile decision reads of one chip", "Doing analysis at TEMP = 27.000000"]
    lines += [line for line in log_lines(outputs, bitlines) if not any(line.startswith(prefix) for prefix in drop)]
    lines += list(extra)
    if done:
        lines += ["reads done", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def test_log_of_two_reads():
    result = parse_log(good_log(), TWO_READS, [1.8, 1.62])
    print(f"bits {result.bits}")
    assert result.bits == {"point": [1, 0, 1, 0, 0, 0, 1, 1], "nominal": [1, 0, 1, 0, 1, 0, 0, 1]}
    assert result.unsettled == {"point": 0, "nominal": 1}
    assert result.bitlines["point"] == pytest.approx([0.9 + 0.001 * column for column in range(COLUMNS)])
    assert result.bitlines["nominal"][8] == pytest.approx(0.784)


def test_log_just_past_the_unsettled_limit():
    # the band is 0.1 x 1.8 = 0.18 V from either rail
    levels = [0.181, 0.179, 1.619, 1.621, 0.0, 1.8, -0.01, 1.81]
    result = parse_log("\n".join(log_lines([levels], [[0.9] * COLUMNS]) + ["reads done"]), TWO_READS[:1], [1.8])
    assert result.bits["point"] == [0, 0, 1, 1, 0, 1, 0, 1]
    assert result.unsettled["point"] == 2


def test_log_unsettled_limit_follows_the_read_supply():
    # 0.17 V is settled at 1.8 V (band 0.18 V) but not at 1.62 V (band 0.162 V)
    levels = [0.17] + [0.0] * 7
    text = "\n".join(log_lines([levels, levels], [[0.9] * COLUMNS] * 2) + ["reads done"])
    result = parse_log(text, TWO_READS, [1.8, 1.62])
    assert result.unsettled == {"point": 0, "nominal": 1}


@pytest.mark.parametrize("text, message", [
    (good_log(done=False), "does not end"),
    (good_log(extra=["Error: no such vector as v(xtile.bl8)."]), "error"),
    (good_log(extra=["doAnalyses: TRAN:  Timestep too small"]), "error"),
    (good_log(extra=["tran simulation interrupted"]), "error"),
    (good_log(drop=["output 0 5 "]), r"read 0 \(point\).*\[5\]"),
    (good_log(drop=["bitline 1 8 "]), r"read 1 \(nominal\).*bl8"),
    (good_log(drop=["bitline 1 8 "], extra=["bitline 1 8 "]), "bl8"),
    (good_log(extra=["output 0 2 1.8"]), "twice"),
    (good_log(drop=["output 1 3 "], extra=["output 1 3 1.8.1"]), "not a number"),
    (good_log(drop=["bitline 0 3 "], extra=["bitline 0 3 inf"]), "bitline 3"),
    (good_log(extra=["output 2 0 1.8"]), "does not hold"),
], ids=["no end", "error line", "analysis", "interrupted", "missing bit", "missing bitline", "empty value",
        "printed twice", "garbled number", "infinite", "extra read"])
def test_bad_log_fails(text, message):
    with pytest.raises(ReadError, match=message):
        parse_log(text, TWO_READS, [1.8, 1.62])


def test_log_bitline_of_an_extra_read_fails():
    with pytest.raises(ReadError, match="does not hold"):
        parse_log(good_log(extra=["bitline 2 0 0.9"]), TWO_READS, [1.8, 1.62])


@pytest.mark.parametrize("line", ["output 0 8 1.8", "bitline 1 9 0.9"])
def test_log_position_past_the_tile_fails(line):
    with pytest.raises(ReadError):
        parse_log(good_log(extra=[line]), TWO_READS, [1.8, 1.62])


# Figures

def ladder(gap, column):
    """Bitlines that step by 1 mV, alternately up and down, except for one step of gap volts"""
    levels = [0.9]
    for position in range(COLUMNS - 1):
        step = gap if position == column else 1e-3
        levels.append(levels[-1] + (step if position % 2 == 0 else -step))
    return levels


def chip(responses, bitlines, unsettled=None):
    result = ChipResult(seed=0)
    for label, response in responses.items():
        result.bits[label] = [int(bit) for bit in response]
        result.bitlines[label] = bitlines
        result.unsettled[label] = (unsettled or {}).get(label, 0)
    return result


def test_mc_figures():
    chips = [chip({"point": "10110000", "nominal": "10110001"}, ladder(3e-6, 2), {"point": 1}),
             chip({"point": "10011001", "nominal": "10011001"}, ladder(7e-6, 5), {"nominal": 2})]
    found = figures("mc", chips)
    print(found)
    # one flip in 16 bits: reliability 100 - 6.25 = 93.75 %
    assert found["reliability_pct"] == 93.75
    # the points differ in bits 2, 4 and 7: uniqueness 3 / 8 = 37.5 %
    assert found["uniqueness_pct"] == 37.5
    # Hamming weights 3 and 4: uniformity 7 / 16 = 43.75 %
    assert found["uniformity_pct"] == 43.75
    # least step 3 uV on chip 0, column 2
    assert found["min_dv_uv"] == pytest.approx(3.0, abs=1e-6)
    assert found["unsettled_bits"] == 3


def test_least_difference_in_either_order():
    first = chip({"point": "10110000", "nominal": "10110000"}, ladder(3e-6, 2))
    second = chip({"point": "01001111", "nominal": "01001111"}, ladder(7e-6, 5))
    forward, backward = figures("mc", [first, second]), figures("mc", [second, first])
    assert forward["min_dv_uv"] == pytest.approx(3.0, abs=1e-6)
    assert backward["min_dv_uv"] == pytest.approx(3.0, abs=1e-6)
    assert forward == backward


def test_least_difference_at_the_edge_columns():
    # the first and the last neighbour pair, on the second chip each time
    for column in (0, COLUMNS - 2):
        chips = [chip({"point": "10110000"}, ladder(5e-4, 3)), chip({"point": "10110000"}, ladder(2e-6, column))]
        assert figures("bits", chips)["min_dv_uv"] == pytest.approx(2.0, abs=1e-6)


def test_bits_figures():
    responses = ["11110000", "11000000", "10100001", "10000001"]
    found = figures("bits", [chip({"point": response}, ladder(1e-4, 0)) for response in responses])
    # ones per bit over 4 chips: 4, 2, 2, 1, 0, 0, 0, 2
    expected = [100, 50, 50, 25, 0, 0, 0, 50]
    assert [found[f"uniformity_bit{bit}_pct"] for bit in range(BITS)] == expected
    assert found["min_dv_uv"] == pytest.approx(100.0)
    assert found["unsettled_bits"] == 0


def test_chal_figures():
    chips = [chip({"a": "10110000", "b": "10110011"}, ladder(4e-6, 1)),
             chip({"a": "00000000", "b": "11110000"}, ladder(9e-6, 6))]
    found = figures("chal", chips)
    # distances 2 and 4 in 16 bits: 37.5 %
    assert found["challenge_distance_pct"] == 37.5
    assert found["min_dv_uv"] == pytest.approx(4.0, abs=1e-6)


def test_repeat_figures():
    chips = [chip({"first": "10110000", "second": "10110000"}, ladder(6e-6, 7)),
             chip({"first": "11111111", "second": "01111110"}, ladder(8e-6, 0), {"second": 1})]
    found = figures("repeat", chips)
    # two flips in 16 bits: 12.5 % of the bits differ
    assert found["repeat_differ_pct"] == 12.5
    assert found["min_dv_uv"] == pytest.approx(6.0, abs=1e-6)
    assert found["unsettled_bits"] == 1


def test_figures_without_chips_fail():
    with pytest.raises(ReadError):
        figures("mc", [])


def test_mc_figures_of_one_chip_fail():
    with pytest.raises(ReadError, match="2 chips"):
        figures("mc", [chip({"point": "10110000", "nominal": "10110000"}, ladder(3e-6, 2))])


def test_unknown_bench_fails():
    with pytest.raises(ReadError, match="sweep"):
        bench_reads("sweep", 1.8, 27.0, 1.8)


# Latch nodes

def test_latch_node_of_the_flat_netlist():
    text = "X3 xsa3_a xsa3_p xsa3_s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5\n"
    assert latch_node(text, 3, "p") == "xtile.xsa3_p"
    with pytest.raises(ReadError, match="amplifier 3"):
        latch_node(text, 3, "q")


def test_latch_node_of_the_schematic_netlist():
    text = "xsa3 bl3 bl4 r3 r3b saen vdd vss puf_sa\nX1 xsa10_p xsa10_q VSS VSS sky130_fd_pr__nfet_01v8\n"
    assert latch_node(text, 3, "p") == "xtile.xsa3.p"
    assert latch_node(text, 10, "p") == "xtile.xsa10_p"
    with pytest.raises(ReadError, match="amplifier 1"):
        latch_node(text, 1, "p")


# Deck

NETLIST_TEXT = "".join(f"X{column} bl{column} g VDD VDD sky130_fd_pr__pfet_01v8\n" for column in range(COLUMNS)) + "".join(
    f"R{amplifier} xsa{amplifier}_p xsa{amplifier}_q 1k\n" for amplifier in range(10))


def read_blocks(text):
    """Control lines of each read, keyed by its label"""
    blocks = re.split(r"^\* read \d+: ", text, flags=re.MULTILINE)[1:]
    return {block.split("\n", 1)[0]: block for block in blocks}


def alter_values(block, pattern):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(rf"^alter {pattern} = (\S+)$", block, re.MULTILINE)}


def test_deck_holds_one_transient_for_each_read():
    for bench in ("mc", "bits", "chal", "repeat"):
        reads = bench_reads(bench, 1.98, 125.0, 1.8)
        text = deck(HEADER, "/cells.spice", 4321, reads, read_noise(NOISE), netlist_text=NETLIST_TEXT)
        transients = re.findall(r"^tran ", text, re.MULTILINE)
        print(f"{bench}: {len(reads)} reads, {len(transients)} transients")
        assert len(transients) == len(reads)
        assert text.count("\n.option seed=4321 klu\n") == 1
        assert ".include /cells.spice" in text
        assert text.splitlines()[-2:] == [".endc", ".end"]


def test_deck_nominal_read():
    reads = bench_reads("mc", 1.98, 125.0, 1.8)
    blocks = read_blocks(deck(HEADER, "/cells.spice", 7, reads, read_noise(NOISE), netlist_text=NETLIST_TEXT))
    assert list(blocks) == ["point", "nominal"]
    assert "\noption temp = 125\n" in blocks["point"]
    assert "\nalter vdd dc = 1.98\n" in blocks["point"]
    assert "\noption temp = 27\n" in blocks["nominal"]
    assert "\nalter vdd dc = 1.8\n" in blocks["nominal"]
    assert "reset" not in blocks["nominal"]


def test_deck_noise_gains_follow_the_read_point():
    reads = bench_reads("mc", 1.98, 125.0, 1.8)
    blocks = read_blocks(deck(HEADER, "/cells.spice", 7, reads, read_noise(NOISE), netlist_text=NETLIST_TEXT))
    for label, bitline_na, latch_na in (("point", 66.06, 14.02), ("nominal", 73.05, 16.57)):
        gains = alter_values(blocks[label], r"@gn(\w+)\[gain\]")
        print(f"{label}: {len(gains)} noise gains")
        assert sorted(gains) == sorted([f"bl{column}" for column in range(COLUMNS)]
                                       + [f"{name}{amplifier}" for amplifier in range(10) for name in "pq"])
        for name, gain in gains.items():
            expected = bitline_na if name.startswith("bl") else latch_na
            assert gain == pytest.approx(expected * 1e-9, rel=1e-6), name


def test_deck_noise_sources_reach_every_bitline_and_latch_input():
    netlist_text = "X3 xsa0_p xsa0_q VSS VSS sky130_fd_pr__nfet_01v8\n" + "".join(
        f"xsa{amplifier} bl0 bl1 eq saen r0 r0b VDD VSS puf_sa\n" for amplifier in range(1, 10)) + "".join(
        f"R{column} bl{column} VSS 10k\n" for column in range(COLUMNS))
    text = deck(HEADER, "/cells.spice", 7, bench_reads("bits", 1.8, 27.0, 1.8), read_noise(NOISE),
                netlist_text=netlist_text)
    nodes = re.findall(r"^gn\w+ 0 (\S+) n\w+ 0 0$", text, re.MULTILINE)
    assert len(nodes) == COLUMNS + 20
    assert {f"xtile.bl{column}" for column in range(COLUMNS)} <= set(nodes)
    assert {"xtile.xsa0_p", "xtile.xsa0_q", "xtile.xsa9.p"} <= set(nodes)
    assert len(re.findall(r"trrandom\(2 ", text)) == COLUMNS + 20


def test_deck_without_noise_has_no_sources():
    text = deck(HEADER, "/cells.spice", 7, bench_reads("repeat", 1.8, 27.0, 1.8), netlist_text=NETLIST_TEXT)
    assert "trrandom" not in text
    assert "@gn" not in text


def test_deck_challenge_rows():
    reads = bench_reads("chal", 1.8, 27.0, 1.8)
    text = deck(HEADER, "/cells.spice", 7, reads, netlist_text=NETLIST_TEXT)
    blocks = read_blocks(text)
    for label, active in (("a", range(0, 8)), ("b", range(4, 12))):
        # second word of each row pulse is its high level
        rows = {match.group(1): float(match.group(2)) for match in
                re.finditer(r"^alter @vc(\d+)\[pulse\] = \[ 0 (\S+) ", blocks[label], re.MULTILINE)}
        assert rows == {str(row): 1.8 if row in active else 0.0 for row in range(16)}, label
    # the sources start with challenge A
    assert re.findall(r"^vc(\d+) c\d+ 0 pulse\(0 1\.8 ", text, re.MULTILINE) == [str(row) for row in range(8)]


def test_deck_controls_follow_each_read_supply():
    blocks = read_blocks(deck(HEADER, "/cells.spice", 7, bench_reads("mc", 1.62, -40.0, 1.8),
                              netlist_text=NETLIST_TEXT))
    for label, supply in (("point", "1.62"), ("nominal", "1.8")):
        assert f"alter @veq[pulse] = [ {supply} 0 5.5e-10 " in blocks[label]
        assert f"alter @vsa[pulse] = [ {supply} 0 4.05e-09 " in blocks[label]
        assert f"alter @vc0[pulse] = [ 0 {supply} 5e-11 " in blocks[label]
        assert "alter @vc15[pulse] = [ 0 0 5e-11 " in blocks[label]


def test_deck_noise_point_missing_fails():
    with pytest.raises(ReadError, match="1.62"):
        deck(HEADER, "/cells.spice", 7, bench_reads("bits", 1.62, 27.0, 1.8), read_noise(NOISE), netlist_text=NETLIST_TEXT)


def test_deck_without_reads_fails():
    with pytest.raises(ReadError, match="at least one read"):
        deck(HEADER, "/cells.spice", 7, [], netlist_text=NETLIST_TEXT)


# Command

def test_main_without_run_folder_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    config = write(tmp_path / "puf.toml", '[spice]\ninit = ["set ngbehavior=hsa"]\n')
    assert main(["mc", "--chips", "2", "--config", str(config)]) == 1
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    print(lines)
    assert len(lines) == 1
    assert lines[0].startswith("reads:") and "SIGNOFF_DIR" in lines[0]
    assert captured.out == ""


@pytest.mark.parametrize("chips", [0, 100])
def test_main_chip_count_past_the_limits_fails(capsys, tmp_path, chips):
    assert main(["bits", "--chips", str(chips), "--config", str(tmp_path / "puf.toml")]) == 1
    assert capsys.readouterr().err.startswith("reads: --chips")


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(ReadError, match="not on the PATH"):
        run_chip(tmp_path, "chip0", "* empty\n.end\n", TWO_READS, [], ngspice=str(tmp_path / "ngspice"))


def test_ngspice_time_out_fails(tmp_path):
    # a 10 ms sine sampled every 1 ps runs far longer than the 60 ms allowed
    text = "time-out deck\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 10m\n.endc\n.end\n"
    with pytest.raises(ReadError, match="longer than"):
        run_chip(tmp_path, "chip0", text, TWO_READS, [], minutes=1e-3)


# Runs of the toy tile

def kit_models():
    root = os.environ.get("PDK_ROOT", "")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not root or not (combined / "continuous" / "models_fet.spice").is_file():
        pytest.fail(f"the SKY130 models are missing under PDK_ROOT={root!r}")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    return combined


def kit_header(vdd, temp):
    combined = kit_models()
    names = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines = [f"* tt temp={temp} sample 1", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in names]
    lines += [".option seed=1 klu", f".temp {temp}", f".param vdd={vdd}", ".param vnom=1.8"]
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    folder: Path
    code: int
    out: str
    err: str

    def figures(self):
        return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", self.out, re.MULTILINE)}

    def rows(self):
        with open(self.folder / "responses.csv", newline="") as stream:
            return list(csv.DictReader(stream))

    def levels(self, chip_number, label):
        row = next(row for row in self.rows() if row["chip"] == str(chip_number) and row["read"] == label)
        return [float(row[f"bl{column}_v"]) for column in range(COLUMNS)]


def run_reads(folder, bench, chips, seed=1, vdd=1.8, temp=27.0, netlist=TOY_TILE, noise=NOISE):
    folder.mkdir(parents=True)
    header = write(folder / "header.spice", kit_header(vdd, temp))
    config = write(folder / "puf.toml", '[spice]\ninit = ["set ngbehavior=hsa"]\n')
    argv = [bench, "--chips", str(chips), "--config", str(config)] + (["--noise", str(noise)] if noise else [])
    out, err = io.StringIO(), io.StringIO()
    print(f"{folder.name}: {' '.join(argv[:3])}, seed {seed}, {vdd} V, {temp} C, noise {'on' if noise else 'off'}")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(folder))
        patch.setenv("SIGNOFF_HEADER", str(header))
        patch.setenv("SIGNOFF_NETLIST", str(netlist))
        patch.setenv("SIGNOFF_SEED", str(seed))
        patch.setenv("SIGNOFF_VDD", str(vdd))
        patch.setenv("SIGNOFF_TEMP", str(temp))
        patch.setenv("OMP_NUM_THREADS", "1")
        with redirect_stdout(out), redirect_stderr(err):
            code = main(argv)
    return Run(folder, code, out.getvalue(), err.getvalue())


def log_outputs(path):
    found = {}
    for index, bit, value in re.findall(r"^output (\d+) (\d+) (\S+)$", path.read_text(), re.MULTILINE):
        found.setdefault(int(index), []).append(float(value))
    return found


@pytest.fixture(scope="module")
def mc_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("mc")
    return [run_reads(root / name, "mc", 3, vdd=1.98, temp=125.0) for name in ("first", "second")]


def test_mc_run_figures(mc_runs):
    run = mc_runs[0]
    print(run.out)
    assert run.code == 0, run.err
    rows = run.rows()
    assert [(row["chip"], row["seed"], row["read"]) for row in rows] == [
        (str(number), str(100 + number), label) for number in range(3) for label in ("point", "nominal")]

    # recompute the figures from the responses
    point = [row["response"] for row in rows if row["read"] == "point"]
    nominal = [row["response"] for row in rows if row["read"] == "nominal"]
    least = min(min(abs(levels[column + 1] - levels[column]) for column in range(COLUMNS - 1))
                for levels in (run.levels(number, "point") for number in range(3)))
    found = run.figures()
    assert list(found) == ["reliability_pct", "uniqueness_pct", "uniformity_pct", "min_dv_uv", "unsettled_bits"]
    assert found["reliability_pct"] == pytest.approx(metrics.reliability_pct(point, nominal), rel=1e-5)
    assert found["uniqueness_pct"] == pytest.approx(metrics.uniqueness_pct(point), rel=1e-5)
    assert found["uniformity_pct"] == pytest.approx(metrics.uniformity_pct(point), rel=1e-5)
    assert found["min_dv_uv"] == pytest.approx(1e6 * least, rel=1e-4)
    assert found["uniqueness_pct"] > 0
    assert found["unsettled_bits"] == 0
    assert (run.folder / ".spiceinit").read_text() == "set ngbehavior=hsa\n"


def test_mc_run_reads_the_point_then_the_nominal(mc_runs):
    run = mc_runs[0]
    assert run.code == 0, run.err
    deck_text = (run.folder / "chip1.sp").read_text()
    assert "\n.option seed=101 klu\n" in deck_text
    log = (run.folder / "chip1.log").read_text()
    temps = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    print(f"chip 1 temperatures {temps}")
    assert [float(temp) for temp in temps] == [125.0, 27.0]

    # every output sits on the rail of its own read
    outputs = log_outputs(run.folder / "chip1.log")
    assert set(outputs[0]) <= {0.0, 1.98} and 1.98 in outputs[0]
    assert set(outputs[1]) <= {0.0, 1.8} and 1.8 in outputs[1]


def test_same_seed_gives_the_same_reads(mc_runs):
    first, second = mc_runs
    assert first.code == 0 and second.code == 0, first.err + second.err
    assert (first.folder / "responses.csv").read_text() == (second.folder / "responses.csv").read_text()
    assert first.out.splitlines()[-5:] == second.out.splitlines()[-5:]


@pytest.fixture(scope="module")
def repeat_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("repeat")
    return {"noise": run_reads(root / "noise", "repeat", 1),
            "quiet": run_reads(root / "quiet", "repeat", 1, noise=None),
            "seed2": run_reads(root / "seed2", "bits", 1, seed=2, noise=None)}


def test_repeat_redraws_the_noise_and_keeps_the_mismatch(repeat_runs):
    run = repeat_runs["noise"]
    assert run.code == 0, run.err
    first, second = run.levels(0, "first"), run.levels(0, "second")
    shifts = [abs(a - b) for a, b in zip(first, second)]
    print(f"noise shifts {[f'{1e3 * shift:.3f}' for shift in shifts]} mV")
    # 73 nA into 20 kOhm is about 1.5 mV rms, far below the mismatch between chips
    assert max(shifts) > 1e-4
    assert max(shifts) < 1e-2
    assert "repeat_differ_pct" in run.figures()


def test_repeat_without_noise_reads_the_same_levels(repeat_runs):
    run = repeat_runs["quiet"]
    assert run.code == 0, run.err
    assert run.levels(0, "first") == run.levels(0, "second")
    assert run.figures()["repeat_differ_pct"] == 0


def test_other_seed_gives_other_levels(repeat_runs):
    quiet, other = repeat_runs["quiet"], repeat_runs["seed2"]
    assert other.code == 0, other.err
    assert other.rows()[0]["seed"] == "200"
    shifts = [abs(a - b) for a, b in zip(quiet.levels(0, "first"), other.levels(0, "point"))]
    print(f"mismatch shifts {[f'{1e3 * shift:.3f}' for shift in shifts]} mV")
    assert min(shifts) > 0
    assert max(shifts) > 1e-3


def test_garbled_netlist_fails(tmp_path):
    text = TOY_TILE.read_text()
    end = text.rindex(".ends")
    netlist = write(tmp_path / "garbled.spice", text[:end] + "xm9 bl0 bias sky130_fd_pr__pfet_01v8 w=\n" + text[end:])
    run = run_reads(tmp_path / "run", "bits", 1, netlist=netlist)
    print(run.err)
    assert run.code == 1
    assert run.err.startswith("reads: chip0: ngspice exited with 1")
    assert run.out == ""


def test_tile_without_a_bitline_fails(tmp_path):
    netlist = write(tmp_path / "renamed.spice", re.sub(r"\bbl8\b", "bx8", TOY_TILE.read_text()))
    run = run_reads(tmp_path / "run", "bits", 1, netlist=netlist)
    print(run.out, run.err)
    assert run.code == 1
    assert "bl8" in run.err
