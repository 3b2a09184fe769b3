# Magic device generation

import os
import subprocess

import pytest

from conftest import new_layout
from daedal import devices as devices_module
from daedal.devices import DeviceError, Mos, provider


@pytest.fixture
def no_magic(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("magic ran for a spec that should have been refused")

    monkeypatch.setattr(devices_module.subprocess, "run", refuse)


@pytest.fixture
def magic_calls(monkeypatch):
    calls = []
    real = subprocess.run

    def counted(command, *args, **kwargs):
        calls.append(command)
        return real(command, *args, **kwargs)

    monkeypatch.setattr(devices_module.subprocess, "run", counted)
    return calls


def fake_magic(monkeypatch, folder, body):
    folder.mkdir()
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("spec, message", [
    (Mos("nfet_01v8", 0.41, 0.15), "finger width"),
    (Mos("nfet_01v8", 0.42, 0.14), "length"),
    (Mos("pfet_01v8_lvt", 0.84, 0.34), "length"),
    (Mos("nodevice", 0.42, 0.15), "no device"),
    (Mos("nfet_01v8", 0.84, 0.15, 0), "finger count"),
    (Mos("nfet_01v8", 0.84, 0.15, 1.5), "finger count"),
    (Mos("nfet_01v8", 0.843, 0.15), "grid"),
    (Mos("nfet_01v8", 0.42, 0.152), "grid"),
    (Mos("nfet_01v8", 1.265, 0.15, 3), "grid"),
    (Mos("nfet_01v8", 0.42, 0.15, 1, "left"), "side"),
])
def test_bad_spec_refused_before_magic(kit, no_magic, tmp_path, spec, message):
    cache = tmp_path / "cache"
    with pytest.raises(DeviceError, match=message):
        provider(kit, cache).load(new_layout(), spec)
    assert not cache.exists() or not any(cache.iterdir())


def test_bad_spec_in_batch_draws_nothing(kit, no_magic, tmp_path):
    cache = tmp_path / "cache"
    with pytest.raises(DeviceError):
        provider(kit, cache).generate([Mos("nfet_01v8", 0.42, 0.15), Mos("nfet_01v8", 0.41, 0.15)])
    assert not cache.exists() or not any(cache.iterdir())


@pytest.mark.magic
def test_device_drawn_once(kit, magic_calls, tmp_path):
    spec = Mos("nfet_01v8", 0.42, 0.15)
    source = provider(kit, tmp_path / "cache")
    source.load(new_layout(), spec)
    source.load(new_layout(), spec)
    provider(kit, tmp_path / "cache").load(new_layout(), spec)
    assert len(magic_calls) == 1
    assert sorted(path.name for path in (tmp_path / "cache").iterdir()) == [spec.key() + ".gds"]


@pytest.mark.magic
@pytest.mark.parametrize("spec", [
    Mos("nfet_01v8", 0.42, 0.15, 1, "top"),
    Mos("nfet_01v8", 0.42, 0.15, 1, "bottom"),
    Mos("pfet_01v8", 0.84, 0.5, 1, "bottom"),
    Mos("nfet_01v8", 1.0, 0.5, 2, "top"),
])
def test_device_shape(devices, spec):
    device = devices.load(new_layout(), spec)
    assert len(device.terminals) == spec.nf + 1
    for strip in device.terminals:
        assert strip.bottom < device.diff.top and strip.top > device.diff.bottom
    assert device.gates
    for gate in device.gates:
        if spec.gate == "top":
            assert gate.bottom >= device.diff.top
        else:
            assert gate.top <= device.diff.bottom


@pytest.mark.magic
def test_short_multi_finger_gate_side(devices):
    with pytest.raises(DeviceError, match="opposite"):
        devices.load(new_layout(), Mos("nfet_01v8", 1.0, 0.15, 2, "top"))


@pytest.mark.parametrize("body", ["exit 1", "exit 0"])
def test_failed_magic_leaves_nothing(kit, monkeypatch, tmp_path, body):
    fake_magic(monkeypatch, tmp_path / "bin", body)
    cache = tmp_path / "cache"
    with pytest.raises(DeviceError, match="did not draw"):
        provider(kit, cache).generate([Mos("nfet_01v8", 0.42, 0.15), Mos("pfet_01v8", 0.42, 0.15)])
    assert not list(cache.glob("*.gds")) and not list(cache.glob("*.part"))
