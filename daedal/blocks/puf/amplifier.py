"""PUF sense amplifier"""

import klayout.db as db

from ...devices import Mos
from ...primitives import PrimitiveError, guard_ring, matched_array, tap_strip, via_stack
from ...shapes import Part, box, label, rect

PORTS = ["VDD", "VSS", "INL", "INR", "EQ", "SAEN", "OUT", "OUTB"]
WIDTH = 16.0
# polarity and gate side of each device drawn alone; MIRRORED names the right-hand partner drawn as its mirror image
SINGLES = {
    "M1": ("n", "bottom"), "M3": ("n", "bottom"), "M8": ("n", "top"), "M9": ("n", "bottom"),
    "M5": ("p", "bottom"), "M12": ("n", "top"), "M13": ("p", "bottom"),
    "M20": ("n", "top"), "M22": ("n", "top"), "M24": ("p", "bottom"), "M25": ("n", "top"),
}
MIRRORED = {"M1": "M2", "M3": "M4", "M8": "M10", "M9": "M11", "M20": "M21", "M22": "M23", "M24": "M26",
            "M25": "M27"}
# devices A and B, polarity, gate side and finger order of each matched row, a dummy at each end.
# The latch rows are AABB, B the mirror image of A. In an ABBA latch row one net of each mirror pair takes the
# outer strips and its partner the inner ones, and their unequal wiring loads decided the extracted latch
# against a 0.2 uA input. Over these few microns that matters far more than cancelling a gradient.
ROWS = {"input": ("M6", "M7", "p", "top", "ABBA"), "stage": ("M14", "M15", "p", "top", "AABB"),
        "cross_p": ("M16", "M17", "p", "bottom", "AABB"), "cross_n": ("M18", "M19", "n", "top", "AABB")}
CORE = ("diff", "poly", "li", "met1")

RAIL = 0.6
TAP = 0.3
TAP_INSET = 0.2
VDD_RAIL = 0.48
RING_TAP = 0.3
LINE = 0.2
BAR = 0.26
TRUNK = 0.34
TIE = 0.3
EDGE_STRAP = (0.1, 0.3)
MARGIN = 0.02
OVERLAP = 0.05
# clearance of a device's diffusion, poly and local interconnect from the ring's tap, over difftap.3 and li.3
RING_CLEARANCE = 0.3
# clearance between the cores of two rows whose gate contacts face each other, over poly.2
ROW_GAP = 0.25
# diffusion gap between M8 and M12, wide enough for the p and q bars between them
LOAD_GAP = 0.4
# pitch of the p, q and tail bars across the input pair's fingers
INPUT_BAR_PITCH = 0.6
LANDING_STEP = 1.0
# npc.2, which the kit table does not carry
NPC_SPACE = 0.27


def specs(kit, sizes):
    """The device of every single slot and every row, checked against the netlist's sizes."""
    expected = set(SINGLES) | set(MIRRORED.values())
    for first, second, *_ in ROWS.values():
        expected |= {first, second}
    missing = sorted(expected - set(sizes), key=lambda name: int(name[1:]))
    if missing:
        raise PrimitiveError(f"puf_sa schematic has no {', '.join(missing)}")
    extra = sorted(set(sizes) - expected)
    if extra:
        raise PrimitiveError(f"puf_sa layout has no place for {', '.join(extra)}")

    def kind_of(name, polarity):
        kind = sizes[name][0]
        found = kit.devices[kind].polarity if kind in kit.devices else None
        if found != polarity:
            raise PrimitiveError(f"puf_sa layout draws {name} as {'a PMOS' if polarity == 'p' else 'an NMOS'} "
                                 f"device, but the schematic has {kind}")
        return kind

    drawn = {}
    for name, (polarity, gate) in SINGLES.items():
        kind = kind_of(name, polarity)
        _, w, l, nf = sizes[name]
        if nf != 1:
            raise PrimitiveError(f"puf_sa layout draws {name} as a single-finger device; the netlist has nf={nf}")
        drawn[name] = Mos(kind, w, l, 1, gate)
        partner = MIRRORED.get(name)
        if partner:
            kind_of(partner, polarity)
            if sizes[partner] != sizes[name]:
                raise PrimitiveError(f"puf_sa layout draws {partner} as the mirror image of {name}, so both need "
                                     f"one size; the netlist has {sizes[name][1:]} and {sizes[partner][1:]}")
    for row, (first, second, polarity, gate, pattern) in ROWS.items():
        kind = kind_of(first, polarity)
        kind_of(second, polarity)
        _, w, l, nf = sizes[first]
        if sizes[second] != sizes[first]:
            raise PrimitiveError(f"puf_sa layout draws {first} and {second} as one matched row, so both need one "
                                 f"size; the netlist has {sizes[first][1:]} and {sizes[second][1:]}")
        if nf != 2:
            raise PrimitiveError(f"puf_sa layout draws {first} and {second} as two single-finger halves each "
                                 f"({pattern}); the netlist has nf={nf}")
        drawn[row] = Mos(kind, round(w / nf, 6), l, 1, gate)
    return drawn


def _extent(kit, device, layers):
    layout = device.cell.layout()
    found = db.DBox()
    for name in layers:
        index = layout.find_layer(*kit.layer(name))
        if index is not None:
            found += device.cell.dbbox_per_layer(index)
    return found


class _Placed:
    """One device instance, unmirrored, in the amplifier's um."""

    def __init__(self, kit, device, x, y):
        self.device = device
        self.x, self.y = x, y
        self.strips = [strip.moved(x, y) for strip in device.terminals]
        self.gate = device.gates[0].moved(x, y)
        for extra in device.gates[1:]:
            self.gate += extra.moved(x, y)
        self.diff = device.diff.moved(x, y)
        self.core = _extent(kit, device, CORE).moved(x, y)

    @property
    def left(self):
        return self.strips[0]

    @property
    def right(self):
        return self.strips[-1]


