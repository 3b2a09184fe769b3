# Layout build command errors

import os
import subprocess
import sys
from types import SimpleNamespace

import pytest

from conftest import ROOT
from daedal.blocks.puf import build as layout_build
from daedal.devices import DeviceError

DEVICES = {
    "M1": "nfet_01v8 W=0.42 L=1.0",
    "M2": "nfet_01v8_lvt W=0.42 L=2.0",
    "M3": "pfet_01v8_lvt W=0.84 L=0.5",
    "M4": "pfet_01v8_lvt W=0.84 L=0.5",
    "M5": "pfet_01v8_lvt W=0.84 L=0.5",
    "M6": "nfet_01v8 W=0.42 L=0.15",
}


def write_netlist(folder, devices):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [".subckt puf_cell VDD VSS VLOOP ROW BL"]
    lines += [f"X{name} a b c d sky130_fd_pr__{size} nf=1" for name, size in devices.items()]
    lines.append(".ends")
    (folder / "puf_cell.spice").write_text("\n".join(lines) + "\n")
    return folder


def empty_kit(tmp_path):
    # Point PDK_ROOT at an empty kit folder, so the test needs no installed PDK and Magic cannot draw
    root = tmp_path / "pdk"
    (root / "sky130A").mkdir(parents=True)
    return root


def run_build(tmp_path, kit, netlists):
    env = {**os.environ, "PDK_ROOT": str(empty_kit(tmp_path))}
    command = [sys.executable, "-m", "daedal.blocks.puf.build", "--kit", kit, "--netlists", str(netlists),
               "--out", str(tmp_path / "gds"), "--cache", str(tmp_path / "devices"), "puf_cell"]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def undersized(folder):
    return write_netlist(folder, {**DEVICES, "M1": "nfet_01v8 W=0.30 L=1.0"})


def without_m6(folder):
    return write_netlist(folder, {name: size for name, size in DEVICES.items() if name != "M6"})


CASES = {
    "unknown kit": ("nokit", lambda folder: write_netlist(folder, DEVICES), "unknown kit 'nokit'"),
    "missing netlist folder": ("sky130", lambda folder: folder / "none", "puf_cell.spice does not exist"),
    "size under the kit minimum": ("sky130", undersized, "finger width 0.3 um is under the kit's minimum"),
    "device missing from the schematic": ("sky130", without_m6, "puf_cell schematic has no M6"),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_error_is_one_line(tmp_path, case):
    kit, netlists, message = CASES[case]
    print(f"build puf_cell with a {case}")
    result = run_build(tmp_path, kit, netlists(tmp_path / "netlist"))
    lines = result.stderr.splitlines()
    assert result.returncode != 0
    assert len(lines) == 1, result.stderr
    assert "Traceback" not in result.stderr
    assert message in lines[0]

    # fails before any device is drawn or any layout written
    assert not (tmp_path / "devices").exists()
    assert not (tmp_path / "gds").exists()


def call_main(tmp_path, monkeypatch, error):
    def fail(*args):
        raise error

    monkeypatch.setenv("PDK_ROOT", str(empty_kit(tmp_path)))
    monkeypatch.setitem(layout_build.BUILDERS, "puf_cell", SimpleNamespace(build=fail))
    netlists = write_netlist(tmp_path / "netlist", DEVICES)
    return layout_build.main(["--kit", "sky130", "--netlists", str(netlists), "--out", str(tmp_path / "gds"),
                              "--cache", str(tmp_path / "devices"), "puf_cell"])


def test_multi_line_message_is_folded(tmp_path, monkeypatch, capsys):
    print("a Magic failure with its log")
    code = call_main(tmp_path, monkeypatch, DeviceError("magic did not draw dev (exit 1):\nline one\n\nline two\n"))
    err = capsys.readouterr().err
    assert code == 1
    assert err == "magic did not draw dev (exit 1): line one line two\n"


def test_crash_keeps_its_traceback(tmp_path, monkeypatch):
    print("a builder that crashes with a plain RuntimeError")
    with pytest.raises(RuntimeError, match="builder fault"):
        call_main(tmp_path, monkeypatch, RuntimeError("builder fault"))
