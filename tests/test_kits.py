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
