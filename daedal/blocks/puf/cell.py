"""PUF current cell"""

import klayout.db as db

from ...devices import Mos
from ...primitives import PrimitiveError, current_mirror, tap_strip
from ...route import via, wire
from ...shapes import Part, box, label, rect

PORTS = ["VDD", "VSS", "VLOOP", "ROW", "BL"]
RAIL = 0.30
BUS = 0.32
LINE = 0.20
# second-metal supply tracks, right of M1's drain strip, and the centre spacing they need from the loop ground
SUPPLY_OFFSETS = {"VSS": 0.3, "VDD": 0.86}
TRACK_PITCH = 0.46


def _place(cell, device, x, y):
    cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(x, y)))
    return {
        "gate": device.gates[0].moved(x, y),
        "left": device.terminals[0].moved(x, y),
        "right": device.terminals[-1].moved(x, y),
        "diff": device.diff.moved(x, y),
        "nsdm": device.extent["nsdm"].moved(x, y),
    }


def _specs(sizes):
    specs = {}
    for name in ("M1", "M2", "M3", "M4", "M5", "M6"):
        if name not in sizes:
            raise PrimitiveError(f"puf_cell schematic has no {name}")
        kind, w, l, nf = sizes[name]
        if nf != 1:
            raise PrimitiveError(f"puf_cell layout draws single-finger devices; {name} has nf={nf}")
        specs[name] = Mos(kind, w, l, nf, "bottom" if kind.startswith("p") else "top")
    if len({specs[name] for name in ("M3", "M4", "M5")}) != 1:
        raise PrimitiveError("puf_cell layout needs M3, M4 and M5 of one size, as one mirror")
    return specs


