"""Layout primitives"""


import math
import re
from collections import Counter

import klayout.db as db

from .shapes import Part, box, rect, label

METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
WELLS = ["nwell", "nsdm", "psdm", "lvtn", "hvtp"]
RAIL = 0.30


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


def _spread(count_a, count_b):
    # hand out each letter at the centres of equal shares of the row; ties go to the larger count, then to A
    first, second = ("A", "B") if count_a >= count_b else ("B", "A")
    totals = {"A": count_a, "B": count_b}
    used = {"A": 0, "B": 0}
    letters = []
    for _ in range(count_a + count_b):
        if used[second] == totals[second]:
            letter = first
        elif used[first] == totals[first]:
            letter = second
        else:
            due_first = (2 * used[first] + 1) * totals[second]
            due_second = (2 * used[second] + 1) * totals[first]
            letter = first if due_first <= due_second else second
        used[letter] += 1
        letters.append(letter)
    return "".join(letters)


def _check_counts(count_a, count_b):
    for count in (count_a, count_b):
        if not isinstance(count, int) or count < 1:
            raise PrimitiveError(f"a pattern needs a whole number of at least one device of each letter, not {count!r}")


def interdigitated(count_a, count_b):
    """A and B devices alternating as evenly as their counts allow, for example ABAB."""
    _check_counts(count_a, count_b)
    return _spread(count_a, count_b)


def common_centroid(count_a, count_b):
    """A row that reads the same from both ends, for example ABBA, so that both centroids lie on its centre."""
    _check_counts(count_a, count_b)
    if count_a % 2 and count_b % 2:
        raise PrimitiveError(f"{count_a} A and {count_b} B devices have no common centroid in one row: "
                             "two odd counts cannot both take the middle place")
    half = _spread(count_a // 2, count_b // 2)
    middle = "A" if count_a % 2 else "B" if count_b % 2 else ""
    return half + middle + half[::-1]


def _check_pattern(pattern, balanced):
    if not isinstance(pattern, str) or not pattern:
        raise PrimitiveError("a matched array needs a pattern of at least one device letter")
    if not re.fullmatch("[A-Z]+", pattern):
        raise PrimitiveError(f"pattern {pattern!r} may hold only the capital letters A to Z")
    counts = Counter(pattern)
    if balanced and len(set(counts.values())) > 1:
        found = ", ".join(f"{counts[letter]} {letter}" for letter in sorted(counts))
        raise PrimitiveError(f"pattern {pattern!r} is not balanced ({found})")


def _row_pitch(kit, device, pitch):
    minimum = device.diff.width() + kit.rule("diff.space")
    if pitch is None:
        return kit.snap_up(minimum)
    if pitch < minimum - 1e-9:
        raise PrimitiveError(f"pitch {pitch:g} um leaves diffusion closer than {kit.rule('diff.space'):g} um "
                             f"({kit.rule_name('diff.space')})")
    if abs(pitch / kit.grid - round(pitch / kit.grid)) > 1e-6:
        raise PrimitiveError(f"pitch {pitch:g} um is off the kit's {kit.grid:g} um grid")
    return pitch


def _cover_row(kit, cell, device, offsets):
    # neighbours at close pitch leave slivers between their wells and implants, so one box covers the row
    layout = cell.layout()
    for layer in WELLS:
        index = layout.find_layer(*kit.layer(layer))
        extent = db.DBox() if index is None else device.cell.dbbox_per_layer(index)
        if not extent.empty():
            rect(cell, kit, layer, box(offsets[0] + extent.left, extent.bottom, offsets[-1] + extent.right, extent.top))


def _metal_extent(shapes, left, right):
    return box(left + min(s.left for s in shapes), min(s.bottom for s in shapes),
               right + max(s.right for s in shapes), max(s.top for s in shapes))


def _gate_pin(kit, device, x):
    # grow a lone gate contact away from the diffusion until it meets the first-metal area rule
    gate = _metal_extent(device.gates, x, x)
    height = kit.snap_up(kit.rule("met1.area") * 1.001 / gate.width())
    if height <= gate.height():
        return gate
    if gate.center().y > device.diff.center().y:
        return box(gate.left, gate.bottom, gate.right, gate.bottom + height)
    return box(gate.left, gate.top - height, gate.right, gate.top)


def matched_array(kit, layout, devices, spec, pattern, dummies=1, pitch=None, name=None, balanced=False):
    """One row of identical devices in the order of a pattern of letters, with tied dummies at both ends."""
    _check_pattern(pattern, balanced)
    if not isinstance(dummies, int) or dummies < 0:
        raise PrimitiveError(f"the dummy count must be a whole number of at least 0, not {dummies!r}")
    device = devices.load(layout, spec)
    pitch = _row_pitch(kit, device, pitch)

    part = Part(layout.create_cell(_unique(layout, name or f"array_{spec.key()}_{pattern}")), kit)
    roles = ["dummy"] * dummies
    counts = Counter()
    for letter in pattern:
        roles.append(f"{letter}{counts[letter]}")
        counts[letter] += 1
    roles += ["dummy"] * dummies
    offsets = [kit.snap(index * pitch) for index in range(len(roles))]
    for x in offsets:
        part.cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(x, 0)))
    _cover_row(kit, part.cell, device, offsets)

    # pins of each device
    for role, x in zip(roles, offsets):
        if role == "dummy":
            continue
        gate = _gate_pin(kit, device, x)
        if len(device.gates) > 1 or gate != device.gates[0].moved(x, 0):
            rect(part.cell, kit, "met1", gate)
        part.pins[f"{role}_gate"] = [("met1", gate)]
        strips = [strip.moved(x, 0) for strip in device.terminals]
        part.pins[f"{role}_left"] = [("met1", strips[0])]
        part.pins[f"{role}_right"] = [("met1", strips[-1])]
        for index, strip in enumerate(strips[1:-1], 1):
            part.pins[f"{role}_sd{index}"] = [("met1", strip)]

    # tie the dummies of each end
    for ends in (offsets[:dummies], offsets[len(offsets) - dummies:]):
        if ends:
            tie = _metal_extent(device.gates + device.terminals, ends[0], ends[-1])
            rect(part.cell, kit, "met1", tie)
            part.pins.setdefault("dummy", []).append(("met1", tie))

    part.device = device
    part.pitch = pitch
    part.pattern = pattern
    part.roles = roles
    part.offsets = offsets
    return part


