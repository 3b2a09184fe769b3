# Process kit tables

import re

import pytest

from daedal.kits import KitError, get_kit


def test_sky130_loads(kit):
    assert kit.name == "sky130"
    assert kit.root.is_dir()
    assert kit.grid == 0.005


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        get_kit("sky130")


def test_empty_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sky130"):
        get_kit("sky130")


def test_every_rule_is_named(kit):
    for key, rule in kit.rules.items():
        assert re.fullmatch(r"[a-z0-9]+\.[0-9]+[a-z]?", rule.name), key
        assert rule.value >= 0, key


@pytest.mark.parametrize("key, name, value", [
    ("met1.space", "m1.2", 0.14),
    ("met1.enclose_via", "via.4a", 0.055),
    ("met1.enclose_via_end", "via.5a", 0.085),
    ("met2.enclose_via", "m2.4", 0.055),
    ("mcon.space", "ct.2", 0.19),
    ("met4.width", "m4.1", 0.30),
    ("met4.space", "m4.2", 0.30),
    ("met4.area", "m4.4a", 0.24),
    ("via3.size", "via3.1", 0.20),
    ("via3.space", "via3.2", 0.20),
    ("met3.enclose_via3", "via3.4", 0.06),
    ("met3.enclose_via3_end", "via3.5", 0.09),
    ("met4.enclose_via3", "m4.3", 0.065),
    ("implant.space", "nsd.2", 0.38),
])
def test_rule_values(kit, key, name, value):
    assert kit.rule_name(key) == name
    assert kit.rule(key) == pytest.approx(value)


def test_unknown_rule(kit):
    with pytest.raises(KitError, match="met9"):
        kit.rule("met9.width")


@pytest.mark.parametrize("value, snapped", [
    (0.1234, 0.125),
    (0.125, 0.125),
    (0.1251, 0.13),
    (0.12, 0.12),
    (0.1201, 0.125),
])
def test_snap_up(kit, value, snapped):
    assert kit.snap_up(value) == pytest.approx(snapped, abs=1e-9)


def test_met4_layers(kit):
    assert kit.layer("met4") == (71, 20)
    assert kit.layer("via3") == (70, 44)
    assert kit.label_layer("met4") == (71, 5)
    via = kit.vias["via3"]
    assert (via.below, via.above) == ("met3", "met4")
