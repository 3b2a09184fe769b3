"""Layout primitives"""


import klayout.db as db

from .shapes import Part, box, rect, label

METALS = ["li", "met1", "met2", "met3"]
CUTS = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2"}


class PrimitiveError(Exception):
    pass


def _unique(layout, name):
    if layout.cell(name) is None:
        return name
    index = 1
    while layout.cell(f"{name}_{index}") is not None:
        index += 1
    return f"{name}_{index}"


def _cut_array(kit, via, columns, rows):
    size = kit.rule(via.size)
    space = kit.rule(via.space)
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    return size, space, width, height


def via_stack(kit, layout, bottom, top, columns=1, rows=1, vertical=True):
    """Cuts from one metal to another, centred on the origin; the end enclosure goes along y when vertical."""
    if bottom not in METALS or top not in METALS:
        raise PrimitiveError(f"via stack joins metals {METALS}, not {bottom!r} to {top!r}")
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise PrimitiveError(f"via stack must go up: {bottom!r} is not below {top!r}")
    if columns < 1 or rows < 1:
        raise PrimitiveError("a via stack needs at least one cut in each direction")

    name = f"via_{bottom}_{top}_{columns}x{rows}{'v' if vertical else 'h'}"
    existing = layout.cell(name)
    part = Part(existing or layout.create_cell(name), kit)
    pads = {}
    for level in range(low, high):
        via = kit.vias[CUTS[(METALS[level], METALS[level + 1])]]
        size, space, width, height = _cut_array(kit, via, columns, rows)
        for row in range(rows):
            for column in range(columns):
                x = -width / 2 + column * (size + space)
                y = -height / 2 + row * (size + space)
                if existing is None:
                    rect(part.cell, kit, via.cut, box(x, y, x + size, y + size))
        for metal, side, end in ((METALS[level], via.enclose_below, via.enclose_below_end),
                                 (METALS[level + 1], via.enclose_above, via.enclose_above_end)):
            across, along = kit.rule(side), kit.rule(end)
            if not vertical:
                across, along = along, across
            half_x, half_y = width / 2 + across, height / 2 + along
            old = pads.get(metal, (0, 0))
            pads[metal] = (max(old[0], half_x), max(old[1], half_y))

    for metal, (half_x, half_y) in pads.items():
        half_x, half_y = _grow_to_area(kit, metal, half_x, half_y, vertical)
        pad = box(-kit.snap_up(half_x), -kit.snap_up(half_y), kit.snap_up(half_x), kit.snap_up(half_y))
        if existing is None:
            rect(part.cell, kit, metal, pad)
        part.pins.setdefault(metal, []).append((metal, pad))
    return part


def _grow_to_area(kit, metal, half_x, half_y, vertical):
    area_key = f"{metal}.area"
    if area_key not in kit.rules:
        return half_x, half_y
    need = kit.rule(area_key) * 1.001
    if 4 * half_x * half_y >= need:
        return half_x, half_y
    if vertical:
        return half_x, need / (4 * half_x)
    return need / (4 * half_y), half_y


def strap(kit, cell, layer, start, length, width, net, vertical=True):
    """A labelled wire drawn in the given cell from a start point, up or to the right."""
    if layer not in METALS:
        raise PrimitiveError(f"a strap is drawn on a metal {METALS}, not {layer!r}")
    minimum = kit.rule(f"{layer}.width")
    if width < minimum - 1e-9:
        raise PrimitiveError(f"{layer} strap of {width:g} um is under the kit's {kit.rule_name(layer + '.width')} "
                             f"minimum of {minimum:g} um")
    if length < width:
        raise PrimitiveError(f"a strap must be at least as long as it is wide ({length:g} < {width:g})")
    x, y = start.x, start.y
    area = box(x - width / 2, y, x + width / 2, y + length) if vertical else box(x, y - width / 2, x + length, y + width / 2)
    rect(cell, kit, layer, area)
    label(cell, kit, layer, net, area.center())
    return area


