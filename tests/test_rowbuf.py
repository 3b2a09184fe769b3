# PUF row buffer

import re

import klayout.db as db
import pytest

from conftest import ROOT, dbox, drawn, labelled, new_layout
from daedal.blocks.puf import build as puf_build, rowbuf as rowbuf_builder
from daedal.netlist import NetlistError, read_devices
from daedal.primitives import PrimitiveError

SCHEMATIC = ROOT / "blocks" / "puf" / "sky130" / "puf_rowbuf.sch"
ROW_PITCH = 3.575


def rowbuf_netlist():
    built = ROOT / "build" / "sky130" / "netlist" / "puf_rowbuf.spice"
    if not built.exists():
        pytest.fail(f"{built.relative_to(ROOT)} is missing; run 'make views KIT=sky130' first")
    return built


def schematic_sizes():
    """(kind, W, L, nf) of every transistor as the schematic's attributes give it."""
    found = {}
    for symbol, body in re.findall(r"^C \{sky130_fd_pr/(\w+)\.sym\}[^{]*\{(.*?)\}$", SCHEMATIC.read_text(),
                                   re.MULTILINE | re.DOTALL):
        values = dict(re.findall(r"(\w+)=(\S+)", body))
        found[values["name"]] = (symbol, float(values["W"]), float(values["L"]), int(values["nf"]))
    return found


def edited_netlist(folder, device, change):
    """A copy of the built netlist with one device's lines changed or dropped."""
    lines, current = [], None
    for line in rowbuf_netlist().read_text().splitlines():
        if not line.startswith("+"):
            current = line.split()[0] if line.split() else None
        if current == device:
            line = change(line)
            if line is None:
                continue
        lines.append(line)
    path = folder / "puf_rowbuf.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def pinned(part, net):
    return [polygon for layer in part.kit.labels for polygon in labelled(part.cell, part.kit, layer, net)]


@pytest.fixture(scope="session")
def rowbuf_sizes():
    return read_devices(rowbuf_netlist(), "puf_rowbuf")


@pytest.fixture(scope="session")
def rowbuf(kit, devices, rowbuf_sizes):
    print("building puf_rowbuf from its netlist")
    layout = new_layout()
    yield rowbuf_builder.build(kit, layout, devices, rowbuf_sizes)


def test_netlist_devices(rowbuf_sizes):
    expected = schematic_sizes()
    assert sorted(expected) == ["M1", "M2", "M3", "M4"]
    assert sorted(rowbuf_sizes) == sorted(expected)
    for name, (kind, w, l, nf) in expected.items():
        print(f"{name}: {kind} W={w:g} L={l:g} nf={nf}")
        assert rowbuf_sizes[name] == (kind, pytest.approx(w), pytest.approx(l), nf)
        assert kind in ("nfet_01v8", "pfet_01v8")
        assert l == pytest.approx(0.15)


@pytest.mark.magic
def test_height(rowbuf):
    width, height = rowbuf.size
    print(f"puf_rowbuf is {width:.3f} x {height:.3f} um")
    assert height <= ROW_PITCH + 1e-9

    # check nothing but the rails and their taps crosses the row pitch
    for layer in ("diff", "poly", "li", "met1", "met2"):
        extent = dbox(drawn(rowbuf.cell, rowbuf.kit, layer, deep=True).bbox())
        assert extent.bottom >= -rowbuf_builder.RAIL / 2 - 1e-9, layer
        assert extent.top <= height + rowbuf_builder.RAIL / 2 + 1e-9, layer


@pytest.mark.magic
@pytest.mark.parametrize("net", rowbuf_builder.PORTS)
def test_port_labels(rowbuf, net):
    assert pinned(rowbuf, net), f"{net} has no label on a top-level shape of puf_rowbuf"


