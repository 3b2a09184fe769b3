# Layout primitives

import shutil
import subprocess
from collections import Counter

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import dbox, drawn, labelled, new_layout, texts
from daedal.devices import Mos
from daedal.primitives import (CUTS, METALS, PrimitiveError, common_centroid, cross_coupled_pair, current_mirror,
                               guard_ring, interdigitated, matched_array, strap, tap_strip, via_stack)

STACKS = [("li", "met1"), ("met1", "met2"), ("met2", "met3"), ("met3", "met4"), ("li", "met3"), ("met1", "met4")]
SMALL = Mos("nfet_01v8", 0.42, 0.15, 1, "top")
PAIRS = [SMALL, Mos("pfet_01v8", 0.84, 0.5, 1, "bottom")]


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


@pytest.mark.parametrize("bottom, top", [("met2", "met1"), ("met1", "met1"), ("poly", "met1"), ("met1", "met5")])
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


def drc(kit, cell, folder):
    """Violations of the kit's KLayout DRC deck in one cell, by rule."""
    deck = kit.root / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if shutil.which("klayout") is None or not deck.exists():
        pytest.fail(f"cannot run DRC: klayout on PATH and {deck} are both needed")
    gds, report = folder / f"{cell.name}.gds", folder / f"{cell.name}.lyrdb"
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(str(gds), options)
    print(f"running {deck.name} on {cell.name}")
    run = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                          "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0 and report.exists(), run.stdout[-2000:] + run.stderr[-2000:]
    database = rdb.ReportDatabase()
    database.load(str(report))
    return {category.name(): category.num_items() for category in database.each_category() if category.num_items()}


def centres(array, letter):
    # read the order from the placed instances, not from the part's own attributes
    placed = sorted(instance.dcplx_trans.disp.x for instance in array.cell.each_inst())
    dummies = (len(placed) - len(array.pattern)) // 2
    real = placed[dummies:dummies + len(array.pattern)]
    middle = array.device.diff.center().x
    return [x + middle for x, role in zip(real, array.pattern) if role == letter]


def covered(region, area):
    return (db.Region(area.to_itype(0.001)) - region).is_empty()


@pytest.mark.parametrize("count_a, count_b, pattern", [
    (2, 2, "ABBA"), (2, 1, "ABA"), (1, 2, "BAB"), (4, 2, "ABAABA"), (2, 4, "BABBAB"), (4, 4, "ABABBABA"),
    (3, 2, "ABABA"),
])
def test_common_centroid_patterns(count_a, count_b, pattern):
    assert common_centroid(count_a, count_b) == pattern
    assert pattern == pattern[::-1]
    assert Counter(pattern) == Counter(A=count_a, B=count_b)


@pytest.mark.parametrize("count_a, count_b", [(1, 1), (3, 1), (1, 3), (3, 3), (0, 2), (2, 0)])
def test_common_centroid_refuses(count_a, count_b):
    with pytest.raises(PrimitiveError):
        common_centroid(count_a, count_b)


@pytest.mark.parametrize("count_a, count_b, pattern", [(2, 2, "ABAB"), (1, 1, "AB"), (3, 1, "AABA"), (1, 3, "BBAB"),
                                                       (3, 3, "ABABAB")])
def test_interdigitated(count_a, count_b, pattern):
    assert interdigitated(count_a, count_b) == pattern
    if count_a != count_b:
        assert interdigitated(count_b, count_a) == pattern.translate(str.maketrans("AB", "BA"))


def test_interdigitated_refuses():
    with pytest.raises(PrimitiveError):
        interdigitated(0, 2)


@pytest.mark.magic
@pytest.mark.parametrize("pattern", ["ABBA", "ABAB", "AABB", "ABCCBA", common_centroid(4, 2)])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_matched_array_order(kit, layout, devices, pattern, dummies):
    array = matched_array(kit, layout, devices, SMALL, pattern, dummies)
    device = array.device
    placed = sorted(instance.dcplx_trans.disp.x for instance in array.cell.each_inst())
    assert len(placed) == len(pattern) + 2 * dummies
    assert placed == pytest.approx(array.offsets)
    assert array.pattern == pattern
    for left, right in zip(placed, placed[1:]):
        assert right - left == pytest.approx(array.pitch)
    assert array.pitch >= device.diff.width() + kit.rule("diff.space") - 1e-9

    # check the pins name the devices in the order of the pattern
    gate_x = device.gates[0].center().x
    found = {}
    for name in array.pins:
        if name.endswith("_gate"):
            found[array.pins[name][0][1].center().x - gate_x] = name[:-len("_gate")]
    order = [found[x] for x in sorted(found)]
    assert "".join(name[0] for name in order) == pattern
    for letter in set(pattern):
        assert [name for name in order if name[0] == letter] == [f"{letter}{k}" for k in range(pattern.count(letter))]
    for name, x in zip(order, placed[dummies:]):
        assert array.pins[f"{name}_gate"][0][1].center().x == pytest.approx(x + gate_x)
        assert array.pins[f"{name}_left"][0][1] == device.terminals[0].moved(x, 0)
        assert array.pins[f"{name}_right"][0][1] == device.terminals[-1].moved(x, 0)


