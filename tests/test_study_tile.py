"""Tile read checks"""

import numpy as np
import pytest

from daedal.studies.tile import (WAVE_COLUMNS, TileStudyError, agree, decision_from_wave, energy_per_bit,
                              last_settle, net_capacitance, read_netlist, read_supply, read_timing, read_wave,
                              spice_number,
                              switched_nets)

SUPPLY = 1.8


def write_wave(path, time, columns):
    rows = np.column_stack([time] + columns)
    lines = [" ".join(WAVE_COLUMNS)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def tile_wave(tmp_path, falls, name="wave.txt"):
    """Challenge edge at 1 ns, SAEN low from 2 ns to 9 ns; bit b falls to 0 between the given times, or stays 1."""
    time = np.linspace(0, 10e-9, 1001)
    challenge = ramp(time, 1e-9, 1.05e-9, 0, SUPPLY)
    saen = np.where(time < 9e-9, ramp(time, 2e-9, 2.05e-9, SUPPLY, 0), ramp(time, 9e-9, 9.05e-9, 0, SUPPLY))
    bits = []
    for fall in falls:
        if fall is None:
            bits.append(np.full_like(time, SUPPLY))
        else:
            bits.append(ramp(time, fall[0], fall[1], SUPPLY, 0))
    supply_current = np.full_like(time, -1e-3)
    return write_wave(tmp_path / name, time, [challenge, saen] + bits + [supply_current])


def test_settle_of_a_falling_output():
    print("settle of a ramp from 1.8 V to 0 between 2 and 4 ns")
    time = np.linspace(0, 5e-9, 501)
    value = ramp(time, 2e-9, 4e-9, SUPPLY, 0)
    # within 0.18 V of 0 once the ramp has gone 90 % of its way
    assert last_settle(time, value, 0.0, 0.18, 1e-9, 5e-9) == pytest.approx(3.8e-9, rel=1e-6)


def test_settle_of_an_output_that_never_leaves_its_rail():
    time = np.linspace(0, 5e-9, 51)
    assert last_settle(time, np.full_like(time, SUPPLY), SUPPLY, 0.18, 1e-9, 5e-9) == 1e-9


def test_settle_just_outside_the_band_at_the_end_fails():
    print("an output 1 mV outside the band when the window closes")
    time = np.linspace(0, 5e-9, 51)
    value = np.full_like(time, 0.181)
    with pytest.raises(TileStudyError, match="not within"):
        last_settle(time, value, 0.0, 0.18, 1e-9, 5e-9)


def test_settle_just_inside_the_band_counts_as_settled():
    time = np.linspace(0, 5e-9, 51)
    value = np.full_like(time, 0.179)
    assert last_settle(time, value, 0.0, 0.18, 1e-9, 5e-9) == 1e-9


def test_decision_is_the_last_bit_in_either_order(tmp_path):
    print("the latest of eight outputs sets the decision time, whichever bit it is")
    early, late = (3e-9, 3.2e-9), (5e-9, 5.2e-9)
    first = [late] + [early] * 6 + [None]
    second = [None] + [early] * 6 + [late]
    # last bit inside the band at 5.18 ns, edge at 1.025 ns
    expected = 5.18e-9 - 1.025e-9
    assert decision_from_wave(tile_wave(tmp_path, first, "a.txt"), SUPPLY) == pytest.approx(expected, rel=1e-4)
    assert decision_from_wave(tile_wave(tmp_path, second, "b.txt"), SUPPLY) == pytest.approx(expected, rel=1e-4)


def test_decision_ignores_the_reset_after_saen_rises(tmp_path):
    path = tile_wave(tmp_path, [(3e-9, 3.2e-9)] * 8)
    lines = path.read_text().splitlines()
    # bring every output back to 1 after SAEN rises at 9 ns, as the latch reset does
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > 9.1e-9:
            for column in range(3, 11):
                row[column] = f"{SUPPLY:.10e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert decision_from_wave(path, SUPPLY) == pytest.approx(3.18e-9 - 1.025e-9, rel=1e-4)


def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(TileStudyError, match="missing"):
        read_wave(tmp_path / "none.txt")


def test_a_garbled_wave_fails(tmp_path):
    path = tile_wave(tmp_path, [None] * 8)
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(TileStudyError):
        read_wave(path)


def test_a_wave_with_other_columns_fails(tmp_path):
    path = tile_wave(tmp_path, [None] * 8)
    text = path.read_text().splitlines()
    text[0] = text[0].replace("v(r7)", "v(r8)")
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(TileStudyError, match="columns"):
        read_wave(path)


def test_a_short_row_fails(tmp_path):
    path = tile_wave(tmp_path, [None] * 8)
    text = path.read_text().splitlines()
    text[3] = " ".join(text[3].split()[:-1])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(TileStudyError):
        read_wave(path)


def test_energy_worked_by_hand():
    print("1 mA for 10 ns and 100 fF switched at 1.8 V, over 8 bits")
    # charge 10 pC + 0.18 pC, energy 1.8 V x 10.18 pC = 18.324 pJ, 2.2905 pJ a bit
    assert energy_per_bit(1.8, [(1e-3, 10e-9)], [100e-15]) == pytest.approx(2.2905e-12, rel=1e-9)


def test_energy_refuses_a_negative_part():
    with pytest.raises(TileStudyError):
        energy_per_bit(1.8, [(-1e-3, 10e-9)], [])
    with pytest.raises(TileStudyError):
        energy_per_bit(1.8, [], [-1e-15])


def test_agreement_just_inside_and_just_past_ten_percent():
    assert agree(10.99, 10.0)
    assert not agree(11.01, 10.0)
    assert agree(9.01, 10.0)
    assert not agree(8.99, 10.0)
    with pytest.raises(TileStudyError):
        agree(1.0, 0.0)


NETLIST = """* extracted
X1 out in VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 out in VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 out VSS 1.5f
Cw1 in out 0.5f
"""


def test_net_capacitance_worked_by_hand(tmp_path):
    print("an inverter's output: wiring 2 fF, two drains")
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices, caps = read_netlist(path)
    # nfet drain 1.34 x 0.29 + 0.037 x 2.58 = 0.4841 fF, pfet drain 0.74 x 0.58 + 0.099 x 4.58 = 0.8826 fF
    assert net_capacitance(devices, caps, "out") == pytest.approx(2e-15 + 0.4841e-15 + 0.8826e-15, rel=1e-3)
    # gates: 8.32 x 0.15 + 2 x 0.245 = 1.738 fF and 8.16 x 0.3 + 4 x 0.052 = 2.656 fF, wiring 0.5 fF
    assert net_capacitance(devices, caps, "in") == pytest.approx(0.5e-15 + 1.738e-15 + 2.656e-15, rel=1e-3)


def test_an_unknown_net_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices, caps = read_netlist(path)
    with pytest.raises(TileStudyError, match="not in the netlist"):
        net_capacitance(devices, caps, "nowhere")


def test_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("w=1 ", "w=one "))
    with pytest.raises(TileStudyError):
        read_netlist(path)
    with pytest.raises(TileStudyError, match="missing"):
        read_netlist(tmp_path / "none.spice")


