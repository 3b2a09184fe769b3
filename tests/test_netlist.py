# Device sizes from netlists

import pytest

from conftest import CASES, puf_netlist
from daedal.netlist import NetlistError, read_devices

DEVICE = "XM1 A B C D sky130_fd_pr__nfet_01v8 {} sa=0 sb=0 sd=0"


def netlist(folder, line):
    path = folder / "cell.spice"
    path.write_text(f".subckt cell A B C D\n{line}\n.ends\n")
    return path


def test_xschem_netlist():
    devices = read_devices(CASES / "mirror.spice", "mirror")
    assert devices == {
        "M1": ("nfet_01v8", pytest.approx(1.0), pytest.approx(0.5), 1),
        "M2": ("nfet_01v8_lvt", pytest.approx(4.2), pytest.approx(0.15), 2),
        "M3": ("pfet_01v8", pytest.approx(0.84), pytest.approx(0.35), 1),
    }


def test_other_subcircuit():
    assert list(read_devices(CASES / "mirror.spice", "other")) == ["M9"]


def test_puf_cell_netlist():
    devices = read_devices(puf_netlist(), "puf_cell")
    assert sorted(devices) == ["M1", "M2", "M3", "M4", "M5", "M6"]
    assert devices["M2"] == ("nfet_01v8_lvt", pytest.approx(0.42), pytest.approx(2.0), 1)


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        read_devices(tmp_path / "none.spice", "cell")


def test_missing_subcircuit():
    with pytest.raises(NetlistError, match="no subcircuit nocell"):
        read_devices(CASES / "mirror.spice", "nocell")


@pytest.mark.parametrize("parameters, message", [
    ("L=0.15 nf=1", "has no W"),
    ("W=0.42 nf=1", "has no L"),
    ("L=0.15 W=0.42 nf=1 mult=2 m=2", "m=2"),
    ("L=0.15 W=0.42 nf=1 m=2", "m=2"),
    ("L=0.15 W=abc nf=1", "number"),
    ("L=0.15 W=0.42x nf=1", "unit"),
    ("L=0.15 W=0.42 nf=two", "number"),
])
def test_bad_device(tmp_path, parameters, message):
    with pytest.raises(NetlistError, match=message):
        read_devices(netlist(tmp_path, DEVICE.format(parameters)), "cell")


def test_instance_multiplier_beside_mult(tmp_path):
    with pytest.raises(NetlistError, match="m=2"):
        read_devices(netlist(tmp_path, DEVICE.format("L=0.15 W=0.42 nf=1 mult=1 m=2")), "cell")


@pytest.mark.parametrize("value", ["0.4.2", "1e", "4-2"])
def test_garbled_number(tmp_path, value):
    with pytest.raises(NetlistError, match="number"):
        read_devices(netlist(tmp_path, DEVICE.format(f"L=0.15 W={value} nf=1")), "cell")