class _Row:
    """A matched row placed in the amplifier, its pins in the amplifier's um."""

    def __init__(self, array, x, y):
        self.array = array
        self.x, self.y = x, y
        self.device = array.device

    def pin(self, name):
        return self.array.pins[name][0][1].moved(self.x, self.y)

    def gate(self, role):
        return self.pin(f"{role}_gate")

    def strip(self, role, side):
        return self.pin(f"{role}_{side}")

    def ties(self):
        return [tie.moved(self.x, self.y) for _, tie in self.array.pins["dummy"]]

    @property
    def diff(self):
        offsets, diff = self.array.offsets, self.device.diff
        return box(self.x + offsets[0] + diff.left, self.y + diff.bottom, self.x + offsets[-1] + diff.right,
                   self.y + diff.top)

    def core(self, kit):
        offsets, core = self.array.offsets, _extent(kit, self.device, CORE)
        return box(self.x + offsets[0] + core.left, self.y + core.bottom, self.x + offsets[-1] + core.right,
                   self.y + core.top)


class _Amplifier:
    # The cell is drawn downwards from its top edge at y = 0, then moved up onto a bottom edge at y = 0.
    def __init__(self, kit, layout, devices, drawn, name):
        self.kit = kit
        self.layout = layout
        self.devices = devices
        self.drawn = drawn
        self.name = name
        self.part = Part(layout.create_cell(name), kit)
        self.cell = self.part.cell
        self.width = WIDTH
        self.centre = WIDTH / 2
        self.space = max(kit.rule("met1.space"), kit.rule("met2.space"))
        self.stacks = {}
        self.interior = []

    def mirror(self, area):
        return box(2 * self.centre - area.right, area.bottom, 2 * self.centre - area.left, area.top)

    def rect(self, layer, area, both=False):
        rect(self.cell, self.kit, layer, area)
        if both:
            rect(self.cell, self.kit, layer, self.mirror(area))
        return area

    def hbar(self, layer, x0, x1, y, height, both=False):
        left, right = sorted((x0, x1))
        return self.rect(layer, box(left, y - height / 2, right, y + height / 2), both)

    def vbar(self, layer, x, y0, y1, width, both=False):
        bottom, top = sorted((y0, y1))
        return self.rect(layer, box(x - width / 2, bottom, x + width / 2, top), both)

    def stack(self, bottom, top, vertical=True):
        key = (bottom, top, vertical)
        if key not in self.stacks:
            self.stacks[key] = via_stack(self.kit, self.layout, bottom, top, vertical=vertical)
        return self.stacks[key]

    def pad(self, bottom, top, layer, vertical=True):
        return self.stack(bottom, top, vertical).pins[layer][0][1]

    def via(self, x, y, bottom, top, vertical=True, both=False):
        index = self.stack(bottom, top, vertical).cell.cell_index()
        self.cell.insert(db.DCellInstArray(index, db.DTrans(x, y)))
        if both:
            self.cell.insert(db.DCellInstArray(index, db.DTrans(2 * self.centre - x, y)))

    def extend(self, strip, y, both=False):
        return self.rect("met1", box(strip.left, min(strip.bottom, y), strip.right, max(strip.top, y)), both)

    def device(self, name):
        return self.devices.load(self.layout, self.drawn[name])

    def core(self, device):
        return _extent(self.kit, device, CORE)

    def npc(self, device):
        return _extent(self.kit, device, ("npc",))

    def place(self, name, x, y, both=True):
        device = self.device(name)
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(x, y)))
        if both:
            self.cell.insert(db.DCellInstArray(device.cell.cell_index(),
                                               db.DTrans(db.DTrans.M90, 2 * self.centre - x, y)))
        placed = _Placed(self.kit, device, x, y)
        if SINGLES[name][0] == "p":
            self.interior.append((name, placed.core))
        return placed

    def make_row(self, key, pitch=None):
        return matched_array(self.kit, self.layout, self.devices, self.drawn[key], ROWS[key][4], 1, pitch,
                             name=f"{self.name}_{key}")

    def row_x(self, array):
        return self.kit.snap(self.centre - (array.offsets[0] + array.offsets[-1]) / 2)

    def put_row(self, key, array, y):
        x = self.row_x(array)
        if abs(x + (array.offsets[0] + array.offsets[-1]) / 2 - self.centre) > 1e-6:
            raise PrimitiveError(f"the {ROWS[key][0]} row cannot be centred on the {self.kit.grid:g} um grid")
        self.cell.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans(x, y)))
        row = _Row(array, x, y)
        if ROWS[key][2] == "p":
            self.interior.append((ROWS[key][0], row.core(self.kit)))
        return row

    def join_npc(self, first, second):
        """Fill the gap between the nitride openings of two neighbouring gate contacts."""
        spans = []
        for placed in (first, second):
            found = self.npc(placed.device)
            if found.empty():
                return
            spans.append(found.moved(placed.x, placed.y))
        left, right = sorted(spans, key=lambda area: area.left)
        bottom, top = max(left.bottom, right.bottom), min(left.top, right.top)
        if 0 < right.left - left.right < NPC_SPACE and top > bottom:
            grid = self.kit.grid
            self.rect("npc", box(left.right - grid, bottom, right.left + grid, top), both=True)

    def track_reach(self, array):
        """Half length of the gate tracks over a row, from the centre line."""
        middle = (array.offsets[0] + array.offsets[-1]) / 2
        pad = self.pad("met1", "met2", "met2", vertical=False)
        return max(abs(array.pins[f"{role}_gate"][0][1].center().x - middle) for role in ("A0", "A1")) \
            + max(pad.width(), array.pins["A0_gate"][0][1].width()) / 2

    def crossing_half(self):
        """Half width of the first-metal jumper where two tracks cross at the centre line."""
        pad = self.pad("met1", "met2", "met2", vertical=False)
        step = self.kit.snap_up(self.kit.rule("met2.width") / 2 + self.space + pad.width() / 2)
        return step + self.pad("met1", "met2", "met1", vertical=False).width() / 2

    def crossing(self, upper_y, lower_y, upper_end, lower_end):
        """Two second-metal tracks that swap heights at the centre line, each the mirror image of the other.

        The net of the upper track on the left goes on along the lower track on the right through a first-metal
        jumper, and the net of the lower track on the left jogs up in second metal. upper_end and lower_end are
        the outer ends of the two tracks on the left."""
        c, space = self.centre, self.space
        jog = self.kit.rule("met2.width")
        pad = self.pad("met1", "met2", "met1", vertical=False)
        step = self.kit.snap_up(jog / 2 + space + self.pad("met1", "met2", "met2", vertical=False).width() / 2)
        if upper_y - lower_y < BAR + space - 1e-9:
            raise PrimitiveError("the crossing tracks are closer than one bar and a space")

        # draw the net that jogs up at the centre line
        self.hbar("met2", lower_end, c + jog / 2, lower_y, BAR)
        self.vbar("met2", c, lower_y, upper_y, jog)
        self.hbar("met2", c - jog / 2, 2 * c - upper_end, upper_y, BAR)

        # draw the net that jumps under it
        self.hbar("met2", upper_end, c - step, upper_y, BAR)
        self.hbar("met2", c + step, 2 * c - lower_end, lower_y, BAR)
        self.via(c - step, upper_y, "met1", "met2", vertical=False)
        self.via(c + step, lower_y, "met1", "met2", vertical=False)
        self.hbar("met1", c - step, c + pad.height() / 2, upper_y, pad.height())
        self.vbar("met1", c, lower_y, upper_y, pad.height())
        self.hbar("met1", c - pad.height() / 2, c + step, lower_y, pad.height())

    def ring_landing(self, x, y, vertical):
        self.via(x, y, "li", "met1", vertical=vertical)

    def build(self):
        self.plan()
        self.inputs()
        self.preamplifier()
        self.latch()
        self.reset()
        self.finish()
        return self.part

    def plan(self):
        kit, space = self.kit, self.space
        up = kit.snap_up
        self.implant = kit.rule("implant.enclose_tap")
        self.diff_space = kit.rule("diff.space")
        self.well_ring = up(max(kit.rule("nwell.enclose_ntap"), (kit.rule("nwell.width") - RING_TAP) / 2))
        inset = up(kit.rule("nwell.space") / 2)
        self.ring_left = up(inset + self.well_ring + RING_TAP)
        self.ring_right = self.width - self.ring_left

        # draw the rows; both cross pairs take one pitch so that their gates line up, wide enough for the
        # x and y tracks to cross between the two inner gate columns
        self.arrays = {key: self.make_row(key) for key in ("input", "stage")}
        narrow = [self.make_row(key) for key in ("cross_p", "cross_n")]
        column = max(min(array.pins["A0_gate"][0][1].width() for array in narrow),
                     self.pad("met1", "met2", "met1").width()) / 2
        pitch = up(max(max(array.pitch for array in narrow),
                       2 * (self.crossing_half() + kit.rule("met1.space") + column)))
        self.arrays.update({key: self.make_row(key, pitch) for key in ("cross_p", "cross_n")})
        self.track_step = up(BAR / 2 + space + max(BAR, self.pad("met1", "met2", "met2").height()) / 2)

        # keep the centre line for the VSS and SAEN drops, with the p and q trunks beside them
        half3 = max(self.pad("met1", "met3", "met3").width(), TRUNK) / 2
        self.trunk = up(2 * half3 + kit.rule("met3.space") + MARGIN)
        self.eq_x = up(max(LINE / 2 + space + self.pad("met1", "met3", "met2", False).width() / 2,
                           self.device("M3").diff.right + self.diff_space / 2) + MARGIN)

        # bring INL and INR down just outside the input pair's gate tracks
        self.inlet = up(self.track_reach(self.arrays["input"]) + LINE / 2 + space + MARGIN)

        # run p and q over the input pair midway between an INL and an INR finger, where both gates are equally
        # near; over the centre or over a dummy one input would couple more than the other
        offsets = self.arrays["input"].offsets
        self.feed = kit.snap((offsets[0] + offsets[-1]) / 2 - (offsets[1] + offsets[2]) / 2)

    def inputs(self):
        kit, c, space = self.kit, self.centre, self.space
        snap, up = kit.snap, kit.snap_up
        width = self.width

        # draw the top VSS rail
        self.supply_rail("VSS", -RAIL, "ptap", "top")
        tap_bottom = -RAIL / 2 - TAP / 2
        psdm_bottom = tap_bottom - self.implant
        self.nsdm_top = psdm_bottom

        # place the bitline loads and discharge switches, sources up to the rail
        m1, m3 = self.device("M1"), self.device("M3")
        a3 = self.eq_x
        a1 = up(a3 + m3.diff.right + self.diff_space + MARGIN - m1.diff.left)
        top = snap(min(tap_bottom - self.diff_space - OVERLAP,
                       min(psdm_bottom - (d.extent["nsdm"].top - d.diff.top) for d in (m1, m3))))
        load = self.place("M1", c - a1, top - m1.diff.top)
        discharge = self.place("M3", c - a3, top - m3.diff.top)
        self.join_npc(load, discharge)
        for strip in (load.left, discharge.right):
            self.extend(strip, -RAIL / 2, both=True)

        # join the INL drains and the INL trunk
        inl_y = snap((top + max(load.diff.bottom, discharge.diff.bottom)) / 2)
        for strip in (load.right, discharge.left):
            self.via(strip.center().x, inl_y, "met1", "met2", both=True)
        ends = [load.right.center().x, discharge.left.center().x, c - self.inlet]
        self.hbar("met2", min(ends), max(ends), inl_y, BAR, both=True)

        # draw the EQ line over the discharge gates
        eq_y = discharge.gate.center().y
        self.via(c - a3, eq_y, "met1", "met3", vertical=False, both=True)
        self.hbar("met1", c - a3, c + a3, eq_y, discharge.gate.height())
        line = self.hbar("met3", 0, width, eq_y, TRUNK)
        label(self.cell, kit, "met3", "EQ", line.center())
        self.part.pins["EQ"] = [("met3", line)]

        # place the upper preamplifier loads and the equaliser, gates up
        m8, m12 = self.device("M8"), self.device("M12")
        eq_pad = self.pad("met1", "met3", "met2", vertical=False)
        ceiling = min(min(p.core.bottom for p in (load, discharge)) - ROW_GAP, eq_y - eq_pad.height() / 2 - space,
                      min(self.npc(p.device).bottom + p.y for p in (load, discharge)) - NPC_SPACE)
        u8 = up(m12.diff.right + LOAD_GAP + MARGIN - m8.diff.left)
        upper = self.place("M8", c - u8, snap(ceiling - max(self.core(m8).top, self.npc(m8).top)))
        equaliser = self.place("M12", c, snap(ceiling - max(self.core(m12).top, self.npc(m12).top)), both=False)
        if upper.core.left < TAP_INSET:
            raise PrimitiveError(f"M8 and M10 need {2 * (c - upper.core.left):.3f} um, more than the "
                                 f"{width:g} um width")
        self.vbar("met1", c, eq_y, equaliser.gate.top - OVERLAP, equaliser.gate.width())

        # join p from M8 and M12, and take it out on third metal to the p trunk
        bar1 = max(BAR, self.pad("met1", "met3", "met1").height())
        p_y = snap(min(upper.diff.bottom, equaliser.diff.bottom) - space - bar1 / 2)
        self.hbar("met1", upper.right.left, equaliser.left.right, p_y, bar1, both=True)
        for strip in (upper.right, equaliser.left):
            self.extend(strip, p_y, both=True)
        landing = self.pad("met1", "met3", "met1").width() / 2
        if not upper.right.left + landing <= c - self.trunk <= equaliser.left.right - landing:
            raise PrimitiveError("the p trunk does not land on the bar between M8 and M12")
        self.via(c - self.trunk, p_y, "met1", "met3", both=True)
        self.hbar("met3", c - self.feed - TRUNK / 2, c - self.trunk, p_y, TRUNK, both=True)

        # place the lower loads under M8, and join their sources on the VSS bar
        vss_y = snap(p_y - bar1 - space)
        m9 = self.device("M9")
        lower = self.place("M9", snap(upper.left.center().x - m9.terminals[0].center().x),
                           snap(vss_y - bar1 / 2 - space - m9.diff.top))
        self.hbar("met1", lower.right.left, 2 * c - lower.right.left, vss_y, bar1)
        self.extend(lower.right, vss_y, both=True)
        self.rect("met1", box(min(upper.left.left, lower.left.left), lower.left.top,
                              max(upper.left.right, lower.left.right), upper.left.bottom), both=True)

        # take the VSS bar up to the rail
        self.via(c, vss_y, "met1", "met2")
        self.vbar("met2", c, vss_y, -RAIL / 2, LINE)
        self.via(c, -RAIL / 2, "met1", "met2")

        # draw the VDD rail over the ring's top side, the lower load gates onto it
        ring_top = snap(min(lower.diff.bottom - kit.rule("nwell.space_ndiff") - self.well_ring,
                            lower.core.bottom - RING_CLEARANCE + OVERLAP))
        rail = box(0, ring_top - RING_TAP / 2 - VDD_RAIL / 2, width, ring_top - RING_TAP / 2 + VDD_RAIL / 2)
        self.rect("met1", rail)
        label(self.cell, kit, "met1", "VDD", rail.center())
        self.part.pins["VDD"] = [("met1", rail)]
        self.rect("met1", box(lower.gate.left, rail.top - OVERLAP, lower.gate.right, lower.gate.bottom + OVERLAP),
                  both=True)
        count = int((self.ring_right - self.ring_left) / LANDING_STEP + 1e-9)
        for index in range(count):
            x = c + (index - (count - 1) / 2) * LANDING_STEP
            self.ring_landing(snap(x), ring_top - RING_TAP / 2, vertical=False)

        # run VDD up the outer side of the loads to the M8 and M1 gates
        tie_x = snap(min(upper.left.left, lower.left.left) - space - TIE / 2)
        if tie_x - TIE / 2 < sum(EDGE_STRAP):
            raise PrimitiveError("no room for the VDD tie outside M8 and M9 in the 16 um width; "
                                 "use shorter preamplifier loads")
        self.vbar("met1", tie_x, rail.top - OVERLAP, load.gate.top, TIE, both=True)
        for gate in (upper.gate, load.gate):
            self.rect("met1", box(tie_x, gate.bottom, max(gate.left + OVERLAP, tie_x + TIE / 2), gate.top),
                      both=True)

        self.ring_top = ring_top
        self.inner_top = ring_top - RING_TAP
        self.p_y, self.vss_y = p_y, vss_y

    def preamplifier(self):
        kit, c, space = self.kit, self.centre, self.space
        snap = kit.snap
        h12 = self.pad("met1", "met2", "met2").width() / 2
        via_h = self.pad("met1", "met2", "met1", vertical=False)

        # place the input pair under its INL and INR gate tracks
        array = self.arrays["input"]
        upper_y = snap(self.inner_top - RING_CLEARANCE - BAR / 2)
        lower_y = snap(upper_y - max(BAR, via_h.height()) - space)
        gate_top = lower_y - via_h.height() / 2 - space
        row = self.put_row("input", array, snap(gate_top - array.pins["A0_gate"][0][1].top))

        # raise each gate on a narrow column to its own track, INL on the upper track left of the centre line
        # and on the lower one right of it, INR the other way round
        for role, y in (("A0", upper_y), ("B0", lower_y), ("B1", upper_y), ("A1", lower_y)):
            pin = row.gate(role)
            x = pin.center().x
            self.rect("met1", box(x - via_h.width() / 2, pin.bottom, x + via_h.width() / 2,
                                  y + via_h.height() / 2))
            self.via(x, y, "met1", "met2", vertical=False)
        reach = self.track_reach(array)
        if row.gate("B1").center().x - via_h.width() / 2 - space < c + self.crossing_half() - 1e-9:
            raise PrimitiveError("the INL and INR tracks cannot cross between the M7 gates")
        self.crossing(upper_y, lower_y, c - self.inlet, c - reach)

        # bring INL and INR down from the top edge onto the upper tracks
        trunk = self.vbar("met2", c - self.inlet, 0, upper_y - BAR / 2, LINE, both=True)
        for net, area in (("INL", trunk), ("INR", self.mirror(trunk))):
            label(self.cell, kit, "met2", net, db.DPoint(area.center().x, -LINE))
            self.part.pins[net] = [("met2", area)]

        # join p, t and q on three bars across the middle of the fingers. The sources t face the dummies, so
        # that p and q each lie between a source strip and the other drain; all three bars reach the outer t
        # strips, so p and q cross the same gates.
        mid = row.diff.center().y
        if row.diff.height() < 4 * INPUT_BAR_PITCH:
            raise PrimitiveError("the M6 and M7 fingers are too short for the three bars across their row")
        p_y, t_y, q_y = (snap(mid + step * INPUT_BAR_PITCH) for step in (1, 0, -1))
        drain_p = [row.strip("A0", "right").center().x, row.strip("A1", "left").center().x]
        drain_q = [row.strip("B0", "left").center().x, row.strip("B1", "right").center().x]
        tail_left = [row.strip("A0", "left"), row.strip("B0", "right")]
        tail = [strip.center().x for strip in tail_left] + [row.strip("B1", "left").center().x,
                                                            row.strip("A1", "right").center().x]
        for xs, y in ((drain_p, p_y), (drain_q, q_y), (tail, t_y)):
            for x in xs:
                self.via(x, y, "met1", "met2")
        track = max(BAR, self.pad("met2", "met3", "met2").height(), self.pad("met1", "met2", "met2").height())
        for y, height in ((p_y, track), (t_y, BAR), (q_y, track)):
            self.hbar("met2", min(tail) - h12, max(tail) + h12, y, height)
        self.via(c - self.feed, p_y, "met2", "met3")
        self.via(c + self.feed, q_y, "met2", "met3")
        low = row.diff.bottom

        # place the preamplifier tail under the row, its drain on the t bar
        m5 = self.device("M5")
        left_y = snap(low - space - BAR / 2)
        for strip in tail_left:
            self.extend(strip, left_y)
        tail_device = self.place("M5", c, snap(left_y - BAR / 2 - space - m5.diff.top), both=False)
        tail_bar = self.hbar("met1", min(s.left for s in tail_left + [tail_device.left]),
                             max(s.right for s in tail_left + [tail_device.left]), left_y, BAR)
        if tail_device.right.left - tail_bar.right < space:
            raise PrimitiveError("the M5 source strip is too close to the tail bar under the M6 row")
        self.extend(tail_device.left, left_y)
        self.extend(tail_device.right, left_y)

        # feed VDD to M5 and the row's dummies from the straps on the ring's sides
        ties = row.ties()
        side = self.ring_left - RING_TAP / 2
        self.hbar("met1", side, ties[0].right, left_y, BAR, both=True)
        self.hbar("met1", tail_device.right.left, ties[1].left, left_y, BAR)
        for tie in ties:
            self.rect("met1", box(tie.left, left_y, tie.right, tie.bottom + OVERLAP))

        # feed VSS to the M5 gate from the straps on both edges, so that no VSS line runs over the input pair
        gate_y = tail_device.gate.center().y
        self.via(c, gate_y, "met1", "met2")
        self.hbar("met2", EDGE_STRAP[0], c, gate_y, BAR, both=True)

        # draw the second VDD line across the ring, for M13 and the latch input dummies
        pad13 = self.pad("met1", "met3", "met1")
        vdd_y = snap(min(tail_device.gate.bottom, gate_y - pad13.height() / 2) - space - BAR / 2)
        self.hbar("met1", side, 2 * c - side, vdd_y, BAR)
        self.vdd_y = vdd_y

    def latch(self):
        kit, c, space = self.kit, self.centre, self.space
        snap, up = kit.snap, kit.snap_up
        h12 = self.pad("met1", "met2", "met2").width() / 2
        pad12 = self.pad("met1", "met2", "met1")
        pad13 = self.pad("met1", "met3", "met1")

        # place the latch tail, gate to the SAEN drop, drain onto an s bar across the centre
        m13 = self.device("M13")
        tail = self.place("M13", c, snap(self.vdd_y - BAR / 2 - space - m13.diff.top), both=False)
        self.extend(tail.left, self.vdd_y)
        saen_y = tail.gate.center().y
        self.via(c, saen_y, "met1", "met3")
        drain_y = snap(tail.diff.center().y)
        saen_pad = self.pad("met1", "met3", "met2")
        if drain_y - BAR / 2 - (saen_y + saen_pad.height() / 2) < space:
            raise PrimitiveError("M13 is too narrow for the s bar over its SAEN stack; use a wider M13")
        self.via(tail.right.center().x, drain_y, "met1", "met2")

        # place the latch input pair under the p and q tracks, the gates of each half joined on first metal
        array = self.arrays["stage"]
        track = max(BAR, self.pad("met2", "met3", "met2").height())
        gate_y = snap(min(tail.gate.bottom, saen_y - pad13.height() / 2, saen_y - saen_pad.height() / 2)
                      - space - track / 2)
        row = self.put_row("stage", array, snap(gate_y - track / 2 - space - array.pins["A0_gate"][0][1].top))
        outer, inner = row.gate("A0"), row.gate("A1")
        middle = snap((outer.center().x + inner.center().x) / 2)
        self.rect("met1", box(outer.left, outer.bottom, inner.right, outer.top), both=True)
        self.vbar("met1", middle, outer.top - OVERLAP, gate_y + pad12.height() / 2, pad12.width(), both=True)
        self.via(middle, gate_y, "met1", "met2", both=True)
        self.hbar("met2", c - self.feed, middle + h12, gate_y, track, both=True)
        self.via(c - self.feed, gate_y, "met2", "met3", both=True)
        self.vbar("met3", c - self.feed, self.p_y, gate_y, TRUNK, both=True)

        # join s across the row and bring it up to the M13 drain on two risers beside the SAEN stack
        riser = up(saen_pad.width() / 2 + space + LINE / 2)
        if middle + h12 + space > c - riser - LINE / 2 + 1e-9:
            raise PrimitiveError("the p track runs into the s riser over the M14 row")
        self.hbar("met2", c - riser - LINE / 2, c + riser + LINE / 2, drain_y, BAR)
        s_y = snap(row.diff.center().y)
        common = [row.strip("A0", "left"), row.strip("A1", "right"), row.strip("B0", "left"),
                  row.strip("B1", "right")]
        for strip in common:
            self.via(strip.center().x, s_y, "met1", "met2", vertical=False)
        half = self.pad("met1", "met2", "met2", vertical=False).width() / 2
        self.hbar("met2", common[0].center().x - half, common[-1].center().x + half, s_y, BAR)
        self.vbar("met2", c - riser, drain_y, s_y, LINE, both=True)
        for tie in row.ties():
            self.rect("met1", box(tie.left, tie.top - OVERLAP, tie.right, self.vdd_y))

        # place the PMOS cross pair under a first-metal bar that joins the a strips of both rows
        a_y = snap(row.diff.bottom - space - BAR / 2)
        cross = self.arrays["cross_p"]
        pair = self.put_row("cross_p", cross, snap(a_y - BAR / 2 - space - cross.device.diff.top))
        joined = [row.strip("A0", "right"), row.strip("A1", "left"), pair.strip("A0", "right"),
                  pair.strip("A1", "left")]
        for strip in joined:
            self.extend(strip, a_y, both=True)
        a_bar = self.hbar("met1", min(s.left for s in joined), max(s.right for s in joined), a_y, BAR, both=True)
        a_x = snap(a_bar.center().x)
        self.via(a_x, a_y, "met1", "met2", vertical=False, both=True)

        # place the inverter PMOS outside the x trunk, and the OUT and a trunks outside it
        m24 = self.device("M24")
        cross_n = self.arrays["cross_n"]
        tie_left = min(pair.ties()[0].left, self.row_x(cross_n) + cross_n.pins["dummy"][0][1].left)
        u_x = snap(tie_left - space - pad12.width() / 2 - MARGIN) - c
        x24 = snap(c + u_x - pad12.width() / 2 - space - self.core(m24).right - MARGIN)
        inverter = self.place("M24", x24, snap(pair.diff.bottom - m24.diff.bottom))
        u_out = inverter.left.center().x - c
        u_a = snap(u_out - h12 - space - LINE / 2 - MARGIN)

        # take a out to its trunk between the rows, and x through the cross pair's diffusion to the x trunk
        self.hbar("met2", c + u_a, a_x + h12, a_y, BAR, both=True)
        x_y = snap(pair.diff.center().y)
        drains = [pair.strip("A0", "left"), pair.strip("A1", "right")]
        for strip in drains:
            self.via(strip.center().x, x_y, "met1", "met2", both=True)
        self.hbar("met2", c + u_x, drains[-1].center().x + h12, x_y, BAR, both=True)

        # wire the inverter: source to the dummy and VDD, gate to the x trunk, drain to OUT
        tie = pair.ties()[0]
        self.hbar("met1", inverter.right.left, tie.left + OVERLAP, snap(pair.diff.center().y), LINE, both=True)
        gate_y = inverter.gate.center().y
        self.hbar("met1", inverter.gate.left, c + u_x + pad12.width() / 2, gate_y, inverter.gate.height(),
                  both=True)
        self.via(c + u_x, gate_y, "met1", "met2", both=True)
        # land OUT low on the drain strip, clear of the a bar above it
        out_y = snap(inverter.diff.center().y - 0.1)
        self.via(inverter.left.center().x, out_y, "met1", "met2", both=True)
        vdd_y = snap(max(inverter.diff.top, pair.diff.top) + space + BAR / 2)
        self.extend(inverter.right, vdd_y + BAR / 2, both=True)
        self.hbar("met1", self.ring_left - RING_TAP / 2, inverter.right.right, vdd_y, BAR, both=True)

        self.pair, self.inverter = pair, inverter
        self.u_x, self.u_out, self.u_a = u_x, u_out, u_a
        self.a_y, self.x_y, self.out_y = a_y, x_y, out_y
        self.saen_top = saen_y

    def reset(self):
        kit, c, space = self.kit, self.centre, self.space
        snap = kit.snap
        h12 = self.pad("met1", "met2", "met2").width() / 2
        pad12 = self.pad("met1", "met2", "met1")
        pair, inverter = self.pair, self.inverter
        inner_bottom = snap(min(pair.core(kit).bottom, inverter.core.bottom) - RING_CLEARANCE)
        self.inner_bottom = inner_bottom

        # place the NMOS cross pair under the ring, clear of the well
        array = self.arrays["cross_n"]
        well_bottom = inner_bottom - RING_TAP - self.well_ring
        core = _extent(kit, array.device, CORE)
        y = snap(min(well_bottom - kit.rule("nwell.space_ndiff") - array.device.diff.top,
                     inner_bottom - RING_TAP - RING_CLEARANCE + OVERLAP - core.top))
        # keep the x and y tracks under the ring, because the jumper where they cross must not lie on its tap
        jumper = self.pad("met1", "met2", "met1", vertical=False).height() / 2
        upper_y = snap(min(min(pair.gate(role).bottom for role in ("A0", "B0")) - RING_CLEARANCE,
                           inner_bottom - RING_TAP - space - jumper))
        lower_y = snap(upper_y - self.track_step)
        pin_top = max(array.pins[f"{role}_gate"][0][1].top for role in ("A0", "B0"))
        row = self.put_row("cross_n", array, min(y, snap(lower_y - pad12.height() / 2 - OVERLAP - pin_top)))

        # wire each NMOS gate straight up to the PMOS gate above it
        roles = ("A0", "A1", "B0", "B1")
        for role in roles:
            upper, lower = pair.gate(role), row.gate(role)
            self.rect("met1", box(max(upper.left, lower.left), lower.top - OVERLAP, min(upper.right, lower.right),
                                  upper.bottom + OVERLAP))

        # land every gate column on the lower track; x runs from its trunk on the upper track and crosses to
        # the lower one at the centre line, y is its mirror image
        columns = [pair.gate(role).center().x for role in roles]
        for x in columns:
            self.via(x, lower_y, "met1", "met2")
        self.crossing(upper_y, lower_y, c + self.u_x, c - max(abs(x - c) for x in columns) - h12)

        # place the reset switches of x and a beside the row, gates on one line to the SAEN stack
        m22, m20 = self.device("M22"), self.device("M20")
        top = row.diff.top
        switch_x = self.place("M22", snap(row.diff.left - self.diff_space - MARGIN - m22.diff.right),
                              top - m22.diff.top)
        switch_a = self.place("M20", snap(c + self.u_a - m20.terminals[-1].center().x), top - m20.diff.top)
        if switch_a.diff.right > switch_x.diff.left - self.diff_space + 1e-9:
            raise PrimitiveError("M20 and M22 do not fit beside the M18 row")
        stack = self.pad("met1", "met3", "met1", vertical=False)
        saen_x = snap(switch_a.gate.left - space - stack.width() / 2)
        if saen_x - self.pad("met1", "met3", "met2", vertical=False).width() / 2 < sum(EDGE_STRAP) + space:
            raise PrimitiveError("the SAEN stack beside M20 runs into the cell edge")
        gate_y = switch_x.gate.center().y
        self.hbar("met1", saen_x, switch_x.gate.right, gate_y, switch_x.gate.height(), both=True)
        self.via(saen_x, gate_y, "met1", "met3", vertical=False, both=True)

        # draw the SAEN line and its drop up to M13
        line = self.hbar("met3", 0, self.width, gate_y, TRUNK)
        label(self.cell, kit, "met3", "SAEN", line.center())
        self.part.pins["SAEN"] = [("met3", line)]
        self.vbar("met3", c, gate_y, self.saen_top, TRUNK)

        # join the x drains on a bar through the row's diffusion out to M22 and the x trunk, y as its mirror
        dx_y = snap(row.diff.center().y)
        drains = [row.strip("A0", "right"), row.strip("A1", "left")]
        ground = [row.strip("A0", "left"), row.strip("A1", "right"), row.strip("B0", "left"),
                  row.strip("B1", "right")]
        for strip in drains:
            self.via(strip.center().x, dx_y, "met1", "met2", both=True)
        self.via(switch_x.right.center().x, dx_y, "met1", "met2", both=True)
        self.hbar("met2", switch_x.right.center().x, drains[-1].center().x + h12, dx_y, BAR, both=True)
        self.via(switch_a.right.center().x, dx_y, "met1", "met2", both=True)

        # join the switch sources and the row's dummies on a VSS bar
        vss_y = snap(min(s.diff.bottom for s in (row, switch_x, switch_a)) - space - BAR / 2)
        self.hbar("met1", switch_a.left.left, 2 * c - switch_a.left.left, vss_y, BAR)
        for strip in (switch_x.left, switch_a.left):
            self.extend(strip, vss_y, both=True)
        for tie in row.ties():
            self.rect("met1", box(tie.left, vss_y, tie.right, tie.bottom + OVERLAP))

        # place the inverter NMOS under the OUT trunk, gate on the x trunk
        m25 = self.device("M25")
        driver_top = vss_y - BAR / 2 - space
        gate = m25.gates[0]
        driver = self.place("M25", snap(c + self.u_out - m25.terminals[0].center().x),
                            snap(min(driver_top - gate.top, driver_top - pad12.height() / 2 - gate.center().y)))
        gate_y = driver.gate.center().y
        self.hbar("met1", driver.gate.left, c + self.u_x + pad12.width() / 2, gate_y, driver.gate.height(),
                  both=True)
        self.via(c + self.u_x, gate_y, "met1", "met2", both=True)
        self.via(driver.left.center().x, snap(driver.diff.center().y), "met1", "met2", both=True)

        # draw the bottom VSS rail, the row's sources and the inverter sources down onto it
        tap_top = snap(min(driver.diff.bottom - self.diff_space - OVERLAP,
                           driver.diff.bottom - (m25.diff.bottom - m25.extent["nsdm"].bottom) - self.implant))
        bottom = tap_top - TAP / 2 - RAIL / 2
        self.supply_rail("VSS", bottom, "ptap", "bottom")
        self.nsdm_bottom = tap_top + self.implant
        for strip in ground:
            self.extend(strip, bottom + RAIL / 2)
        self.extend(driver.right, bottom + RAIL / 2, both=True)

        # draw the a and b, x and y, OUT and OUTB trunks
        self.vbar("met2", c + self.u_a, self.a_y, dx_y, LINE, both=True)
        self.vbar("met2", c + self.u_x, self.x_y, gate_y, LINE, both=True)
        out = self.vbar("met2", c + self.u_out, self.out_y, bottom, LINE, both=True)
        for net, area in (("OUT", out), ("OUTB", self.mirror(out))):
            label(self.cell, kit, "met2", net, db.DPoint(area.center().x, bottom + LINE))
            self.part.pins[net] = [("met2", area)]
        self.bottom = bottom

    def finish(self):
        kit, c = self.kit, self.centre
        width = self.width
        inner = box(self.ring_left, self.inner_bottom, self.ring_right, self.inner_top)
        room = inner.enlarged(-RING_CLEARANCE + 1e-6, -RING_CLEARANCE + 1e-6)
        for name, core in self.interior:
            if not (room.contains(core.p1) and room.contains(core.p2)):
                raise PrimitiveError(f"{name} at {core} does not fit inside the n-tap ring {inner}")

        # draw the n-tap ring, the only tie of the n-well
        ring = guard_ring(kit, self.layout, "ntap", inner.width(), inner.height(), "VDD", RING_TAP,
                          name=f"{self.name}_ring")
        self.cell.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans(inner.left, inner.bottom)))

        # carry VDD down the ring's sides on first metal
        side = self.ring_left - RING_TAP / 2
        self.vbar("met1", side, self.inner_bottom - RING_TAP, self.ring_top - RING_TAP / 2, RING_TAP, both=True)
        y = self.inner_bottom + LANDING_STEP / 2
        while y <= self.inner_top - LANDING_STEP / 2 + 1e-9:
            self.ring_landing(side, kit.snap(y), vertical=True)
            self.ring_landing(2 * c - side, kit.snap(y), vertical=True)
            y += LANDING_STEP

        # cover the well and the implants
        grow = RING_TAP + self.well_ring
        self.rect("nwell", inner.enlarged(grow, grow))
        self.rect("psdm", inner.enlarged(-self.implant, -self.implant))
        self.rect("nsdm", box(0, self.ring_top + self.implant, width, self.nsdm_top))
        self.rect("nsdm", box(0, self.nsdm_bottom, width, self.inner_bottom - RING_TAP - self.implant))

        # join the two VSS rails with straps on both edges
        strap_x = EDGE_STRAP[0] + EDGE_STRAP[1] / 2
        for y in (self.bottom + RAIL / 2, -RAIL / 2):
            self.via(strap_x, y, "met1", "met2", both=True)
        self.vbar("met2", strap_x, self.bottom + RAIL / 2, -RAIL / 2, EDGE_STRAP[1], both=True)

        # move the bottom edge onto y = 0
        shift = db.DTrans(0, -self.bottom)
        self.cell.transform(shift)
        for net, pins in self.part.pins.items():
            self.part.pins[net] = [(layer, area.transformed(shift)) for layer, area in pins]
        self.part.size = (width, kit.snap(-self.bottom))

    def supply_rail(self, net, bottom, kind, where):
        kit = self.kit
        strip = tap_strip(kit, self.layout, kind, self.width - 2 * TAP_INSET, net, TAP,
                          name=f"{self.name}_{kind}_{where}")
        self.cell.insert(db.DCellInstArray(strip.cell.cell_index(),
                                           db.DTrans(TAP_INSET, bottom + RAIL / 2 - TAP / 2)))
        rail = box(0, bottom, self.width, bottom + RAIL)
        self.rect("met1", rail)
        label(self.cell, kit, "met1", net, rail.center())
        self.part.pins.setdefault(net, []).append(("met1", rail))

        # run the implant out to the cell's edges so that neighbouring amplifiers merge theirs
        middle = bottom + RAIL / 2
        if where == "top":
            area = box(0, middle - TAP / 2 - self.implant, self.width, bottom + RAIL)
        else:
            area = box(0, bottom, self.width, middle + TAP / 2 + self.implant)
        self.rect("psdm" if kind == "ptap" else "nsdm", area)
        return rail


def build(kit, layout, devices, sizes, name="puf_sa"):
    return _Amplifier(kit, layout, devices, specs(kit, sizes), name).build()
