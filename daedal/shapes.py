"""Shapes, labels and pins"""

import klayout.db as db


class Part:
    """A cell with its named pins, each a list of (layer name, box) in the cell's um."""

    def __init__(self, cell, kit):
        self.cell = cell
        self.kit = kit
        self.pins = {}

    @property
    def layout(self):
        return self.cell.layout()

    def pin(self, name, index=0):
        if name not in self.pins:
            raise KeyError(f"{self.cell.name} has no pin {name!r}")
        return self.pins[name][index]

    def add_pin(self, name, layer, box, text=True):
        rect(self.cell, self.kit, layer, box)
        if text:
            label(self.cell, self.kit, layer, name, box.center())
        self.pins.setdefault(name, []).append((layer, box))


def layer_index(layout, kit, name):
    layer, datatype = kit.layer(name)
    return layout.layer(layer, datatype)


def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


def rect(cell, kit, layer, area):
    if area.width() <= 0 or area.height() <= 0:
        raise ValueError(f"empty {layer} rectangle {area} in {cell.name}")
    cell.shapes(layer_index(cell.layout(), kit, layer)).insert(area)


def label(cell, kit, layer, text, point):
    layer_number, datatype = kit.label_layer(layer)
    index = cell.layout().layer(layer_number, datatype)
    cell.shapes(index).insert(db.DText(text, db.DTrans(point.x, point.y)))


def region(cell, kit, layer):
    layout = cell.layout()
    number, datatype = kit.layer(layer)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
