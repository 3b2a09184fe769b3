"""PUF row buffer"""

import klayout.db as db

from ...devices import Mos
from ...primitives import PrimitiveError, tap_strip, via_stack
from ...route import via, wire
from ...shapes import Part, box, label, rect

PORTS = ["VDD", "VSS", "IN", "OUT"]
# name, kind and gate side of each device, input stage first
DEVICES = {"M1": ("nfet_01v8", "top"), "M2": ("pfet_01v8", "bottom"),
           "M3": ("nfet_01v8", "top"), "M4": ("pfet_01v8", "bottom")}
STAGES = (("M1", "M2"), ("M3", "M4"))
# row pitch of puf_cell, so that buffers stack beside the column rows
HEIGHT = 3.575
RAIL = 0.30
LINE = 0.20
BUS = 0.26


def _specs(sizes):
    specs = {}
    for name, (kind, gate) in DEVICES.items():
        if name not in sizes:
            raise PrimitiveError(f"puf_rowbuf schematic has no {name}")
        found, w, l, nf = sizes[name]
        if found != kind:
            raise PrimitiveError(f"puf_rowbuf layout draws {name} as {kind}, but the schematic has {found}")
        # Each finger is drawn as a device of its own, because Magic puts the gate contacts of
        # short multi-finger devices on both sides and the stage has one gate line between the rows.
        specs[name] = (Mos(kind, round(w / nf, 6), l, 1, gate), nf)
    extra = sorted(set(sizes) - set(DEVICES))
    if extra:
        raise PrimitiveError(f"puf_rowbuf layout has no place for {', '.join(extra)}")
    return specs


def _layer_box(kit, device, layer, keep):
    layout = device.cell.layout()
    index = layout.find_layer(*kit.layer(layer))
    if index is None:
        return None
    boxes = [shape.bbox().to_dtype(layout.dbu)
             for shape in db.Region(device.cell.begin_shapes_rec(index)).merged().each()]
    boxes = [item for item in boxes if keep(item)]
    if not boxes:
        return None
    result = boxes[0]
    for item in boxes[1:]:
        result = result + item
    return result


def _gate_head(kit, device, layer):
    """The part of a layer on the gate-contact side of the diffusion, in the device's own um."""
    diff = device.diff
    if device.spec.gate == "top":
        return _layer_box(kit, device, layer, lambda item: item.bottom >= diff.top - 1e-6)
    return _layer_box(kit, device, layer, lambda item: item.top <= diff.bottom + 1e-6)


def _poly_head(kit, device):
    layout = device.cell.layout()
    index = layout.find_layer(*kit.layer("poly"))
    poly = db.Region(device.cell.begin_shapes_rec(index)).merged()
    diff = device.diff
    if device.spec.gate == "top":
        window = box(diff.left - 1, diff.top, diff.right + 1, diff.top + 2)
    else:
        window = box(diff.left - 1, diff.bottom - 2, diff.right + 1, diff.bottom)
    return (poly & db.Region(window.to_itype(layout.dbu))).bbox().to_dtype(layout.dbu)


def _stage_gap(kit, nmos, pmos):
    """Smallest distance from the NMOS diffusion top to the PMOS diffusion bottom."""
    gaps = [pmos.diff.bottom - pmos.extent["nwell"].bottom + kit.rule("nwell.space_ndiff"),
            nmos.extent["nsdm"].top - nmos.diff.top + pmos.diff.bottom - pmos.extent["psdm"].bottom]
    for layer, space in (("li", "li.space"), ("licon", "licon.space"), ("mcon", "mcon.space")):
        upper, lower = _gate_head(kit, nmos, layer), _gate_head(kit, pmos, layer)
        if upper is not None and lower is not None:
            gaps.append(upper.top - nmos.diff.top + kit.rule(space) + pmos.diff.bottom - lower.bottom)
    return kit.snap_up(max(gaps))