@pytest.mark.magic
@pytest.mark.parametrize("pattern", [common_centroid(2, 2), common_centroid(4, 4), common_centroid(2, 1),
                                     common_centroid(4, 2)])
def test_common_centroid_array(kit, layout, devices, pattern):
    array = matched_array(kit, layout, devices, SMALL, pattern)
    a, b = centres(array, "A"), centres(array, "B")
    assert abs(sum(a) / len(a) - sum(b) / len(b)) < 0.001


@pytest.mark.magic
def test_grouped_array_centroids_differ(kit, layout, devices):
    array = matched_array(kit, layout, devices, SMALL, "AABB")
    a, b = centres(array, "A"), centres(array, "B")
    assert sum(b) / len(b) - sum(a) / len(a) == pytest.approx(2 * array.pitch)


@pytest.mark.magic
@pytest.mark.parametrize("dummies", [1, 2])
def test_matched_array_dummies_tied(kit, layout, devices, dummies):
    array = matched_array(kit, layout, devices, SMALL, "ABBA", dummies)
    device = array.device
    placed = sorted(instance.dcplx_trans.disp.x for instance in array.cell.each_inst())
    metal = drawn(array.cell, kit, "met1", deep=True)
    ties = array.pins["dummy"]
    assert len(ties) == 2
    tie_region = metal.interacting(db.Region([tie.to_itype(0.001) for _, tie in ties]))

    # check every terminal of each dummy at both ends sits in a tie and no real device touches one
    ends = placed[:dummies] + placed[-dummies:]
    assert [x for role, x in zip(array.roles, array.offsets) if role == "dummy"] == pytest.approx(ends)
    for x in ends:
        for shape in device.gates + device.terminals:
            assert covered(tie_region, shape.moved(x, 0))
    for name, pin in array.pins.items():
        if name != "dummy":
            assert tie_region.interacting(db.Region(pin[0][1].to_itype(0.001))).is_empty(), name
    (_, left), (_, right) = ties
    assert left.right < array.offsets[dummies] and right.left > array.offsets[-dummies - 1]


@pytest.mark.magic
def test_matched_array_pitch(kit, devices):
    minimum = devices.load(new_layout(), SMALL).diff.width() + kit.rule("diff.space")
    array = matched_array(kit, new_layout(), devices, SMALL, "ABBA", pitch=minimum)
    assert array.pitch == pytest.approx(minimum)
    with pytest.raises(PrimitiveError, match="difftap.3"):
        matched_array(kit, new_layout(), devices, SMALL, "ABBA", pitch=minimum - 0.005)
    with pytest.raises(PrimitiveError, match="grid"):
        matched_array(kit, new_layout(), devices, SMALL, "ABBA", pitch=minimum + 0.0025)


@pytest.mark.magic
def test_matched_array_balanced(kit, devices):
    matched_array(kit, new_layout(), devices, SMALL, "ABBA", balanced=True)
    matched_array(kit, new_layout(), devices, SMALL, "ABB")
    for pattern in ("ABB", "AAAB", "ABCAB"):
        with pytest.raises(PrimitiveError, match="not balanced"):
            matched_array(kit, new_layout(), devices, SMALL, pattern, balanced=True)


@pytest.mark.magic
@pytest.mark.parametrize("arguments, message", [
    (dict(pattern=""), "at least one"),
    (dict(pattern="AB1"), "A to Z"),
    (dict(pattern="ab"), "A to Z"),
    (dict(pattern="A B"), "A to Z"),
    (dict(dummies=-1), "dummy count"),
])
def test_matched_array_refuses(kit, layout, devices, arguments, message):
    settings = dict(pattern="ABBA", dummies=1)
    settings.update(arguments)
    with pytest.raises(PrimitiveError, match=message):
        matched_array(kit, layout, devices, SMALL, **settings)


@pytest.mark.magic
def test_multi_finger_array_pins(kit, layout, devices):
    array = matched_array(kit, layout, devices, Mos("nfet_01v8", 1.0, 0.5, 2, "top"), "ABAB")
    metal = drawn(array.cell, kit, "met1", deep=True)
    for k, x in enumerate(array.offsets[1:-1]):
        name = f"{'AB'[k % 2]}{k // 2}"
        gate = metal.interacting(db.Region(array.pins[f"{name}_gate"][0][1].to_itype(0.001)))
        assert gate.count() == 1
        for contact in array.device.gates:
            assert covered(gate, contact.moved(x, 0))
        assert array.pins[f"{name}_sd1"][0][1] == array.device.terminals[1].moved(x, 0)


