# Layout primitives

import klayout.db as db
import pytest

from conftest import dbox, drawn, labelled, new_layout, texts
from daedal.devices import Mos
from daedal.primitives import (CUTS, METALS, PrimitiveError, current_mirror, guard_ring, strap, tap_strip,
                               via_stack)

STACKS = [("li", "met1"), ("met1", "met2"), ("met2", "met3"), ("li", "met3")]


def hole(polygon):
    return db.Polygon([point for point in polygon.each_point_hole(0)])


@pytest.mark.parametrize("bottom, top", STACKS)
@pytest.mark.parametrize("vertical", [True, False])
@pytest.mark.parametrize("columns, rows", [(1, 1), (2, 1), (1, 3)])
def test_via_stack_enclosure(kit, layout, bottom, top, vertical, columns, rows):
    part = via_stack(kit, layout, bottom, top, columns, rows, vertical)
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]

    # check each cut array against both of its pads
    for lower, upper in zip(levels, levels[1:]):
        via = kit.vias[CUTS[(lower, upper)]]
        cuts = drawn(part.cell, kit, via.cut)
        assert cuts.count() == columns * rows
        array = dbox(cuts.bbox())
        for metal, side, end in ((lower, via.enclose_below, via.enclose_below_end),
                                 (upper, via.enclose_above, via.enclose_above_end)):
            across, along = kit.rule(side), kit.rule(end)
            if not vertical:
                across, along = along, across
            [pad] = [polygon for polygon in drawn(part.cell, kit, metal).each()]
            pad = dbox(pad)
            assert array.left - pad.left >= across - 1e-9 and pad.right - array.right >= across - 1e-9
            assert array.bottom - pad.bottom >= along - 1e-9 and pad.top - array.top >= along - 1e-9

    # check pad sizes
    for metal in levels:
        pad = dbox(drawn(part.cell, kit, metal).bbox())
        assert pad.width() >= kit.rule(f"{metal}.width") - 1e-9
        assert pad.height() >= kit.rule(f"{metal}.width") - 1e-9
        assert pad.width() * pad.height() >= kit.rule(f"{metal}.area") - 1e-9


@pytest.mark.parametrize("bottom, top", [("met2", "met1"), ("met1", "met1"), ("poly", "met1"), ("met1", "met4")])
def test_via_stack_refuses(kit, layout, bottom, top):
    with pytest.raises(PrimitiveError):
        via_stack(kit, layout, bottom, top)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("metal", [False, True])
@pytest.mark.parametrize("tap_width", [0.25, 0.3, 0.6])
def test_guard_ring_closed(kit, layout, kind, metal, tap_width):
    ring = guard_ring(kit, layout, kind, 3.0, 2.0, "VX", tap_width, metal=metal)
    tap = drawn(ring.cell, kit, "tap")
    assert tap.count() == 1
    [polygon] = list(tap.each())
    assert polygon.holes() == 1
    assert hole(polygon) == db.Polygon(db.DBox(0, 0, 3.0, 2.0).to_itype(0.001))

    # check contacts sit inside the tap
    contacts = drawn(ring.cell, kit, "licon")
    assert contacts.count() > 4
    assert (contacts.sized(round(kit.rule("tap.enclose_licon") / 0.001)) - tap).is_empty()


@pytest.mark.parametrize("tap_width", [0.25, 0.3, 0.6])
def test_ntap_ring_well(kit, layout, tap_width):
    ring = guard_ring(kit, layout, "ntap", 3.0, 2.0, "VDD", tap_width)
    tap = drawn(ring.cell, kit, "tap")
    well = drawn(ring.cell, kit, "nwell")
    assert (tap.sized(round(kit.rule("nwell.enclose_ntap") / 0.001)) - well).is_empty()
    assert well.width_check(round(kit.rule("nwell.width") / 0.001)).is_empty()


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("metal, layer", [(False, "li"), (True, "met1")])
def test_guard_ring_label(kit, layout, kind, metal, layer):
    ring = guard_ring(kit, layout, kind, 3.0, 2.0, "VSS", metal=metal)
    assert [text for text, _ in texts(ring.cell, kit, layer)] == ["VSS"]
    assert labelled(ring.cell, kit, layer, "VSS")


@pytest.mark.parametrize("arguments, message", [
    (dict(kind="pwell"), "ptap or an ntap"),
    (dict(tap_width=0.1), "under the kit"),
    (dict(tap_width=0.2), "cannot hold"),
    (dict(inner_width=0), "positive inner size"),
    (dict(inner_height=0), "positive inner size"),
])
def test_guard_ring_refuses(kit, layout, arguments, message):
    settings = dict(kind="ptap", inner_width=3.0, inner_height=2.0, net="VSS", tap_width=0.3)
    settings.update(arguments)
    with pytest.raises(PrimitiveError, match=message):
        guard_ring(kit, layout, **settings)


