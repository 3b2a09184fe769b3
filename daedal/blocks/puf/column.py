"""PUF column"""

import klayout.db as db

from ...primitives import guard_ring, strap
from ...shapes import Part, box, rect, region
from . import cell as puf_cell

ROWS = 16
RING_GAP = 0.6
# The side gap sets the column pitch in the tile at 8.005 um, where neighbours share their ring strips and
# two columns span one amplifier.
SIDE_GAP = 0.75
RING_WIDTH = 0.3


def build(kit, layout, devices, sizes, name="puf_column"):
    unit = puf_cell.build(kit, layout, devices, sizes)
    width, height = unit.size
    part = Part(layout.create_cell(name), kit)
    cell = part.cell

    # stack the cells, every other one mirrored so neighbours share a rail
    for row in range(ROWS):
        if row % 2 == 0:
            trans = db.DTrans(0, row * height)
        else:
            trans = db.DTrans(db.DTrans.M0, 0, (row + 1) * height)
        cell.insert(db.DCellInstArray(unit.cell.cell_index(), trans))

    # n-tap ring around the array, tied to every VDD rail
    total = ROWS * height
    ring = guard_ring(kit, layout, "ntap", width + 2 * SIDE_GAP, total + 2 * RING_GAP, "VDD",
                      RING_WIDTH, name=f"{name}_ring")
    cell.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans(-SIDE_GAP, -RING_GAP)))
    outer_left = -SIDE_GAP - RING_WIDTH
    outer_right = width + SIDE_GAP + RING_WIDTH
    outer_bottom = -RING_GAP - RING_WIDTH
    outer_top = total + RING_GAP + RING_WIDTH

    # n-well from each cell band out to the ring
    wells = [polygon.bbox().to_dtype(layout.dbu) for polygon in region(unit.cell, kit, "nwell").each()]
    for row in range(ROWS):
        for band in wells:
            y0, y1 = band.bottom, band.top
            if row % 2:
                y0, y1 = (row + 1) * height - band.top, (row + 1) * height - band.bottom
            else:
                y0, y1 = row * height + y0, row * height + y1
            y0, y1 = max(y0, -RING_GAP), min(y1, total + RING_GAP)
            rect(cell, kit, "nwell", box(-SIDE_GAP, y0, width + SIDE_GAP, y1))

    # rails and rows across the ring
    mcon = kit.rule("mcon.size")
    for row in range(ROWS):
        flipped = row % 2 == 1
        vdd_y = (row + 1) * height if not flipped else row * height
        rail = box(outer_left, vdd_y - puf_cell.RAIL / 2, outer_right, vdd_y + puf_cell.RAIL / 2)
        rail = box(rail.left, max(rail.bottom, outer_bottom), rail.right, min(rail.top, outer_top))
        rect(cell, kit, "met1", rail)
        for x in (outer_left + RING_WIDTH / 2, outer_right - RING_WIDTH / 2):
            rect(cell, kit, "mcon", box(x - mcon / 2, vdd_y - mcon / 2, x + mcon / 2, vdd_y + mcon / 2))

        _, row_box = unit.pins["ROW"][0]
        bottom, top = row_box.bottom, row_box.top
        if flipped:
            bottom, top = (row + 1) * height - top, (row + 1) * height - bottom
        else:
            bottom, top = row * height + bottom, row * height + top
        line = box(outer_left, bottom, outer_right, top)
        part.add_pin(f"ROW{row}", "met1", line)


    # vertical straps, the bitline among them, out to the column edges
    for net in ("BL", "VLOOP", "VSS", "VDD"):
        _, track = unit.pins[f"{net}_track"][0]
        line = strap(kit, cell, "met2", db.DPoint(track.center().x, outer_bottom), outer_top - outer_bottom,
                     track.width(), net)
        part.pins[net] = [("met2", line)]

    part.size = (outer_right - outer_left, outer_top - outer_bottom)
    part.pitch = outer_right - outer_left - RING_WIDTH
    return part

