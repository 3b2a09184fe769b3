# Wires and layer changes

import klayout.db as db
import pytest

from conftest import dbox, drawn
from daedal.primitives import PrimitiveError
from daedal.route import l_wire, path, wire


@pytest.fixture
def cell(layout):
    return layout.create_cell("top")


@pytest.mark.parametrize("start, end, expected", [
    ((0, 0), (2, 0), (-0.1, -0.1, 2.1, 0.1)),
    ((1, 3), (1, -1), (0.9, -1.1, 1.1, 3.1)),
])
def test_wire_one_axis(kit, cell, start, end, expected):
    area = wire(cell, kit, "met2", db.DPoint(*start), db.DPoint(*end), 0.2)
    assert area == db.DBox(*expected)
    [shape] = list(drawn(cell, kit, "met2").each())
    assert dbox(shape) == area


def test_wire_default_width(kit, cell):
    area = wire(cell, kit, "met1", db.DPoint(0, 0), db.DPoint(0, 1))
    assert area.width() == pytest.approx(kit.rule("met1.width"))


def test_wire_diagonal(kit, cell):
    with pytest.raises(PrimitiveError, match="one axis"):
        wire(cell, kit, "met1", db.DPoint(0, 0), db.DPoint(1, 1))


def test_wire_too_narrow(kit, cell):
    with pytest.raises(PrimitiveError, match="m1.1"):
        wire(cell, kit, "met1", db.DPoint(0, 0), db.DPoint(1, 0), 0.1)


@pytest.mark.parametrize("first", ["x", "y"])
def test_l_wire_corner(kit, cell, first):
    start, end = db.DPoint(0, 0), db.DPoint(2, 3)
    corner = db.DPoint(2, 0) if first == "x" else db.DPoint(0, 3)
    legs = l_wire(cell, kit, "met1", start, end, 0.2, first)
    assert len(legs) == 2
    assert all(leg.contains(corner) for leg in legs)
    assert legs[0].contains(start) and legs[1].contains(end)
    assert drawn(cell, kit, "met1").count() == 1


def test_path_layer_change(kit, cell):
    points = [db.DPoint(0, 0), db.DPoint(2, 0), db.DPoint(2, 3)]
    path(cell, kit, points, ["met1", "met2"])
    [instance] = list(cell.each_inst())
    assert instance.cell.name.startswith("via_met1_met2")
    assert instance.dcplx_trans.disp == db.DVector(2, 0)
    assert drawn(cell, kit, "met1").count() == 1 and drawn(cell, kit, "met2").count() == 1


def test_path_same_layer(kit, cell):
    path(cell, kit, [db.DPoint(0, 0), db.DPoint(2, 0), db.DPoint(2, 3)], ["met1", "met1"])
    assert cell.child_instances() == 0


@pytest.mark.parametrize("layers", [["met1"], ["met1", "met2", "met3"], ["met1", "poly"]])
def test_path_refuses(kit, cell, layers):
    with pytest.raises(PrimitiveError):
        path(cell, kit, [db.DPoint(0, 0), db.DPoint(2, 0), db.DPoint(2, 3)], layers)