def guard_ring(kit, layout, kind, inner_width, inner_height, net, tap_width=0.3, metal=False, name=None):
    """A closed tap ring around an inner area whose lower left corner is the origin."""
    if kind not in ("ptap", "ntap"):
        raise PrimitiveError(f"a guard ring is a ptap or an ntap ring, not {kind!r}")
    if tap_width < kit.rule("tap.width") - 1e-9:
        raise PrimitiveError(f"tap width {tap_width:g} um is under the kit's minimum of {kit.rule('tap.width'):g} um")
    if inner_width <= 0 or inner_height <= 0:
        raise PrimitiveError("a guard ring needs a positive inner size")

    licon = kit.vias["licon"]
    size, space = kit.rule(licon.size), kit.rule(licon.space)
    across = kit.rule(licon.enclose_below)
    if tap_width < size + 2 * across - 1e-9:
        raise PrimitiveError(f"tap width {tap_width:g} um cannot hold a {size:g} um contact")

    part = Part(layout.create_cell(_unique(layout, name or f"ring_{kind}_{net}")), kit)
    cell = part.cell
    outer = box(-tap_width, -tap_width, inner_width + tap_width, inner_height + tap_width)
    inner = box(0, 0, inner_width, inner_height)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))

    implant = "psdm" if kind == "ptap" else "nsdm"
    grow = kit.rule("implant.enclose_tap")
    tap_index = layout.layer(*kit.layer("tap"))
    li_index = layout.layer(*kit.layer("li"))
    cell.shapes(tap_index).insert(ring)
    cell.shapes(li_index).insert(ring)
    cell.shapes(layout.layer(*kit.layer(implant))).insert(ring.sized(round(grow / layout.dbu)))
    if kind == "ntap":
        well = max(kit.rule("nwell.enclose_ntap"), (kit.rule("nwell.width") - tap_width) / 2)
        cell.shapes(layout.layer(*kit.layer("nwell"))).insert(ring.sized(round(kit.snap_up(well) / layout.dbu)))

    # contacts along each side, clear of the corners
    _ring_cuts(cell, kit, "licon", outer, inner, tap_width, size, space, kit.rule(licon.enclose_below_end))
    if metal:
        mcon = kit.vias["mcon"]
        cell.shapes(layout.layer(*kit.layer("met1"))).insert(ring)
        _ring_cuts(cell, kit, "mcon", outer, inner, tap_width, kit.rule(mcon.size), kit.rule(mcon.space),
                   kit.rule(mcon.enclose_above_end))

    top_layer = "met1" if metal else "li"
    bottom_side = box(outer.left, outer.bottom, outer.right, outer.bottom + tap_width)
    label(cell, kit, top_layer, net, bottom_side.center())
    part.pins[net] = [(top_layer, bottom_side)]
    part.pins["inner"] = [(None, inner)]
    part.pins["outer"] = [(None, outer)]
    return part


def _ring_cuts(cell, kit, layer, outer, inner, tap_width, size, space, end):
    # keep the first cut of a side a full spacing past the corner, clear of the cuts of the side across it
    end = max(end, space)
    offset = (tap_width - size) / 2
    sides = [
        (outer.left + tap_width + end, outer.right - tap_width - end, outer.bottom + offset, True),
        (outer.left + tap_width + end, outer.right - tap_width - end, inner.top + offset, True),
        (outer.bottom + tap_width + end, outer.top - tap_width - end, outer.left + offset, False),
        (outer.bottom + tap_width + end, outer.top - tap_width - end, inner.right + offset, False),
    ]
    for start, stop, fixed, horizontal in sides:
        for position in _cut_positions(kit, start, stop, size, space):
            x, y = (position, fixed) if horizontal else (fixed, position)
            rect(cell, kit, layer, box(x, y, x + size, y + size))