@pytest.mark.magic
@pytest.mark.parametrize("net, side", [("VSS", "bottom"), ("VDD", "top")])
def test_rails_on_edges(rowbuf, net, side):
    width, height = rowbuf.size
    half = rowbuf_builder.RAIL / 2
    [shape] = labelled(rowbuf.cell, rowbuf.kit, "met1", net)
    edge = 0.0 if side == "bottom" else height
    rail = db.DBox(0, edge - half, width, edge + half)
    assert (db.Region(rail.to_itype(0.001)) - db.Region(shape)).is_empty()
    extent = dbox(shape)
    outer = extent.bottom if side == "bottom" else extent.top
    assert outer == pytest.approx(edge - half if side == "bottom" else edge + half)


@pytest.mark.magic
def test_ports_reach_edges(rowbuf):
    width, _ = rowbuf.size
    [line_in] = pinned(rowbuf, "IN")
    [line_out] = pinned(rowbuf, "OUT")
    assert dbox(line_in).left <= 1e-9
    assert dbox(line_out).right >= width - 1e-9


@pytest.mark.magic
def test_taps_and_well(kit, rowbuf):
    tap = drawn(rowbuf.cell, kit, "tap", deep=True)
    ptap = tap & drawn(rowbuf.cell, kit, "psdm", deep=True)
    ntap = tap & drawn(rowbuf.cell, kit, "nsdm", deep=True)
    [vss] = labelled(rowbuf.cell, kit, "met1", "VSS")
    [vdd] = labelled(rowbuf.cell, kit, "met1", "VDD")
    assert not ptap.is_empty() and (ptap - db.Region(vss)).is_empty()
    assert not ntap.is_empty() and (ntap - db.Region(vdd)).is_empty()

    # check the n-well holds every PMOS diffusion and the n-tap, and no NMOS diffusion
    nwell = drawn(rowbuf.cell, kit, "nwell", deep=True)
    diff = drawn(rowbuf.cell, kit, "diff", deep=True)
    pdiff = diff & drawn(rowbuf.cell, kit, "psdm", deep=True)
    ndiff = diff & drawn(rowbuf.cell, kit, "nsdm", deep=True)
    assert not pdiff.is_empty() and (pdiff - nwell).is_empty()
    assert (ntap - nwell).is_empty()
    assert (ndiff & nwell).is_empty()


@pytest.mark.magic
def test_finger_count(rowbuf, rowbuf_sizes):
    placed = {"nfet_01v8": 0, "pfet_01v8": 0}
    for instance in rowbuf.cell.each_inst():
        for kind in placed:
            if instance.cell.name.startswith(f"dev_{kind}_"):
                placed[kind] += 1
    wanted = {kind: sum(nf for found, _, _, nf in rowbuf_sizes.values() if found == kind) for kind in placed}
    print(f"fingers placed {placed}, in the netlist {wanted}")
    assert placed == wanted


@pytest.mark.magic
def test_missing_device(kit, devices, tmp_path):
    path = edited_netlist(tmp_path, "XM3", lambda line: None)
    sizes = read_devices(path, "puf_rowbuf")
    assert "M3" not in sizes
    with pytest.raises(PrimitiveError, match="puf_rowbuf schematic has no M3"):
        rowbuf_builder.build(kit, new_layout(), devices, sizes)


def test_multiplier(tmp_path):
    path = edited_netlist(tmp_path, "XM4", lambda line: line.replace(" m=1", " m=2"))
    assert " m=2" in path.read_text()
    with pytest.raises(NetlistError, match=r"XM4 has a multiplier \(mult=1 m=2\)"):
        read_devices(path, "puf_rowbuf")


@pytest.mark.magic
def test_build_reads_own_netlist(devices, tmp_path):
    target = puf_build.build("sky130", "puf_rowbuf", rowbuf_netlist().parent, tmp_path, devices.cache)
    layout = db.Layout()
    layout.read(str(target))
    assert layout.top_cell().name == "puf_rowbuf"
    fingers = sum(1 for instance in layout.top_cell().each_inst() if instance.cell.name.startswith("dev_"))
    assert fingers == sum(nf for _, _, _, nf in read_devices(rowbuf_netlist(), "puf_rowbuf").values())
