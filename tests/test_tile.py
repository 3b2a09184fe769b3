# PUF tile

import re

import klayout.db as db
import pytest

from conftest import ROOT, dbox, drawn, labelled, new_layout, texts
from daedal.blocks.puf import amplifier as amplifier_builder, rowbuf as rowbuf_builder, tile as tile_builder
from daedal.netlist import read_devices
from daedal.primitives import PrimitiveError

DBU = 0.001


def tile_netlist():
    built = ROOT / "build" / "sky130" / "netlist" / "puf_tile.spice"
    if not built.exists():
        pytest.fail(f"{built.relative_to(ROOT)} is missing; run 'make views KIT=sky130' first")
    return built


def instances(part, name):
    return [instance for instance in part.cell.each_inst() if instance.cell.name == name]


@pytest.fixture(scope="session")
def tile_sizes():
    return {subckt: read_devices(tile_netlist(), subckt) for subckt in tile_builder.SUBCIRCUITS}


@pytest.fixture(scope="session")
def tile(kit, devices, tile_sizes):
    # Draw the devices of every cell in one Magic batch before the builders ask for them one by one
    wanted = list(amplifier_builder.specs(kit, tile_sizes["puf_sa"]).values())
    wanted += [spec for spec, _ in rowbuf_builder._specs(tile_sizes["puf_rowbuf"]).values()]
    wanted.append(tile_builder._footer_spec(tile_sizes)[0])
    print(f"drawing {len(set(wanted))} amplifier, row buffer and footer devices with magic")
    devices.generate(wanted)
    print("building puf_tile from its netlist")
    layout = new_layout()
    part = tile_builder.build(kit, layout, devices, tile_sizes)
    width, height = part.size
    print(f"puf_tile is {width:.3f} x {height:.3f} um ({width * height:.0f} um2)")
    yield part


def test_ports_follow_schematic():
    header = re.search(r"^\.subckt puf_tile (.*)$", tile_netlist().read_text(), re.MULTILINE)
    assert header, "the netlist has no puf_tile subcircuit"
    assert header.group(1).split() == tile_builder.PORTS


@pytest.mark.magic
def test_ports_labelled_once(tile):
    found = [text for layer in ("met1", "met2", "met3", "met4") for text, _ in texts(tile.cell, tile.kit, layer)]
    print(f"{len(found)} top-level labels on metal")
    assert sorted(found) == sorted(tile_builder.PORTS)
    for net in tile_builder.PORTS:
        layer = tile.pins[net][0][0]
        assert len(labelled(tile.cell, tile.kit, layer, net)) == 1, f"{net} is not on one top-level {layer} shape"


@pytest.mark.magic
def test_amplifier_wells_isolated(tile):
    kit = tile.kit
    wells = drawn(tile.cell, kit, "nwell", deep=True)
    amplifiers = instances(tile, "puf_sa")
    assert len(amplifiers) == 10
    space = round(kit.rule("nwell.space") / DBU)
    for instance in amplifiers:
        own = drawn(instance.cell, kit, "nwell", deep=True).transformed(instance.trans)
        near = wells.interacting(own.sized(space - 1))
        print(f"amplifier at {instance.dcplx_trans.disp}: {near.count()} n-well region(s) within nwell.2a")
        assert near.count() == 1
        assert (near ^ own).is_empty()


@pytest.mark.magic
def test_ring_strips_coincide(tile):
    kit = tile.kit
    columns = sorted(instances(tile, "puf_column"), key=lambda instance: instance.dcplx_trans.disp.x)
    assert len(columns) == tile_builder.COLUMNS
    [ring] = [instance for instance in columns[0].cell.each_inst() if instance.cell.name.endswith("_ring")]
    tap = drawn(ring.cell, kit, "tap").transformed(ring.trans)
    outer = dbox(tap.bbox())
    width = tile_builder.column.RING_WIDTH
    left = db.Region(db.DBox(outer.left, outer.bottom, outer.left + width, outer.top).to_itype(DBU)) & tap
    right = db.Region(db.DBox(outer.right - width, outer.bottom, outer.right, outer.top).to_itype(DBU)) & tap
    for first, second in zip(columns, columns[1:]):
        step = second.dcplx_trans.disp.x - first.dcplx_trans.disp.x
        assert step == pytest.approx(tile_builder.PITCH, abs=1e-6)
        assert (right.transformed(first.trans) ^ left.transformed(second.trans)).is_empty()


@pytest.mark.magic
def test_amplifiers_centred(tile):
    for index, centre in tile.plan["centres"].items():
        boundary = tile.plan["boundaries"][index]
        print(f"xsa{index}: centre {centre:.3f} um, ring strip {boundary:.3f} um")
        assert abs(centre - boundary) <= tile_builder.CENTRING + 1e-9


@pytest.mark.magic
def test_inputs_equal_length(tile):
    drops = tile.plan["drops"]
    for index in range(1, tile_builder.COLUMNS):
        left, right = drops[(index, "INL")], drops[(index, "INR")]
        print(f"xsa{index}: INL {left:.3f} um, INR {right:.3f} um")
        assert left == pytest.approx(right, abs=0.01)


def test_wrong_pitch_refused(kit, devices, tile_sizes):
    with pytest.raises(PrimitiveError, match="8.005 um pitch, not at the tile's 8.000 um"):
        tile_builder.build(kit, new_layout(), devices, tile_sizes, pitch=8.0)


def test_missing_footer_refused(kit, devices, tile_sizes):
    sizes = {name: found for name, found in tile_sizes.items() if name != "puf_tile"}
    with pytest.raises(PrimitiveError, match="device sizes of puf_tile"):
        tile_builder.build(kit, new_layout(), devices, sizes)