def _cut_positions(kit, start, stop, size, space):
    room = stop - start
    if room < size:
        return []
    count = int((room - size) // (size + space)) + 1
    used = count * size + (count - 1) * space
    first = kit.snap(start + (room - used) / 2)
    return [round(first + index * (size + space), 6) for index in range(count)]


def current_mirror(kit, layout, devices, spec, count, dummies=0, pitch=None, name=None):
    """Devices in a row sharing one gate line; dummies at both ends have every terminal on one net."""
    if count < 1:
        raise PrimitiveError("a current mirror needs at least one device")
    if dummies < 0:
        raise PrimitiveError("the dummy count cannot be negative")
    device = devices.load(layout, spec)
    width = device.diff.width()
    minimum = width + kit.rule("diff.space")
    pitch = kit.snap_up(minimum) if pitch is None else pitch
    if pitch < minimum - 1e-9:
        raise PrimitiveError(f"pitch {pitch:g} um leaves diffusion closer than {kit.rule('diff.space'):g} um "
                             f"({kit.rule_name('diff.space')})")

    part = Part(layout.create_cell(_unique(layout, name or f"mirror_{spec.key()}_{count}")), kit)
    total = count + 2 * dummies
    placed = []
    for index in range(total):
        x = index * pitch
        part.cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(x, 0)))
        placed.append(x)

    gate = device.gates[0]
    line = box(placed[dummies] + min(g.left for g in device.gates), min(g.bottom for g in device.gates),
               placed[dummies + count - 1] + max(g.right for g in device.gates), max(g.top for g in device.gates))
    rect(part.cell, kit, "met1", line)
    part.pins["gate"] = [("met1", line)]

    for order, x in enumerate(placed[dummies:dummies + count]):
        part.pins[f"left{order}"] = [("met1", device.terminals[0].moved(x, 0))]
        part.pins[f"right{order}"] = [("met1", device.terminals[-1].moved(x, 0))]

    for x in placed[:dummies] + placed[dummies + count:]:
        terminals = [t.moved(x, 0) for t in device.terminals]
        tie = box(terminals[0].left, min(line.bottom, terminals[0].bottom),
                  terminals[-1].right, max(line.top, terminals[0].top))
        rect(part.cell, kit, "met1", tie)
        part.pins.setdefault("dummy", []).append(("met1", tie))

    part.device = device
    part.pitch = pitch
    part.offsets = placed[dummies:dummies + count]
    return part


def tap_strip(kit, layout, kind, length, net, width=0.3, name=None):
    """A straight tap under a first-metal rail of the same size, lower left corner at the origin."""
    if kind not in ("ptap", "ntap"):
        raise PrimitiveError(f"a tap strip is ptap or ntap, not {kind!r}")
    licon, mcon = kit.vias["licon"], kit.vias["mcon"]
    size = kit.rule(licon.size)
    if width < size + 2 * kit.rule(licon.enclose_below) - 1e-9:
        raise PrimitiveError(f"tap width {width:g} um cannot hold a {size:g} um contact")

    part = Part(layout.create_cell(_unique(layout, name or f"tap_{kind}_{net}")), kit)
    cell = part.cell
    tap = box(0, 0, length, width)
    rect(cell, kit, "tap", tap)
    rect(cell, kit, "li", tap)
    grow = kit.rule("implant.enclose_tap")
    rect(cell, kit, "psdm" if kind == "ptap" else "nsdm", tap.enlarged(grow, grow))
    if kind == "ntap":
        well = kit.snap_up(max(kit.rule("nwell.enclose_ntap"), (kit.rule("nwell.width") - width) / 2))
        rect(cell, kit, "nwell", tap.enlarged(well, well))

    end = kit.rule(licon.enclose_below_end)
    for x in _cut_positions(kit, end, length - end, size, kit.rule(licon.space)):
        rect(cell, kit, "licon", box(x, (width - size) / 2, x + size, (width + size) / 2))
    msize = kit.rule(mcon.size)
    mend = kit.rule(mcon.enclose_above_end)
    for x in _cut_positions(kit, mend, length - mend, msize, kit.rule(mcon.space)):
        rect(cell, kit, "mcon", box(x, (width - msize) / 2, x + msize, (width + msize) / 2))
    part.add_pin(net, "met1", tap)
    return part