def _pair_contacts(kit, layout, device, frame):
    # place the gate and drain vias of one half and find how far out its drain riser must go
    stack = via_stack(kit, layout, "met1", "met2")
    pad = stack.cell.dbbox()
    half_x, half_y = pad.right, pad.top
    width = max(kit.rule("met1.width"), kit.rule("met2.width"))
    space = max(kit.rule("met1.space"), kit.rule("met2.space"))
    gate = frame * device.gates[0]
    drain = frame * device.terminals[-1]

    # keep the via pads no nearer the other terminal than the device's own metal
    gate_y = kit.snap_up(max(gate.center().y, gate.bottom + half_y))
    drain_y = kit.snap(min(drain.center().y, drain.top - half_y))
    gate_pad = box(gate.center().x - half_x, gate_y - half_y, gate.center().x + half_x, gate_y + half_y)
    drain_pad = box(drain.center().x - half_x, drain_y - half_y, drain.center().x + half_x, drain_y + half_y)
    if _gap(gate_pad, drain_pad) < space - 1e-9:
        raise PrimitiveError(f"{device.spec.key()}: gate and drain vias would be closer than {space:g} um "
                             f"({kit.rule_name('met2.space')}); use a wider device")
    reach = kit.snap_up(max(drain.center().x, gate.center().x + half_x + space + width / 2))
    return dict(stack=stack, half_x=half_x, half_y=half_y, width=width, space=space, gate=gate,
                source=frame * device.terminals[0], drain=drain, gate_y=gate_y, drain_y=drain_y, reach=reach)