@pytest.mark.magic
@pytest.mark.parametrize("spec", [SMALL, Mos("pfet_01v8", 0.84, 0.5, 1, "bottom")])
def test_matched_array_drc(kit, layout, devices, spec, tmp_path):
    array = matched_array(kit, layout, devices, spec, "ABBA", 1)
    assert drc(kit, array.cell, tmp_path) == {}


def test_via_stack_drc(kit, layout, tmp_path):
    stack = via_stack(kit, layout, "met1", "met4", 2, 2)
    assert drc(kit, stack.cell, tmp_path) == {}


def extract(kit, cell):
    """MOS devices and nets of a cell, flattened, with the nets named by the met1 labels."""
    flat = new_layout()
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layers = {name: l2n.make_layer(flat.layer(*kit.layer(name)), name)
              for name in ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2")}
    source_drain = layers["diff"] - layers["poly"]
    l2n.register(source_drain, "sd")
    extractor = db.DeviceExtractorMOS3Transistor("MOS")
    l2n.extract_devices(extractor, {"SD": source_drain, "G": layers["diff"] & layers["poly"], "P": layers["poly"]})
    chain = [source_drain, layers["licon"], layers["li"], layers["mcon"], layers["met1"], layers["via"], layers["met2"]]
    for layer in chain + [layers["poly"]]:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["poly"], layers["licon"])
    for metal in ("met1", "met2"):
        l2n.connect(layers[metal], l2n.make_text_layer(flat.layer(*kit.label_layer(metal)), f"{metal}_label"))
    l2n.extract_netlist()
    return l2n, layers


@pytest.mark.magic
@pytest.mark.parametrize("spec", PAIRS)
def test_cross_coupled_pair_drc(kit, layout, devices, spec, tmp_path):
    pair = cross_coupled_pair(kit, layout, devices, spec)
    assert drc(kit, pair.cell, tmp_path) == {}


@pytest.mark.magic
@pytest.mark.parametrize("spec", PAIRS)
def test_cross_coupled_pair_netlist(kit, layout, devices, spec):
    pair = cross_coupled_pair(kit, layout, devices, spec)
    for net in ("A_drain", "B_drain", "S", "dummy"):
        assert any(text == net for text, _ in texts(pair.cell, kit, "met1")), net
    l2n, layers = extract(kit, pair.cell)
    circuit = l2n.netlist().circuit_by_name(pair.cell.name)

    # check every transistor: the halves of A and of B cross, the dummies sit on their own net
    found = Counter()
    for device in circuit.each_device():
        nets = {terminal: device.net_for_terminal(terminal).name for terminal in ("S", "G", "D")}
        found[(nets["G"], tuple(sorted((nets["S"], nets["D"]))))] += 1
    assert found == {
        ("B_drain", ("A_drain", "S")): 2,
        ("A_drain", ("B_drain", "S")): 2,
        ("dummy", ("dummy", "dummy")): 2,
    }

    # check the gate contacts of each letter against the drain nets by probing the array's pins
    def net(name):
        layer, area = pair.array.pins[name][0]
        return l2n.probe_net(layers[layer], area.center()).name

    assert {net("B0_gate"), net("B1_gate"), net("A0_right"), net("A1_right")} == {"A_drain"}
    assert {net("A0_gate"), net("A1_gate"), net("B0_right"), net("B1_right")} == {"B_drain"}
    assert {net(f"{name}_left") for name in ("A0", "A1", "B0", "B1")} == {"S"}


@pytest.mark.magic
@pytest.mark.parametrize("spec", PAIRS)
def test_cross_coupled_pair_symmetric(kit, layout, devices, spec):
    pair = cross_coupled_pair(kit, layout, devices, spec)
    l2n, layers = extract(kit, pair.cell)

    # compare the cuts and the metal area that each crossing net holds
    measured = {}
    for name in ("A_drain", "B_drain"):
        [(_, track)] = [pin for pin in pair.pins[name] if pin[0] == "met1"]
        net = l2n.probe_net(layers["met1"], track.center())
        assert net.name == name
        shapes = {layer: l2n.shapes_of_net(net, layers[layer], True).merged() for layer in ("via", "met1", "met2")}
        measured[name] = (shapes["via"].count(), shapes["met1"].area(), shapes["met2"].area())
        print(f"{name}: {measured[name][0]} vias, met1 {measured[name][1] * 1e-6:.4f} um2, "
              f"met2 {measured[name][2] * 1e-6:.4f} um2")
    assert measured["A_drain"] == measured["B_drain"]
    assert measured["A_drain"][0] > 0 and measured["A_drain"][2] > 0


@pytest.mark.magic
def test_cross_coupled_pair_refuses(kit, layout, devices):
    with pytest.raises(PrimitiveError, match="single-finger"):
        cross_coupled_pair(kit, layout, devices, Mos("nfet_01v8", 1.0, 0.5, 2, "top"))
    with pytest.raises(PrimitiveError, match="dummy count"):
        cross_coupled_pair(kit, layout, devices, SMALL, dummies=-1)