def build(kit, layout, devices, sizes, name="puf_rowbuf"):
    specs = _specs(sizes)
    space = kit.rule("diff.space")
    implant = kit.rule("implant.enclose_tap")
    loaded = {key: devices.load(layout, spec) for key, (spec, _) in specs.items()}
    part = Part(layout.create_cell(name), kit)
    cell = part.cell
    height = HEIGHT

    # find one finger pitch for both rows
    widest = max(device.diff.width() for device in loaded.values())
    pitch = kit.snap_up(widest + space)
    reach = max(max(-device.cell.dbbox().left, device.cell.dbbox().right) for device in loaded.values())

    # stack each stage: NMOS on the VSS rail side, PMOS on the VDD rail side
    tap_top = RAIL / 2
    ntap_bottom = height - RAIL / 2
    plan = {}
    for nname, pname in STAGES:
        nmos, pmos = loaded[nname], loaded[pname]
        n_bottom = kit.snap_up(max(tap_top + space,
                                   tap_top + implant + nmos.diff.bottom - nmos.extent["nsdm"].bottom))
        n_top = n_bottom + nmos.diff.height()
        p_bottom = n_top + _stage_gap(kit, nmos, pmos)
        p_top = p_bottom + pmos.diff.height()
        if p_top > ntap_bottom - space + 1e-9 or \
                p_top + pmos.extent["psdm"].top - pmos.diff.top > ntap_bottom - implant + 1e-9:
            raise PrimitiveError(f"{nname} and {pname} need {p_top + space + RAIL / 2:.3f} um, more than the "
                                 f"{height:g} um row pitch; use narrower fingers")
        plan[nname] = n_bottom - nmos.diff.bottom
        plan[pname] = p_bottom - pmos.diff.bottom

    # start the output stage one pitch right of the input stage
    first = kit.snap_up(reach)
    counts = {key: nf for key, (_, nf) in specs.items()}
    starts = {}
    x = first
    for stage in STAGES:
        for key in stage:
            starts[key] = x
        x += max(counts[key] for key in stage) * pitch
    last = x - pitch
    width = kit.snap_up(last + reach)

    # place the fingers, every other one mirrored so that drains face drains
    rows = {}
    for key, (spec, nf) in specs.items():
        rows[key] = []
        for index in range(nf):
            x = starts[key] + index * pitch
            flipped = index % 2 == 1
            trans = db.DTrans(db.DTrans.M90, x, plan[key]) if flipped else db.DTrans(x, plan[key])
            cell.insert(db.DCellInstArray(loaded[key].cell.cell_index(), trans))
            rows[key].append((x, flipped))

    def terminal(key, x, flipped, side):
        terminals = loaded[key].terminals
        shape = terminals[-1 if (side == "drain") != flipped else 0]
        if flipped:
            shape = box(-shape.right, shape.bottom, -shape.left, shape.top)
        return shape.moved(x, plan[key])

    # draw taps and rails on the cell edges, so that mirrored neighbours share them
    inset = kit.rule("nwell.enclose_ntap")
    for kind, net, y in (("ptap", "VSS", 0.0), ("ntap", "VDD", height)):
        strip = tap_strip(kit, layout, kind, width - 2 * inset, net, RAIL, name=f"{name}_{kind}")
        cell.insert(db.DCellInstArray(strip.cell.cell_index(), db.DTrans(inset, y - RAIL / 2)))
        rail = box(0, y - RAIL / 2, width, y + RAIL / 2)
        rect(cell, kit, "met1", rail)
        label(cell, kit, "met1", net, rail.center())
        part.pins[net] = [("met1", rail)]

    # cover the cell with wells and implants
    nmos_keys = [nname for nname, _ in STAGES]
    pmos_keys = [pname for _, pname in STAGES]
    nwell_bottom = min(plan[key] + loaded[key].extent["nwell"].bottom for key in pmos_keys)
    rect(cell, kit, "nwell", box(0, nwell_bottom, width, height + RAIL / 2 + inset))
    rect(cell, kit, "nsdm", box(0, min(plan[key] + loaded[key].extent["nsdm"].bottom for key in nmos_keys),
                                width, max(plan[key] + loaded[key].extent["nsdm"].top for key in nmos_keys)))
    rect(cell, kit, "psdm", box(0, min(plan[key] + loaded[key].extent["psdm"].bottom for key in pmos_keys),
                                width, max(plan[key] + loaded[key].extent["psdm"].top for key in pmos_keys)))

    # tie sources to the rails
    for key in nmos_keys:
        for x, flipped in rows[key]:
            source = terminal(key, x, flipped, "source")
            rect(cell, kit, "met1", box(source.left, RAIL / 2 - 0.05, source.right, source.bottom + 0.1))
    for key in pmos_keys:
        for x, flipped in rows[key]:
            source = terminal(key, x, flipped, "source")
            rect(cell, kit, "met1", box(source.left, source.top - 0.1, source.right, height - RAIL / 2 + 0.05))

    # join each stage's gates between the rows
    # The NMOS and PMOS poly heads and their npc end a few nm apart, under the spacing rules, so the
    # gaps are filled, one grid step into each side so that the pieces merge.
    lines = {}
    for nname, pname in STAGES:
        nmos, pmos = loaded[nname], loaded[pname]
        bottom = plan[nname] + nmos.gates[0].bottom
        top = plan[pname] + pmos.gates[0].top
        xs = [x for x, _ in rows[nname] + rows[pname]]
        lines[nname] = box(min(xs) + nmos.gates[0].left, bottom, max(xs) + nmos.gates[0].right, top)
        for layer in ("poly", "npc"):
            upper = _poly_head(kit, nmos) if layer == "poly" else _gate_head(kit, nmos, layer)
            lower = _poly_head(kit, pmos) if layer == "poly" else _gate_head(kit, pmos, layer)
            if upper is None or lower is None:
                continue
            gap_bottom = plan[nname] + upper.top
            gap_top = plan[pname] + lower.bottom
            if gap_top <= gap_bottom + 1e-9:
                continue
            left, right = max(upper.left, lower.left), min(upper.right, lower.right)
            for x, flipped in rows[nname]:
                if (x, flipped) not in rows[pname]:
                    continue
                span = (-right, -left) if flipped else (left, right)
                rect(cell, kit, layer, box(x + span[0], gap_bottom - kit.grid, x + span[1], gap_top + kit.grid))

    # run the input line out to the left edge
    (input_n, _), (output_n, _) = STAGES
    line_in = lines[input_n]
    line_in = box(0, line_in.bottom, line_in.right, line_in.top)
    rect(cell, kit, "met1", line_in)
    label(cell, kit, "met1", "IN", db.DPoint(0.2, line_in.center().y))
    part.pins["IN"] = [("met1", line_in)]

    # land one via on each drain strip
    def landing(key, finger):
        return terminal(key, *finger, "drain").center()

    y_n = {key: landing(key, rows[key][0]).y for key in nmos_keys}
    y_p = {key: landing(key, rows[key][0]).y for key in pmos_keys}

    def drains(nname, pname, bar_y):
        points = []
        for key in (nname, pname):
            for finger in rows[key]:
                point = landing(key, finger)
                via(cell, kit, point, "met1", "met2")
                if abs(point.y - bar_y) > 1e-6:
                    wire(cell, kit, "met2", point, db.DPoint(point.x, bar_y), LINE)
                points.append(point.x)
        return min(points), max(points)

    # bring the input stage drains onto a bar over the NMOS row, then up onto the output gate line
    (_, input_p), (_, output_p) = STAGES
    mid_y = y_n[input_n]
    mid_left, _ = drains(input_n, input_p, mid_y)
    pad = via_stack(kit, layout, "met1", "met2").pins["met2"][0][1]
    first_out = min(landing(key, rows[key][0]).x for key in (output_n, output_p))
    lowest = line_in.right + kit.rule("met1.space") + pad.width() / 2
    highest = first_out - pad.width() - kit.rule("met2.space")
    if lowest > highest + 1e-9:
        raise PrimitiveError("no room between the two stages for the via of the inner node inb")
    via_x = kit.snap((lowest + highest) / 2)
    gate_line = lines[output_n]
    gate_line = box(via_x - pad.width() / 2, gate_line.bottom, gate_line.right, gate_line.top)
    rect(cell, kit, "met1", gate_line)
    gate_point = db.DPoint(via_x, gate_line.center().y)
    via(cell, kit, gate_point, "met1", "met2")
    wire(cell, kit, "met2", db.DPoint(mid_left, mid_y), db.DPoint(via_x, mid_y), BUS)
    wire(cell, kit, "met2", db.DPoint(via_x, mid_y), gate_point, LINE)

    # bring the output stage drains onto a bar over the PMOS row, out to the right edge
    out_y = y_p[output_p]
    out_left, _ = drains(output_n, output_p, out_y)
    bar = box(out_left - BUS / 2, out_y - BUS / 2, width, out_y + BUS / 2)
    rect(cell, kit, "met2", bar)
    label(cell, kit, "met2", "OUT", db.DPoint(width - 0.2, out_y))
    part.pins["OUT"] = [("met2", bar)]

    part.size = (width, height)
    return part
