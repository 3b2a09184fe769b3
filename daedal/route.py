"""Wires and layer changes"""

import klayout.db as db

from .primitives import METALS, via_stack, PrimitiveError
from .shapes import box, rect


def _width(kit, layer, width):
    minimum = kit.rule(f"{layer}.width")
    width = minimum if width is None else width
    if width < minimum - 1e-9:
        raise PrimitiveError(f"{layer} wire of {width:g} um is under the kit's "
                             f"{kit.rule_name(layer + '.width')} minimum of {minimum:g} um")
    return width


def wire(cell, kit, layer, start, end, width=None):
    """A straight wire between two points on one axis, square ends half a width past each point."""
    width = _width(kit, layer, width)
    half = width / 2
    if abs(start.x - end.x) > 1e-9 and abs(start.y - end.y) > 1e-9:
        raise PrimitiveError(f"a straight wire needs two points on one axis, not {start} and {end}")
    left, right = sorted((start.x, end.x))
    bottom, top = sorted((start.y, end.y))
    area = box(left - half, bottom - half, right + half, top + half)
    rect(cell, kit, layer, area)
    return area


def l_wire(cell, kit, layer, start, end, width=None, first="x"):
    """Two straight wires joined at a corner, the first along the given axis."""
    if first not in ("x", "y"):
        raise PrimitiveError(f"an L-shaped wire starts along x or y, not {first!r}")
    corner = db.DPoint(end.x, start.y) if first == "x" else db.DPoint(start.x, end.y)
    return [wire(cell, kit, layer, start, corner, width), wire(cell, kit, layer, corner, end, width)]


def via(cell, kit, point, bottom, top, columns=1, rows=1, vertical=True):
    """A via stack from one metal to another, centred on a point."""
    stack = via_stack(kit, cell.layout(), bottom, top, columns, rows, vertical)
    cell.insert(db.DCellInstArray(stack.cell.cell_index(), db.DTrans(point.x, point.y)))
    return stack


def path(cell, kit, points, layers, width=None):
    """Wires through a list of points, one layer for each leg, with a via wherever the layer changes."""
    if len(layers) != len(points) - 1:
        raise PrimitiveError("a path needs one layer for each leg")
    for layer in layers:
        if layer not in METALS:
            raise PrimitiveError(f"unknown routing layer {layer!r}")
    for index, layer in enumerate(layers):
        wire(cell, kit, layer, points[index], points[index + 1], width)
        if index and layers[index - 1] != layer:
            low, high = sorted((layers[index - 1], layer), key=METALS.index)
            via(cell, kit, points[index], low, high)
