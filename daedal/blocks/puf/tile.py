"""PUF tile"""

import klayout.db as db

from ...devices import Mos
from ...primitives import PrimitiveError, guard_ring, matched_array, via_stack
from ...route import wire
from ...shapes import Part, box, label, rect, region
from . import amplifier, cell as puf_cell, column, rowbuf

SUBCIRCUITS = ("puf_tile", "puf_cell", "puf_rowbuf", "puf_sa")
ROWS = column.ROWS
COLUMNS = 9
PORTS = (["PEN"] + [f"C{row}" for row in range(ROWS)] + ["EQ", "SAEN"] + [f"R{bit}" for bit in range(COLUMNS - 1)]
         + ["VDD", "VSS"])
PITCH = 8.005
# the amplifiers sit this close to the ring strip between the two columns they compare
CENTRING = 0.05

# jog levels and depth of the channel between a column and its amplifier row
CHANNEL = 1.9
JOG_LEVELS = (0.4, 1.6)
# shortest back jog of a bitline drop, which the longer input of an amplifier takes
BACK_JOG = 0.3
LINE = 0.2
BLD_TRACK = 0.3

# gap from the row buffers to column 0, wide enough for their implants to clear the ring's nsdm by nsd.2
BUFFER_GAP = 0.6
DRIVER_CLEARANCE = 0.3

# supplies and the outer ring
VDD_STRAP = 2.0
STRAP_GAP = 0.4
RING = 0.3
# the ring's psdm meets the amplifiers' psdm at the row edges, and its tap clears theirs by difftap.3
RING_GAP = 0.125
SIDE_CLEARANCE = 1.0

# EQ and SAEN spines over the row buffers, this far left of xsa0, so that they pass over no amplifier input
SPINE = 0.4
SPINE_OFFSETS = {"EQ": 0.8, "SAEN": 1.8}

# loop ground lines over the columns, the spine beside the last column, and the footer
VLOOP_ROWS = (2, 6, 10, 14)
VLOOP_LINE = 1.2
VLOOP_SPINE = 2.0
FOOTER_CUTS = 10


def _sizes(sizes, name):
    if name not in sizes:
        raise PrimitiveError(f"puf_tile needs the device sizes of {name}")
    return sizes[name]


def _footer_spec(sizes):
    tile = _sizes(sizes, "puf_tile")
    if sorted(tile) != ["MF"]:
        raise PrimitiveError("puf_tile layout draws only the footer MF, but the schematic has "
                             + ", ".join(sorted(tile)))
    kind, w, l, nf = tile["MF"]
    if not kind.startswith("nfet"):
        raise PrimitiveError(f"puf_tile layout draws the footer MF as an NMOS device, not {kind}")
    return Mos(kind, round(w / nf, 6), l, 1, "top"), nf