def build(kit, layout, devices, sizes, name="puf_cell"):
    specs = _specs(sizes)
    space = kit.rule("diff.space")
    m1, m2, m6 = (devices.load(layout, specs[key]) for key in ("M1", "M2", "M6"))
    part = Part(layout.create_cell(name), kit)
    cell = part.cell

    # vertical plan from the bottom rail up
    tap_top = RAIL / 2
    implant = kit.rule("implant.enclose_tap")
    lowest = max(tap_top + space, tap_top + 2 * implant)
    gate_y = kit.snap_up(lowest + max(d.gates[0].bottom - d.diff.bottom for d in (m1, m2, m6)))
    gate_top = gate_y + m1.gates[0].height()
    row_bottom = kit.snap_up(gate_top + kit.rule("met1.space") + 0.01)
    row_top = row_bottom + 0.26
    bus_bottom = kit.snap_up(row_top + kit.rule("met1.space") + 0.01)
    bus_top = bus_bottom + BUS

    # PMOS mirror, gates facing down onto the bus
    mirror = current_mirror(kit, layout, devices, specs["M3"], 3, name=f"{name}_pmirror")
    pmos = mirror.device
    pmos_y = bus_top - pmos.gates[0].top
    pmos_x = kit.snap_up(0.44 - pmos.terminals[0].left)
    cell.insert(db.DCellInstArray(mirror.cell.cell_index(), db.DTrans(pmos_x, pmos_y)))
    p_left = [pmos.terminals[0].moved(pmos_x + dx, pmos_y) for dx in mirror.offsets]
    p_right = [pmos.terminals[-1].moved(pmos_x + dx, pmos_y) for dx in mirror.offsets]
    p_gate = pmos.gates[0]
    pmos_top = pmos_y + pmos.diff.top
    pmos_implant = pmos_y + pmos.extent["psdm"].top

    # NMOS row, gate contacts on one line
    x1 = pmos_x + pmos.terminals[0].center().x - m1.terminals[0].center().x
    d1 = _place(cell, m1, x1, gate_y - m1.gates[0].bottom)
    x2 = kit.snap_up(d1["diff"].right + space + 0.05 - m2.diff.left)

    # keep the loop-ground track, halfway between the M1 and M2 sources, clear of the VDD track
    vdd_x = kit.snap(d1["left"].right + SUPPLY_OFFSETS["VDD"])
    vloop_min = vdd_x + TRACK_PITCH
    x2 = max(x2, kit.snap_up(2 * vloop_min - d1["right"].right - m2.terminals[0].left))
    d2 = _place(cell, m2, x2, gate_y - m2.gates[0].bottom)
    x6 = pmos_x + mirror.offsets[2] + pmos.terminals[-1].center().x - m6.terminals[0].center().x
    d6 = _place(cell, m6, x6, gate_y - m6.gates[0].bottom)
    if d6["diff"].left < d2["diff"].right + space - 1e-9:
        raise PrimitiveError("M6 does not fit beside M2 under the PMOS mirror; widen the mirror pitch")

    # taps and rails
    ntap_bottom = kit.snap_up(max(pmos_top + space, pmos_implant + implant))
    height = kit.snap_up(ntap_bottom + RAIL / 2)
    bl_x = d6["right"].center().x
    width = kit.snap_up(bl_x + 0.13 + kit.rule("met2.space") / 2 + 0.02)
    inset = kit.rule("nwell.enclose_ntap")
    # rails sit on the cell edge, so a mirrored neighbour lays the same contacts on them
    for kind, net, y in (("ptap", "VSS", 0.0), ("ntap", "VDD", height)):
        strip = tap_strip(kit, layout, kind, width - 2 * inset, net, RAIL, name=f"{name}_{kind}")
        cell.insert(db.DCellInstArray(strip.cell.cell_index(), db.DTrans(inset, y - RAIL / 2)))
        rail = box(0, y - RAIL / 2, width, y + RAIL / 2)
        rect(cell, kit, "met1", rail)
        label(cell, kit, "met1", net, rail.center())
        part.pins[net] = [("met1", rail)]

    # wells and implants across the cell so that stacked cells merge
    nwell_bottom = min(pmos_y + pmos.extent["nwell"].bottom, ntap_bottom)
    rect(cell, kit, "nwell", box(0, nwell_bottom, width, height + RAIL / 2 + inset))
    n_implants = [d["nsdm"] for d in (d1, d2, d6)]
    rect(cell, kit, "nsdm", box(0, min(b.bottom for b in n_implants), width, max(b.top for b in n_implants)))
    rect(cell, kit, "psdm", box(0, pmos_y + pmos.extent["psdm"].bottom, width, pmos_implant))

    # gate lines
    rect(cell, kit, "met1", box(d1["gate"].left, gate_y, d2["gate"].right, gate_top))
    rect(cell, kit, "met1", box(p_gate.left + pmos_x, bus_bottom,
                                p_gate.right + pmos_x + mirror.offsets[2], bus_top))

    # diodes: M1 drain to its gate, M4 drain to the bus
    ng = d1["left"]
    rect(cell, kit, "met1", box(ng.left, ng.top - 0.14, d1["gate"].left + 0.03, gate_top))
    pg = p_right[1]
    rect(cell, kit, "met1", box(pg.left, bus_top - 0.1, pg.right, pg.bottom + 0.14))

    # PMOS sources up to the rail
    for source in (p_right[0], p_left[1], p_left[2]):
        rect(cell, kit, "met1", box(source.left, source.top - 0.1, source.right, height - RAIL / 2 + 0.05))

    # loop ground between M1 and M2
    bridge_bottom = max(d1["right"].bottom, d2["left"].bottom)
    bridge_top = min(d1["right"].top, d2["left"].top)
    if bridge_top - bridge_bottom < BUS:
        raise PrimitiveError("M1 and M2 source strips overlap too little for the loop-ground via")
    bridge = box(d1["right"].left, bridge_bottom, d2["left"].right, bridge_bottom + BUS)
    rect(cell, kit, "met1", bridge)
    vloop_x = kit.snap((d1["right"].right + d2["left"].left) / 2)

    # row enable up to the row line
    rect(cell, kit, "met1", box(d6["gate"].left, gate_y, d6["gate"].right, row_top))
    row = box(0, row_bottom, width, row_top)
    rect(cell, kit, "met1", row)
    label(cell, kit, "met1", "ROW", db.DPoint(width / 2, row.center().y))
    part.pins["ROW"] = [("met1", row)]

    # second-metal links: ng, pg and the output branch
    def landing(strip):
        y = strip.bottom + BUS / 2 + 0.02
        if strip.top - strip.bottom < BUS + 0.04:
            y = strip.center().y
        return db.DPoint(strip.center().x, y)

    for upper, lower in ((p_left[0], ng), (p_right[2], d6["left"])):
        top_point, bottom_point = landing(upper), landing(lower)
        via(cell, kit, top_point, "met1", "met2")
        via(cell, kit, bottom_point, "met1", "met2")
        if abs(top_point.x - bottom_point.x) > 1e-6:
            raise PrimitiveError("second-metal link is not straight; the strips do not line up")
        wire(cell, kit, "met2", top_point, bottom_point, LINE)

    drain2 = landing(d2["right"])
    bus_point = db.DPoint(drain2.x, (bus_bottom + bus_top) / 2)
    via(cell, kit, drain2, "met1", "met2")
    via(cell, kit, bus_point, "met1", "met2")
    wire(cell, kit, "met2", drain2, bus_point, LINE)

    # full-height tracks: loop ground, bitline, supplies
    tracks = {"VLOOP": (vloop_x, (bridge.bottom + bridge.top) / 2),
              "BL": (bl_x, landing(d6["right"]).y),
              "VSS": (kit.snap(ng.right + SUPPLY_OFFSETS["VSS"]), 0.0),
              "VDD": (kit.snap(ng.right + SUPPLY_OFFSETS["VDD"]), height)}
    for net, (x, y) in tracks.items():
        via(cell, kit, db.DPoint(x, y), "met1", "met2", vertical=net not in ("VDD", "VSS"))
        track = box(x - LINE / 2 - (0.04 if net in ("VDD", "VSS") else 0), 0,
                    x + LINE / 2 + (0.04 if net in ("VDD", "VSS") else 0), height)
        rect(cell, kit, "met2", track)
        if net in ("VLOOP", "BL"):
            label(cell, kit, "met2", net, db.DPoint(x, y))
            part.pins[net] = [("met2", track)]
        part.pins.setdefault(net + "_track", []).append(("met2", track))

    part.size = (width, height)
    return part