def _gap(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


def _segment(cell, kit, frame, layer, start, end, width):
    half = width / 2
    area = box(min(start.x, end.x) - half, min(start.y, end.y) - half,
               max(start.x, end.x) + half, max(start.y, end.y) + half)
    rect(cell, kit, layer, frame * area)
    return frame * area


def _pair_via(cell, frame, stack, x, y):
    point = frame * db.DPoint(x, y)
    cell.insert(db.DCellInstArray(stack.cell.cell_index(), db.DTrans(point.x, point.y)))


def cross_coupled_pair(kit, layout, devices, spec, dummies=1, name=None):
    """Devices A and B in an ABBA row, the drain of each wired to the gate of the other and both sources joined."""
    if spec.nf != 1:
        raise PrimitiveError(f"a cross-coupled pair is drawn from single-finger halves, not nf={spec.nf}")
    device = devices.load(layout, spec)
    # route as if the gates faced up and mirror the wiring for bottom gates
    frame = db.DTrans(db.DTrans.M0) if spec.gate == "bottom" else db.DTrans()
    contact = _pair_contacts(kit, layout, device, frame)
    half_x, half_y, width, space = (contact[key] for key in ("half_x", "half_y", "width", "space"))
    gate_x = contact["gate"].center().x
    reach = contact["reach"]

    # widen the pitch until two landing pads on one track clear each other
    routed = kit.snap_up(reach - gate_x + 2 * half_x + space)
    minimum = kit.snap_up(device.diff.width() + kit.rule("diff.space"))
    name = _unique(layout, name or f"pair_{spec.key()}")
    array = matched_array(kit, layout, devices, spec, "ABBA", dummies, max(minimum, routed), name=f"{name}_array")
    part = Part(layout.create_cell(name), kit)
    cell = part.cell
    cell.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans()))
    x = dict(zip(array.roles, array.offsets))

    # every drain strip and gate contact goes up to met2
    stack = contact["stack"]
    risers = {}
    for role in ("A0", "B0", "B1", "A1"):
        drain_x = x[role] + contact["drain"].center().x
        _pair_via(cell, frame, stack, drain_x, contact["drain_y"])
        if reach > contact["drain"].center().x:
            _segment(cell, kit, frame, "met2", db.DPoint(drain_x, contact["drain_y"]),
                     db.DPoint(x[role] + reach, contact["drain_y"]), width)
        _pair_via(cell, frame, stack, x[role] + gate_x, contact["gate_y"])
        risers[f"{role}.drain"] = (x[role] + reach, contact["drain_y"])
        risers[f"{role}.gate"] = (x[role] + gate_x, contact["gate_y"])

    # A_drain takes the lowest and highest of four tracks and B_drain the two between, so their risers add up alike
    top = max((frame * array.pins["A0_gate"][0][1]).top, contact["gate_y"] + half_y)
    first = kit.snap_up(top + space + half_y)
    step = kit.snap_up(2 * half_y + space)
    levels = [first + index * step for index in range(4)]
    tracks = {
        "A_drain": [("met1", levels[0], ["A0.drain", "B0.gate", "B1.gate"]),
                    ("met2", levels[3], ["B1.gate", "A1.drain"])],
        "B_drain": [("met2", levels[2], ["A0.gate", "B0.drain"]),
                    ("met1", levels[1], ["B0.drain", "B1.drain", "A1.gate"])],
    }
    heights = {}
    for net, lines in tracks.items():
        for layer, level, ends in lines:
            xs = [risers[end][0] for end in ends]
            area = _segment(cell, kit, frame, layer, db.DPoint(min(xs), level), db.DPoint(max(xs), level), width)
            part.pins.setdefault(net, []).append((layer, area))
            for end in ends:
                heights[end] = max(heights.get(end, level), level)
                if layer == "met1":
                    _pair_via(cell, frame, stack, risers[end][0], level)
        [area] = [area for layer, area in part.pins[net] if layer == "met1"]
        label(cell, kit, "met1", net, area.center())
    for end, (riser_x, bottom) in risers.items():
        _segment(cell, kit, frame, "met2", db.DPoint(riser_x, bottom), db.DPoint(riser_x, heights[end]), width)

    # sources on a rail under the row, dummies on a second rail below it
    source = contact["source"]
    lowest = min(min(s.bottom for s in (frame * t for t in device.terminals)), contact["drain_y"] - half_y)
    rail_top = kit.snap(lowest - kit.rule("met1.space"))
    rail = box(x["A0"] + source.left, rail_top - RAIL, x["A1"] + source.right, rail_top)
    for role in ("A0", "B0", "B1", "A1"):
        rect(cell, kit, "met1", frame * box(x[role] + source.left, rail.bottom, x[role] + source.right, source.bottom))
    part.add_pin("S", "met1", frame * rail)
    if dummies:
        ties = [frame * tie for _, tie in array.pins["dummy"]]
        dummy_top = rail.bottom - kit.rule("met1.space")
        dummy_rail = box(ties[0].left, dummy_top - RAIL, ties[-1].right, dummy_top)
        for tie in ties:
            rect(cell, kit, "met1", frame * box(tie.left, dummy_rail.bottom, tie.right, tie.bottom))
        part.add_pin("dummy", "met1", frame * dummy_rail)

    part.array = array
    part.device = device
    part.pitch = array.pitch
    part.pattern = array.pattern
    part.roles = array.roles
    part.offsets = array.offsets
    return part
