# PUF cell and column

import klayout.db as db
import pytest

from conftest import drawn, labelled
from daedal.blocks.puf.cell import PORTS

COLUMN_PORTS = ["VDD", "VSS", "VLOOP", "BL"] + [f"ROW{row}" for row in range(16)]


def pinned(part, net):
    return [layer for layer in part.kit.labels if labelled(part.cell, part.kit, layer, net)]


@pytest.mark.magic
@pytest.mark.parametrize("net", PORTS)
def test_cell_port_labels(puf_cell, net):
    assert pinned(puf_cell, net), f"{net} has no label on a top-level shape of puf_cell"


@pytest.mark.magic
@pytest.mark.parametrize("net", COLUMN_PORTS)
def test_column_port_labels(puf_column, net):
    assert pinned(puf_column, net), f"{net} has no label on a top-level shape of puf_column"


@pytest.mark.magic
def test_column_ring_closed(kit, puf_column):
    [ring] = [instance for instance in puf_column.cell.each_inst() if instance.cell.name.endswith("_ring")]
    tap = drawn(ring.cell, kit, "tap").transformed(ring.cplx_trans)
    assert tap.count() == 1
    [polygon] = list(tap.each())
    assert polygon.holes() == 1

    # check every cell sits inside the hole
    hole = db.Region(db.Polygon([point for point in polygon.each_point_hole(0)]))
    cells = [instance for instance in puf_column.cell.each_inst() if instance.cell.name == "puf_cell"]
    assert len(cells) == 16
    for instance in cells:
        assert (db.Region(instance.bbox()) - hole).is_empty()


@pytest.mark.magic
def test_bitline_under_strap(kit, puf_column):
    [strap] = labelled(puf_column.cell, kit, "met2", "BL")
    cells = [instance for instance in puf_column.cell.each_inst() if instance.cell.name == "puf_cell"]
    [track] = labelled(cells[0].cell, kit, "met2", "BL")
    for instance in cells:
        assert (db.Region(track.transformed(instance.cplx_trans)) - db.Region(strap)).is_empty()