def test_strap_labelled(kit, layout):
    cell = layout.create_cell("top")
    area = strap(kit, cell, "met2", db.DPoint(1.0, 0.0), 5.0, 0.2, "BL")
    assert area == db.DBox(0.9, 0.0, 1.1, 5.0)
    [shape] = list(drawn(cell, kit, "met2").each())
    assert dbox(shape) == area
    assert labelled(cell, kit, "met2", "BL")


@pytest.mark.parametrize("length, width, message", [(5.0, 0.1, "under the kit"), (0.15, 0.2, "as long as")])
def test_strap_refuses(kit, layout, length, width, message):
    cell = layout.create_cell("top")
    with pytest.raises(PrimitiveError, match=message):
        strap(kit, cell, "met2", db.DPoint(0, 0), length, width, "BL")


@pytest.mark.magic
@pytest.mark.parametrize("spec", [Mos("nfet_01v8", 0.42, 0.15, 1, "top"), Mos("pfet_01v8", 0.84, 0.5, 1, "bottom")])
@pytest.mark.parametrize("count, dummies", [(3, 0), (2, 1), (1, 2)])
def test_current_mirror(kit, layout, devices, spec, count, dummies):
    mirror = current_mirror(kit, layout, devices, spec, count, dummies)
    device = mirror.device

    # check placement
    offsets = sorted(instance.dcplx_trans.disp.x for instance in mirror.cell.each_inst())
    assert len(offsets) == count + 2 * dummies
    for left, right in zip(offsets, offsets[1:]):
        assert right - left >= device.diff.width() + kit.rule("diff.space") - 1e-9

    # check the gate line joins every mirror gate and nothing else
    metal = drawn(mirror.cell, kit, "met1", deep=True)
    line = metal.interacting(db.Region(mirror.pins["gate"][0][1].to_itype(0.001)))
    assert line.count() == 1
    for x in mirror.offsets:
        for gate in device.gates:
            assert (db.Region(gate.moved(x, 0).to_itype(0.001)) - line).is_empty()
        for strip in device.terminals:
            assert line.interacting(db.Region(strip.moved(x, 0).to_itype(0.001))).is_empty()
    for _, tie in mirror.pins.get("dummy", []):
        assert line.interacting(db.Region(tie.to_itype(0.001))).is_empty()


@pytest.mark.magic
def test_multi_finger_mirror_gates(kit, layout, devices):
    mirror = current_mirror(kit, layout, devices, Mos("nfet_01v8", 1.0, 0.5, 2, "top"), 2)
    metal = drawn(mirror.cell, kit, "met1", deep=True)
    line = metal.interacting(db.Region(mirror.pins["gate"][0][1].to_itype(0.001)))
    for x in mirror.offsets:
        for gate in mirror.device.gates:
            assert (db.Region(gate.moved(x, 0).to_itype(0.001)) - line).is_empty()


@pytest.mark.magic
def test_current_mirror_pitch(kit, devices):
    spec = Mos("nfet_01v8", 0.42, 0.15)
    minimum = devices.load(new_layout(), spec).diff.width() + kit.rule("diff.space")
    current_mirror(kit, new_layout(), devices, spec, 2, pitch=minimum)
    with pytest.raises(PrimitiveError, match="difftap.3"):
        current_mirror(kit, new_layout(), devices, spec, 2, pitch=minimum - 0.005)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tap_strip(kit, layout, kind):
    strip = tap_strip(kit, layout, kind, 4.0, "VSS")
    assert not drawn(strip.cell, kit, "licon").is_empty()
    assert not drawn(strip.cell, kit, "mcon").is_empty()
    [pin] = labelled(strip.cell, kit, "met1", "VSS")
    assert dbox(pin) == db.DBox(0, 0, 4.0, 0.3)


def test_ntap_strip_well_width(kit, layout):
    strip = tap_strip(kit, layout, "ntap", 4.0, "VDD")
    well = drawn(strip.cell, kit, "nwell")
    assert well.width_check(round(kit.rule("nwell.width") / 0.001)).is_empty()


@pytest.mark.parametrize("metal", [False, True])
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_cut_spacing(kit, layout, kind, metal):
    # sides just over 0.29 um plus whole cut pitches leave almost no slack, so the corner cuts come closest
    ring = guard_ring(kit, layout, kind, 3.175, 2.095, "VDD", metal=metal)
    cuts = [("licon", "licon.space")] + ([("mcon", "mcon.space")] if metal else [])
    for layer, rule in cuts:
        region = drawn(ring.cell, kit, layer)
        assert not region.is_empty()
        assert region.space_check(round(kit.rule(rule) / 0.001)).is_empty(), layer