def test_spice_numbers_with_scales():
    assert spice_number("2.97464k") == pytest.approx(2974.64)
    assert spice_number("1.5u") == pytest.approx(1.5e-6)
    assert spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        spice_number("1.5x")


def test_timing_from_the_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param teq = 2n tact = 4n tchal = 7n thold = 1n edge = 50p\n.param t0 = 0.5n\n")
    assert read_timing(deck) == pytest.approx({"t0": 0.5e-9, "teq": 2e-9, "tact": 4e-9, "tchal": 7e-9,
                                               "thold": 1e-9})
    deck.write_text(".param teq = 2n tact = 4n tchal = 7n\n.param t0 = 0.5n\n")
    with pytest.raises(TileStudyError, match="thold"):
        read_timing(deck)


def test_outputs_recharged_follow_the_ones():
    nets = dict(switched_nets(ones=8))
    assert nets["r0"] == 1.0 and nets["outb0"] == 0.0
    nets = dict(switched_nets(ones=0))
    assert nets["r0"] == 0.0 and nets["outb0"] == 1.0


def test_supply_from_the_title_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ff, 1.98 V, -40 C\n.param x = 1\n")
    assert read_supply(deck) == 1.98
    deck.write_text("* some other title\n")
    with pytest.raises(TileStudyError, match="title line"):
        read_supply(deck)