class _Tile:
    def __init__(self, kit, layout, devices, sizes, name, pitch):
        self.kit = kit
        self.layout = layout
        self.devices = devices
        self.sizes = sizes
        self.name = name
        self.pitch = pitch
        self.part = Part(layout.create_cell(name), kit)
        self.cell = self.part.cell
        self.stacks = {}
        self.drops = {}

    def rect(self, layer, area):
        rect(self.cell, self.kit, layer, area)
        return area

    def place(self, part, trans):
        self.cell.insert(db.DCellInstArray(part.cell.cell_index(), trans))

    def via(self, x, y, bottom, top, columns=1, rows=1, vertical=True):
        key = (bottom, top, columns, rows, vertical)
        if key not in self.stacks:
            self.stacks[key] = via_stack(self.kit, self.layout, bottom, top, columns, rows, vertical)
        self.place(self.stacks[key], db.DTrans(x, y))
        return self.stacks[key]

    def pad(self, bottom, top, layer, vertical=True):
        return via_stack(self.kit, self.layout, bottom, top, vertical=vertical).pins[layer][0][1]

    def pin(self, net, layer, area, point):
        self.rect(layer, area)
        label(self.cell, self.kit, layer, net, point)
        self.part.pins.setdefault(net, []).append((layer, area))

    def build(self):
        self.parts()
        self.columns()
        self.amplifiers()
        self.bitlines()
        self.buffers()
        self.drivers()
        self.loop_ground()
        self.supplies()
        self.ring()
        return self.part

    def parts(self):
        kit, sizes = self.kit, self.sizes
        self.spec, self.fingers = _footer_spec(sizes)
        self.column = column.build(kit, self.layout, self.devices, _sizes(sizes, "puf_cell"))
        if abs(self.column.pitch - self.pitch) > 1e-6:
            raise PrimitiveError(f"puf_column shares its ring strips at a {self.column.pitch:.3f} um pitch, "
                                 f"not at the tile's {self.pitch:.3f} um")
        self.row_height = (self.column.size[1] - 2 * (column.RING_GAP + column.RING_WIDTH)) / ROWS
        self.buffer = rowbuf.build(kit, self.layout, self.devices, _sizes(sizes, "puf_rowbuf"))
        if abs(self.buffer.size[1] - self.row_height) > 1e-6:
            raise PrimitiveError(f"puf_rowbuf is {self.buffer.size[1]:.3f} um tall, not the "
                                 f"{self.row_height:.3f} um cell row pitch")
        self.amp = amplifier.build(kit, self.layout, self.devices, _sizes(sizes, "puf_sa"))
        self.amp_width, self.amp_height = self.amp.size

    def columns(self):
        # place the columns so that neighbours share their ring strips
        strap = self.column.pins["BL"][0][1]
        self.col_bottom, self.col_top = strap.bottom, strap.top
        self.col_left = -column.SIDE_GAP - column.RING_WIDTH
        self.col_right = self.col_left + self.column.size[0]
        for index in range(COLUMNS):
            self.place(self.column, db.DTrans(index * self.pitch, 0))
        self.col_end = (COLUMNS - 1) * self.pitch + self.col_right

        # bridge the cells' VSS rails across the gaps between columns
        cell_width = self.col_right - column.SIDE_GAP - column.RING_WIDTH
        rail = puf_cell.RAIL
        for y in self.vss_rails():
            for index in range(COLUMNS - 1):
                left = index * self.pitch + cell_width - 0.05
                self.rect("met1", box(left, y - rail / 2, (index + 1) * self.pitch + 0.05, y + rail / 2))

    def vss_rails(self):
        return [row * self.row_height for row in range(0, ROWS + 1, 2)]

    def vdd_rails(self):
        return [row * self.row_height for row in range(1, ROWS, 2)]

    def strap_x(self, index, net):
        return index * self.pitch + self.column.pins[net][0][1].center().x

    def boundary(self, index):
        return index * self.pitch + self.col_left + column.RING_WIDTH / 2

    def amplifiers(self):
        kit, width, height = self.kit, self.amp_width, self.amp_height
        self.bottom_edge = self.col_bottom - CHANNEL
        self.top_edge = self.col_top + CHANNEL
        self.rows = {"bottom": list(range(0, COLUMNS + 1, 2)), "top": list(range(1, COLUMNS + 1, 2))}
        self.centres, self.frames = {}, {}
        for row, members in self.rows.items():
            # centre each abutted row so that its worst amplifier is as near its boundary as the other end
            drift = self.boundary(members[-1]) - self.boundary(members[0]) - width * (len(members) - 1)
            base = kit.snap(self.boundary(members[0]) + drift / 2)
            for order, index in enumerate(members):
                centre = base + order * width
                if abs(centre - self.boundary(index)) > CENTRING + 1e-9:
                    raise PrimitiveError(f"xsa{index} is {centre - self.boundary(index):+.3f} um off the ring strip "
                                         f"between its columns, more than {CENTRING:g} um")
                if row == "bottom":
                    trans = db.DTrans(centre - width / 2, self.bottom_edge - height)
                else:
                    trans = db.DTrans(db.DTrans.M0, centre - width / 2, self.top_edge + height)
                self.place(self.amp, trans)
                self.centres[index], self.frames[index] = centre, trans
        self.bottom_left = self.centres[0] - width / 2
        self.bottom_right = self.centres[self.rows["bottom"][-1]] + width / 2
        self.top_left = self.centres[1] - width / 2
        self.top_right = self.centres[self.rows["top"][-1]] + width / 2
        self.tile_bottom = self.bottom_edge - height
        self.tile_top = self.top_edge + height

    def amp_pin(self, index, net):
        layer, area = self.amp.pins[net][0]
        return layer, area.transformed(self.frames[index])

    def amp_line(self, index, net):
        """The y of a strap or rail of an amplifier in the tile."""
        pins = self.amp.pins[net]
        return [area.transformed(self.frames[index]).center().y for _, area in pins]

    def drop(self, source, target, edge, sign, total):
        """A second-metal drop from a column strap's end to an amplifier input, with an outward and a back jog."""
        kit = self.kit
        run = source - target
        if run <= 0:
            raise PrimitiveError(f"a bitline drop from x={source:.3f} must jog left to its input at x={target:.3f}")
        first = kit.snap((total + run) / 2)
        back = round(first - run, 6)
        if back < BACK_JOG - 1e-6:
            raise PrimitiveError(f"the bitline drop to x={target:.3f} has a back jog of {back:.3f} um, "
                                 f"under {BACK_JOG:g} um")
        upper, lower = (edge + sign * level for level in JOG_LEVELS)
        end = edge + sign * CHANNEL
        points = [db.DPoint(source, edge), db.DPoint(source, upper), db.DPoint(source - first, upper),
                  db.DPoint(source - first, lower), db.DPoint(target, lower), db.DPoint(target, end)]
        for start, stop in zip(points, points[1:]):
            wire(self.cell, kit, "met2", start, stop, LINE)
        return sum(abs(a.x - b.x) + abs(a.y - b.y) for a, b in zip(points, points[1:]))

    def bitlines(self):
        kit = self.kit
        bl = self.column.pins["BL"][0][1].center().x
        for index in self.rows["bottom"] + self.rows["top"]:
            bottom = index in self.rows["bottom"]
            edge, sign = (self.col_bottom, -1) if bottom else (self.col_top, 1)
            inputs = {"INL": index - 1, "INR": index}
            if bottom and index == 0:
                inputs = {"INR": 0}
            if not bottom and index == COLUMNS:
                inputs = {"INL": COLUMNS - 1}
            targets = {net: self.amp_pin(index, net)[1].center().x for net in ("INL", "INR")}
            sources = {net: column * self.pitch + bl for net, column in inputs.items()}
            runs = {net: sources[net] - targets[net] for net in inputs}
            total = kit.snap_up(max(runs.values()) + 2 * BACK_JOG)
            for net in inputs:
                self.drops[(index, net)] = self.drop(sources[net], targets[net], edge, sign, total)

        # join the dummies' outer inputs on BLD: along the bottom channel from xsa0, crossing every other drop
        # once, and up beside the columns to xsa9. The track is on fourth metal, which couples it to the
        # amplifiers' EQ straps a quarter as much as third metal does.
        track_y = kit.snap(self.col_bottom - sum(JOG_LEVELS) / 2)
        top_y = kit.snap(self.col_top + sum(JOG_LEVELS) / 2)
        inlet = self.amp_pin(0, "INL")[1].center().x
        outlet = self.amp_pin(COLUMNS, "INR")[1].center().x
        if outlet < self.col_end + BLD_TRACK:
            raise PrimitiveError(f"the INR of xsa{COLUMNS} at x={outlet:.3f} is over the columns, "
                                 "so BLD cannot rise beside them")
        wire(self.cell, kit, "met4", db.DPoint(outlet, track_y), db.DPoint(inlet, track_y), BLD_TRACK)
        wire(self.cell, kit, "met4", db.DPoint(outlet, track_y), db.DPoint(outlet, top_y), BLD_TRACK)
        for x, y, end in ((inlet, track_y, self.bottom_edge), (outlet, top_y, self.top_edge)):
            self.via(x, y, "met2", "met4")
            wire(self.cell, kit, "met2", db.DPoint(x, y), db.DPoint(x, end), LINE)

        # drop each column's VSS strap onto the rail at the edge of the amplifier row
        width = self.column.pins["VSS"][0][1].width()
        for row, edge in (("bottom", self.col_bottom), ("top", self.col_top)):
            left = self.bottom_left if row == "bottom" else self.top_left
            right = self.bottom_right if row == "bottom" else self.top_right
            for index in range(COLUMNS):
                x = self.strap_x(index, "VSS")
                if not left + self.pitch / 8 < x < right - self.pitch / 8:
                    continue
                owner = min(self.rows[row], key=lambda member: abs(self.centres[member] - x))
                rails = self.amp_line(owner, "VSS")
                rail = max(rails) if row == "bottom" else min(rails)
                wire(self.cell, kit, "met2", db.DPoint(x, edge), db.DPoint(x, rail), width)
                self.via(x, rail, "met1", "met2")

    def buffers(self):
        kit, height = self.kit, self.row_height
        width = self.buffer.size[0]
        self.buffer_left = kit.snap(self.col_left - BUFFER_GAP - width)
        right = self.buffer_left + width
        rail = self.buffer.pins["VSS"][0][1].height()
        wells = [shape.bbox().to_dtype(self.layout.dbu) for shape in
                 region(self.buffer.cell, kit, "nwell").each()]
        self.pin_x = kit.snap(self.buffer_left - STRAP_GAP - VDD_STRAP - STRAP_GAP)
        self.inputs = []

        for row in range(ROWS):
            if row % 2 == 0:
                trans = db.DTrans(self.buffer_left, row * height)
            else:
                trans = db.DTrans(db.DTrans.M0, self.buffer_left, (row + 1) * height)
            self.place(self.buffer, trans)

            # join the buffer's well to the column ring's well, so that no gap under nwell.2a remains
            for well in wells:
                area = well.transformed(trans)
                self.rect("nwell", box(right - 0.01, area.bottom, self.col_left, area.top))

            # join OUT to the row line over the column's ring
            out = self.buffer.pins["OUT"][0][1].transformed(trans)
            line = self.column.pins[f"ROW{row}"][0][1]
            landing = self.pad("met1", "met2", "met2", vertical=False)
            x = kit.snap(self.col_left + column.RING_WIDTH + landing.width() / 2 + 0.1)
            self.rect("met2", box(out.right - 0.05, out.bottom, x + landing.width() / 2, out.top))
            wire(self.cell, kit, "met2", db.DPoint(x, out.center().y), db.DPoint(x, line.center().y), out.height())
            self.via(x, line.center().y, "met1", "met2", vertical=False)

            # run IN out to the left edge
            self.inputs.append((f"C{row}", self.buffer.pins["IN"][0][1].transformed(trans)))

        # bridge the rails across the gap to the column
        for y in self.vss_rails():
            self.rect("met1", box(right - 0.05, y - rail / 2, 0.05, y + rail / 2))
        for y in self.vdd_rails():
            self.rect("met1", box(right - 0.05, y - rail / 2, self.col_left + 0.05, y + rail / 2))

    def drivers(self):
        kit, height = self.kit, self.row_height
        width = self.buffer.size[0]
        # keep the drivers' well a full nwell.2a from the isolated well of xsa1
        well = region(self.buffer.cell, kit, "nwell").bbox().to_dtype(self.layout.dbu)
        amp_well = region(self.amp.cell, kit, "nwell").bbox().to_dtype(self.layout.dbu)
        reach = well.right - width
        limit = self.top_left + amp_well.left - kit.rule("nwell.space") - reach
        if self.buffer_left + width > limit + 1e-9:
            raise PrimitiveError(f"the EQ and SAEN drivers end at {self.buffer_left + width:.3f} um, past "
                                 f"{limit:.3f} um, so their well would come within nwell.2a of xsa1")

        # stack the two drivers over the top row's VDD rail, sharing their own VDD rail
        [vdd_y] = self.amp_line(1, "VDD")
        vdd_half = self.amp.pins["VDD"][0][1].height() / 2
        base = kit.snap_up(vdd_y + vdd_half + DRIVER_CLEARANCE + self.buffer.pins["VSS"][0][1].height() / 2)
        frames = {"EQ": db.DTrans(self.buffer_left, base),
                  "SAEN": db.DTrans(db.DTrans.M0, self.buffer_left, base + 2 * height)}
        self.driver_rails = {"VSS": [base, base + 2 * height], "VDD": [base + height]}
        spines = {net: self.bottom_left - offset for net, offset in SPINE_OFFSETS.items()}
        for net, x in spines.items():
            if not self.buffer_left + SPINE < x < self.buffer_left + width - SPINE:
                raise PrimitiveError(f"the {net} spine at x={x:.3f} must run over the row buffers")
        outputs = {}
        for net, trans in frames.items():
            self.place(self.buffer, trans)
            self.inputs.append((net, self.buffer.pins["IN"][0][1].transformed(trans)))
            out = self.buffer.pins["OUT"][0][1].transformed(trans)
            pad = self.pad("met2", "met3", "met2", vertical=False)
            x = kit.snap(out.right - pad.width() / 2 - 0.05)
            self.via(x, out.center().y, "met2", "met3", vertical=False)
            wire(self.cell, kit, "met3", db.DPoint(x, out.center().y), db.DPoint(spines[net], out.center().y),
                 kit.rule("met3.width"))
            self.via(spines[net], out.center().y, "met3", "met4")
            outputs[net] = out.center().y

        # bring each spine down over the row buffers, and across to the rows' straps at xsa0 and xsa1
        strap = self.amp.pins["EQ"][0][1].height()
        for net, x in spines.items():
            [bottom_y] = self.amp_line(0, net)
            [top_y] = self.amp_line(1, net)
            for y, end in ((bottom_y, self.bottom_left), (top_y, self.top_left)):
                self.via(x, y, "met3", "met4", vertical=False)
                self.rect("met3", box(x - 0.2, y - strap / 2, end + 0.05, y + strap / 2))
            ends = [bottom_y, top_y, outputs[net]]
            wire(self.cell, kit, "met4", db.DPoint(x, min(ends)), db.DPoint(x, max(ends)), SPINE)

    def loop_ground(self):
        kit, height = self.kit, self.row_height

        # draw the footer as one row of single fingers
        footer = matched_array(kit, self.layout, self.devices, self.spec, "A" * self.fingers, dummies=0,
                               name=f"{self.name}_footer")
        device = footer.device
        # R270 turns the gate contacts to the right and lays the fingers along x, first at the top
        frame = db.DTrans(db.DTrans.R270, 0, 0)
        turned = footer.cell.dbbox().transformed(frame)
        nwell_right = self.col_end + (self.column.cell.dbbox().right - self.col_right)
        implant_right = self.col_end + kit.rule("implant.enclose_tap")
        x0 = kit.snap_up(max(nwell_right + kit.rule("nwell.space_ndiff") - (frame * device.diff).left,
                             implant_right + kit.rule("implant.space") - (frame * device.extent["nsdm"]).left))
        middle = ROWS * height / 2
        y0 = kit.snap(middle - (turned.bottom + turned.top) / 2)
        trans = db.DTrans(db.DTrans.R270, x0, y0)
        self.place(footer, trans)

        def pin(name):
            return footer.pins[name][0][1].transformed(trans)

        drains = [pin(f"A{index}_right") for index in range(self.fingers)]
        sources = [pin(f"A{index}_left") for index in range(self.fingers)]
        gates = [pin(f"A{index}_gate") for index in range(self.fingers)]

        # join the gates on one line
        gate_line = box(min(g.left for g in gates), min(g.bottom for g in gates), max(g.right for g in gates),
                        max(g.top for g in gates))
        self.rect("met1", gate_line)

        # take the drains up to a third-metal plate and the sources out on second metal to a VSS bar
        strip = drains[0]
        for area in drains:
            self.via(area.center().x, area.center().y, "met1", "met3", FOOTER_CUTS, 1, vertical=False)
        source_cuts = FOOTER_CUTS + 2
        self.vss_bar = kit.snap_up(gate_line.right + kit.rule("met2.space") + 0.5)
        for area in sources:
            self.via(area.center().x, area.center().y, "met1", "met2", source_cuts, 1, vertical=False)
            pad = self.stacks[("met1", "met2", source_cuts, 1, False)].pins["met2"][0][1]
            self.rect("met2", box(area.center().x + pad.left, area.center().y + pad.bottom, self.vss_bar + 0.3,
                                  area.center().y + pad.top))
        self.footer_top = max(a.top for a in sources + drains)
        self.footer_bottom = min(a.bottom for a in sources + drains)

        # run loop ground lines from every column's VLOOP strap into the spine beside the last column
        spine_left = kit.snap(self.col_end + 0.2)
        spine_right = spine_left + VLOOP_SPINE
        # land mid-row, clear of the cells' own VLOOP via pads near the rails
        ys = [kit.snap((row + 0.5) * height) for row in VLOOP_ROWS]
        for y in ys:
            for index in range(COLUMNS):
                self.via(self.strap_x(index, "VLOOP"), y, "met2", "met3", 1, 2)
            self.rect("met3", box(self.strap_x(0, "VLOOP") - 0.5, y - VLOOP_LINE / 2, spine_right,
                                  y + VLOOP_LINE / 2))
        self.rect("met3", box(spine_left, min(ys) - VLOOP_LINE / 2, spine_right, max(ys) + VLOOP_LINE / 2))
        plate = box(spine_left, self.footer_bottom, strip.right + 0.1, self.footer_top)
        self.rect("met3", plate)
        self.part.pins["VLOOP"] = [("met3", plate)]

        # take PEN up past the footer and out to the right edge
        top = kit.snap_up(self.footer_top + 0.5)
        self.rect("met1", box(gate_line.left, gate_line.top - 0.05, gate_line.right, top + 0.2))
        self.pen_y = top
        self.pen_x = gate_line.center().x

    def supplies(self):
        kit = self.kit
        self.vdd_left = kit.snap(self.buffer_left - STRAP_GAP - VDD_STRAP)
        self.vdd_right = self.vdd_left + VDD_STRAP
        self.ring_inner_left = kit.snap(self.pin_x - 0.4)
        # keep the ring clear of xsa9's VDD rail, which ends at the amplifier's edge
        self.ring_inner_right = kit.snap_up(max(self.vss_bar + 0.3, self.top_right + SIDE_CLEARANCE,
                                                self.bottom_right + SIDE_CLEARANCE))
        vdd_x = (self.vdd_left + self.vdd_right) / 2

        # join the VDD rails of the row buffers, the drivers and both amplifier rows to the VDD strap
        rail = self.buffer.pins["VDD"][0][1].height()
        vdd = [(y, rail, self.buffer_left) for y in self.vdd_rails() + self.driver_rails["VDD"]]
        amp_rail = self.amp.pins["VDD"][0][1].height()
        vdd += [(self.amp_line(0, "VDD")[0], amp_rail, self.bottom_left),
                (self.amp_line(1, "VDD")[0], amp_rail, self.top_left)]
        tops, bottoms = [], []
        for y, height, right in vdd:
            self.rect("met1", box(self.vdd_left, y - height / 2, right + 0.05, y + height / 2))
            for x in (vdd_x - 0.5, vdd_x + 0.5):
                self.via(x, y, "met1", "met3", vertical=False)
            tops.append(y + height / 2)
            bottoms.append(y - height / 2)
        strap = box(self.vdd_left, min(bottoms) - 0.3, self.vdd_right, max(tops) + 0.3)
        self.pin("VDD", "met3", strap, strap.center())

        # run the VSS rails out into the ring on both sides
        ring_left = self.ring_inner_left - RING / 2
        ring_right = self.ring_inner_right + RING / 2
        buffer_rail = self.buffer.pins["VSS"][0][1].height()
        for y in self.vss_rails() + self.driver_rails["VSS"]:
            self.rect("met1", box(ring_left, y - buffer_rail / 2, self.buffer_left + 0.05, y + buffer_rail / 2))
        for index, left, right in ((0, self.bottom_left, self.bottom_right), (1, self.top_left, self.top_right)):
            for _, area in self.amp.pins["VSS"]:
                area = area.transformed(self.frames[index])
                self.rect("met1", box(ring_left, area.bottom, left + 0.05, area.top))
                self.rect("met1", box(right - 0.05, area.bottom, ring_right, area.top))

        # take the challenge, EQ and SAEN inputs out across the ring on second metal
        outer = self.ring_inner_left - RING
        for net, line in self.inputs:
            y = line.center().y
            self.rect("met1", box(self.pin_x - 0.2, line.bottom, line.left + 0.05, line.top))
            self.via(self.pin_x, y, "met1", "met2", vertical=False)
            self.pin(net, "met2", box(outer, y - 0.13, self.pin_x, y + 0.13), db.DPoint(outer + 0.2, y))

        # take the responses straight out across the ring
        for index in range(1, COLUMNS):
            _, out = self.amp_pin(index, "OUT")
            bit = f"R{index - 1}"
            if index in self.rows["bottom"]:
                edge = self.tile_bottom - RING_GAP - RING
                self.pin(bit, "met2", box(out.left, edge, out.right, out.bottom + 0.05),
                         db.DPoint(out.center().x, edge + 0.2))
            else:
                edge = self.tile_top + RING_GAP + RING
                self.pin(bit, "met2", box(out.left, out.top - 0.05, out.right, edge),
                         db.DPoint(out.center().x, edge - 0.2))

        # take PEN out across the ring above the VSS bar
        edge = self.ring_inner_right + RING
        self.via(self.pen_x, self.pen_y, "met1", "met2", vertical=False)
        self.pin("PEN", "met2", box(self.pen_x, self.pen_y - 0.13, edge, self.pen_y + 0.13),
                 db.DPoint(edge - 0.2, self.pen_y))

        # tie the footer's VSS bar to the ring's right side
        bar = box(self.vss_bar - 0.3, self.footer_bottom, self.ring_inner_right + RING, self.footer_top)
        self.pin("VSS", "met2", bar, bar.center())
        y = self.footer_bottom + 0.3
        while y < self.footer_top - 0.3:
            self.via(ring_right, kit.snap(y), "met1", "met2")
            y += 0.6

    def ring(self):
        kit = self.kit
        bottom = self.tile_bottom - RING_GAP
        top = self.tile_top + RING_GAP
        ring = guard_ring(kit, self.layout, "ptap", self.ring_inner_right - self.ring_inner_left, top - bottom,
                          "VSS", RING, metal=True, name=f"{self.name}_ring")
        self.place(ring, db.DTrans(self.ring_inner_left, bottom))

        # close the first-metal gap between the ring and the rails on the rows' outer edges, under m1.2
        self.rect("met1", box(self.ring_inner_left, bottom - 0.05, self.ring_inner_right, self.tile_bottom + 0.05))
        self.rect("met1", box(self.ring_inner_left, self.tile_top - 0.05, self.ring_inner_right, top + 0.05))

        # move the ring's outer corner onto the origin
        shift = db.DTrans(-(self.ring_inner_left - RING), -(bottom - RING))
        self.cell.transform(shift)
        for net, pins in self.part.pins.items():
            self.part.pins[net] = [(layer, area.transformed(shift)) for layer, area in pins]
        self.shift = shift
        self.part.plan = {"centres": {index: centre + shift.disp.x for index, centre in self.centres.items()},
                          "boundaries": {index: self.boundary(index) + shift.disp.x for index in self.centres},
                          "drops": dict(self.drops)}
        self.part.size = (kit.snap(self.ring_inner_right - self.ring_inner_left + 2 * RING),
                          kit.snap(top - bottom + 2 * RING))


def build(kit, layout, devices, sizes, name="puf_tile", pitch=PITCH):
    return _Tile(kit, layout, devices, sizes, name, pitch).build()
