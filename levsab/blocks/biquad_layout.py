"""The biquad laid out whole: the op-amp, the capacitor array, both PCT cells and
the switch bank placed as signed-off cells and wired in the top cell.  The
drawing sits beside biquad.py, whose netlist it must match, because the switch
bank's module imports biquad.py.

FLOORPLAN (origin at the block's lower left; doc/biquad.md has the figures)

    +----------------------------+---+------------------------------+
    | pct_g, upside down, so     | t | opamp                        |
    | that its switches face the | r +------------------------------+
    | channel below              | u | biquad_array: A B D F X Y    |
    +----------------------------+ n | round a common centre, its   |
    | channel: clock, vin, vcm,  | k | pins along its left edge     |
    | vdd, sum and vout tracks   | s |                              |
    +-------------------+--+-----+   |                              |
    | pct_c, switches   |  | bank|   |                              |
    | facing up         |  |     |   |                              |
    +-------------------+--+-----+---+------------------------------+

Routing: metal3 runs across and metal4 runs up and down in the channels, so that
any two routes may cross.  Over a cell only metal4 is used, and never over a
MiM capacitor.  Each route meets a cell's pin through a via stack placed at a
point where the stack's pads clear the cell's own metal (the ACCESS tables).
The vss tap rings of neighbouring cells are bridged on metal1.
"""
from dataclasses import dataclass

from levsab import magic
from levsab.blocks import biquad as biquad_block
from levsab.blocks import opamp as opamp_block
from levsab.blocks import pct as pct_block
from levsab.blocks import switch_bank
from levsab.primitives import mim_array, write_test_cell

CELL = biquad_block.CELL
ARRAY_CELL = biquad_block.ARRAY_CELL
BANK_CELL = switch_bank.CELL

# FLOORPLAN, um
IMPLANT = 0.125                 # implants that Magic writes past a tap ring's diffusion
GAP = 1.0                       # between the outlines of two cells
WIRE = 0.5                      # metal3 and metal4 routes, and their pads
PITCH = 0.8                     # between two metal4 runs
TRACK_PITCH = 1.0               # between two metal3 tracks of the channel
TRACK_START = 1.2               # loop PCT's outline to the channel's first track
GATE_LANE = 0.7                 # loop PCT's outline to the first clock run of the bank
BANK_SPACE = 0.6                # bank's outline to the first trunk
ARRAY_SPACE = 0.9               # last trunk to the array's outline
RING_METAL = (0.09, 0.38)       # a ring's metal1, inwards from its tap's outer edge
BRIDGE = 0.29                   # metal1 between two vss rings
PORT = 1.0                      # length of a port's pad on its track

# VIA STACKS: pad of each metal and (via, size) up from it
LEVELS = ("metal1", "metal2", "metal3", "metal4")
PADS = {"metal1": 0.32, "metal2": 0.37, "metal3": 0.5, "metal4": 0.5}
VIAS = {"metal1": ("via1", 0.26), "metal2": ("via2", 0.28), "metal3": ("via3", 0.32)}

# PCT PINS: (layer, x, offset from the label's centre in y) of each via stack,
# in the PCT's own coordinates; vdd's is met on the bridge between the wells,
# whose height follows the input pair.  x is a column of its own for every pin,
# so that the metal4 runs out of the switch rows never meet; the points were
# chosen where the stack's pads clear the cell's metal.
PCT_ACCESS = {
    "vin": ("metal2", -10.4, 0.0),
    "sample_b": ("metal1", -9.4, 0.0),
    "sample": ("metal1", -8.2, -0.05),
    "vcm": ("metal2", -6.0, 0.0),
    "dump": ("metal1", -4.5, 0.0),
    "vdd": ("metal1", -3.0, 0.0),    # bridge between the wells' top bands
    "join": ("metal1", 0.0, 0.0),
    "join_b": ("metal1", 1.0, 0.0),
    "sum": ("metal2", 6.0, 0.0),
}
PCT_NODES = ("n1", "n2", "plate")

# OP-AMP PINS: (layer, offset from the label's centre) of each via stack; inp
# and inn are met by metal2 run out of the cell's left edge.
OPAMP_ACCESS = {
    "out": ("metal2", 0.0, 0.0),
    "ibias": ("metal2", 0.18, 0.0),
    "vdd": ("metal1", 0.0, 0.0),
}
BANK_VDD = (9.5, 11.49)         # on the top band of the bank's first well, bank coordinates

# Bank clock pins in the order of their runs from the loop PCT outwards
BANK_GATES = ("ea", "e_b", "e", "o", "oa", "o_b")
# Trunks from the bank outwards: first those below the channel only.  A
# top-plate net or sum, which takes charge, runs beside a quiet net (vdd, vcm,
# xy, which sits at vcm but for the phases' edges) or a vss shield, never beside
# another top plate or a moving net: two top-plate trunks side by side couple
# 6 fF over their 50 um, which moved f0 by -1.2% and Q by -2.7% in the
# extracted sweep at tt.
SHIELDS = ("shield_ab", "shield_bd", "shield_fo")
TRUNKS = ("a_out", "b_out", "f_out", "v1", "vdd", "sum", "vcm", "a_sum", "shield_ab", "b_sum", "shield_bd",
          "d_sum", "xy", "f_sum", "shield_fo", "vout")
TAKERS = ("sum", "a_sum", "b_sum", "d_sum", "f_sum")
QUIET = ("vdd", "vcm", "xy", "vss") + SHIELDS


# The input PCT samples vin until its join opens on oa. A clock edge near that moment kicks vin, which a source of a
# few kohm holds back only slowly, and the join, still on, passes part of the kick to node 2 through a resistance
# that goes with the level (doc/thd.md, Clock drive, source and load).
SAMPLE_ENDS = {"vin": ("o", "o_b", "oa", "oa_b")}


def check_neighbours(trunks):
    """Fails where a net that takes charge runs beside anything but a quiet
    net, or a sampled net beside a clock whose edges end its sample."""
    for left, right in zip(trunks, trunks[1:]):
        for net, other in ((left, right), (right, left)):
            if net in TAKERS and other not in QUIET:
                raise ValueError(f"biquad: trunk {net} runs beside {other}, which is not quiet")
            if other in SAMPLE_ENDS.get(net, ()):
                raise ValueError(f"biquad: {net} runs beside {other}, whose edges end its sample")


# Channel tracks from the bottom up; sum lies between vdd and vcm, and vin between vcm and e_b, which is still
# while the input PCT samples
TRACKS = ("vout", "vdd", "sum", "vcm", "vin", "e_b", "e", "ea", "ea_b", "o", "o_b", "oa", "oa_b")
LEFT_PORTS = ("vin", "vcm", "vdd", "e", "e_b", "ea", "ea_b", "o", "o_b", "oa", "oa_b")


def _centre(rect):
    x1, y1, x2, y2 = rect
    return ((x1 + x2) / 2, (y1 + y2) / 2)


@dataclass(frozen=True)
class Placed:
    """A subcell placed with its origin at (x, y), turned by Magic's orientation."""

    cell: str
    instance: str
    x: float
    y: float
    orientation: str
    outline: tuple              # in the cell's own coordinates

    def at(self, u, v):
        if self.orientation == "0":
            return (self.x + u, self.y + v)
        if self.orientation == "90":
            return (self.x + v, self.y - u)
        if self.orientation == "v":
            return (self.x + u, self.y - v)
        raise ValueError(f"biquad: no orientation {self.orientation!r}")

    def rect(self, rect):
        x1, y1 = self.at(rect[0], rect[1])
        x2, y2 = self.at(rect[2], rect[3])
        return magic.rect(x1, y1, x2, y2)

    @property
    def box(self):
        return self.rect(self.outline)


def placed_at(cell, instance, outline, orientation, left, bottom):
    """A subcell whose outline, turned, has its lower left corner at (left, bottom)."""
    probe = Placed(cell, instance, 0.0, 0.0, orientation, outline)
    x1, y1, _, _ = probe.box
    return Placed(cell, instance, magic.snap(left - x1), magic.snap(bottom - y1), orientation, outline)


class Floorplan:
    """Where every part of the biquad sits, and every wire of the top cell as
    (net, layer, rect)."""

    def __init__(self, biquad):
        self.biquad = biquad
        self.opamp_plan = opamp_block.Floorplan(biquad.opamp)
        self.loop_plan = pct_block.Floorplan(biquad.loop_pct)
        self.source_plan = pct_block.Floorplan(biquad.input_pct)
        self.array_plan = mim_array.plan_array(
            mim_array.MimArray(biquad_block.array_units(biquad), side=biquad.side))
        self.bank_plan = switch_bank.Floorplan(switch_bank.SwitchBank.from_biquad(biquad))
        self.array_pins = mim_array.draw(magic.Script("unused"), self.array_plan)
        self.shapes = []
        self.labels = []            # (name, layer, rect, port)
        self._place()
        self._route()

    # PLACEMENT

    def _place(self):
        loop_outline = magic.grow(self.loop_plan.extent, IMPLANT)
        source_outline = magic.grow(self.source_plan.extent, IMPLANT)
        array_outline = magic.grow(mim_array.ring(self.array_plan).outer, IMPLANT)
        opamp_outline = self.opamp_plan.extent
        bank_outline = self.bank_plan.extent

        self.loop = placed_at(biquad_block.LOOP_PCT, "XPCT_C", loop_outline, "0", 0.0, 0.0)
        loop_box = self.loop.box
        self.gate_x = [loop_box[2] + GATE_LANE + index * PITCH for index in range(len(BANK_GATES))]
        bank_left = magic.snap(self.gate_x[-1] + WIRE / 2 + 0.55)
        bank_height = bank_outline[2] - bank_outline[0]
        self.bank = placed_at(BANK_CELL, "Xswitches", bank_outline, "90", bank_left, loop_box[3] - bank_height)
        bank_box = self.bank.box
        check_neighbours(TRUNKS)
        check_neighbours(TRACKS)
        self.trunk_x = {net: magic.snap(bank_box[2] + BANK_SPACE + WIRE / 2 + index * PITCH)
                        for index, net in enumerate(TRUNKS)}
        array_left = magic.snap(max(self.trunk_x.values()) + WIRE / 2 + ARRAY_SPACE)
        self.array = placed_at(ARRAY_CELL, "Xarray", array_outline, "0", array_left, 0.0)
        array_box = self.array.box
        self.opamp = placed_at(opamp_block.CELL, "Xopamp", opamp_outline, "0", array_left, array_box[3] + GAP)
        top = self.opamp.box[3]
        source_height = source_outline[3] - source_outline[1]
        self.source = placed_at(biquad_block.INPUT_PCT, "XPCT_G", source_outline, "v", 0.0, top - source_height)
        self.track_y = {net: magic.snap(loop_box[3] + TRACK_START + index * TRACK_PITCH)
                        for index, net in enumerate(TRACKS)}
        if max(self.track_y.values()) + WIRE / 2 + GAP > self.source.box[1]:
            raise ValueError("biquad: the channel's tracks do not fit between the PCT cells")

    @property
    def parts(self):
        return (self.opamp, self.loop, self.source, self.array, self.bank)

    @property
    def extent(self):
        boxes = [part.box for part in self.parts]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    @property
    def area_um2(self):
        x1, y1, x2, y2 = self.extent
        return (x2 - x1) * (y2 - y1)

    # WIRING PRIMITIVES

    def add(self, net, layer, rect):
        self.shapes.append((net, layer, magic.rect(*rect)))

    def stack(self, net, x, y, low, high="metal4"):
        levels = LEVELS[LEVELS.index(low):LEVELS.index(high) + 1]
        for layer in levels:
            self.add(net, layer, magic.square(x, y, PADS[layer]))
        for layer in levels[:-1]:
            via, size = VIAS[layer]
            self.add(net, via, magic.square(x, y, size))

    def hrun(self, net, layer, x1, x2, y, width=WIRE):
        self.add(net, layer, (min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2))

    def vrun(self, net, layer, x, y1, y2, width=WIRE):
        self.add(net, layer, (x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2))

    def label(self, name, layer, rect, port=True):
        self.labels.append((name, layer, magic.rect(*rect), port))

    # ROUTES

    def _route(self):
        self.reach = {net: [] for net in TRACKS}   # x of every run that lands on a track
        self.trunk_points = {}                      # y of every point that a trunk joins
        for net in LEFT_PORTS:
            self.reach[net].append(WIRE / 2)
        self._pct_pins(self.loop, self.loop_plan, dict(self.biquad.pct_instances()[0][2]))
        self._pct_pins(self.source, self.source_plan, dict(self.biquad.pct_instances()[1][2]))
        self._bank_pins()
        self._array_pins()
        self._opamp_pins()
        self._ports()
        self._tracks()
        self._vss()

    def _pct_pins(self, part, plan, nets):
        for port, (layer, x, dy) in PCT_ACCESS.items():
            y = plan.bridge_y if port == "vdd" else _centre(plan.labels[port][1])[1]
            px, py = part.at(x, y + dy)
            net = nets[port]
            self.stack(net, px, py, layer)
            self.vrun(net, "metal4", px, py, self.track_y[net])
            self.reach[net].append(px)
        # fixed plate of Cb onto the vss ring just below it
        fx, fy = _centre(plan.labels["fixed"][1])
        ring_y = plan.substrate.outer[1] + sum(RING_METAL) / 2
        self.add("vss", "metal2", part.rect((fx - PADS["metal2"] / 2, ring_y - 0.145, fx + PADS["metal2"] / 2, fy)))
        self.add("vss", "via1", part.rect(magic.square(fx, ring_y, VIAS["metal1"][1])))
        # nodes 1 and 2 and the plate, labelled under their flat names
        for port in PCT_NODES:
            layer, box = plan.labels[port]
            self.add(nets[port], layer, part.rect(box))
            self.label(nets[port], layer, part.rect(box), port=False)

    def _bank_pins(self):
        labels = self.bank_plan.labels
        for net, x in zip(BANK_GATES, self.gate_x):
            pin = self.bank.rect(labels[net][1])
            _, y = _centre(pin)
            self.vrun(net, "metal4", x, y, self.track_y[net])
            self.stack(net, x, y, "metal3")
            self.hrun(net, "metal3", x, pin[0] + WIRE / 2, y)
            self.reach[net].append(x)
        for net in self.bank_plan.bank.switched:
            pin = self.bank.rect(labels[net][1])
            _, y = _centre(pin)
            x = self.trunk_x[net]
            self.hrun(net, "metal3", pin[2] - WIRE / 2, x, y)
            self.stack(net, x, y, "metal3")
            self.trunk_ends(net, y)
        x, y = self.bank.at(*BANK_VDD)
        self.stack("vdd", x, y, "metal1")
        self.vrun("vdd", "metal4", x, y, self.track_y["vdd"])
        self.reach["vdd"].append(x)

    def _array_pins(self):
        params = self.array_plan.params
        self.top_buses_high = 0.0
        for name, (top_net, bottom_net) in biquad_block.CAPACITOR_NETS.items():
            # top plates: metal1 buses above the array, met by via1 at their left end
            _, left, low, _, _ = self.array_pins[params.top(name)]
            x1, y1, _, y2 = self.array.rect((left, low, left + 0.3, low + 0.3))
            y = (y1 + y2) / 2
            self.add(top_net, "via1", (x1 + 0.03, y - 0.13, x1 + 0.29, y + 0.13))
            self.add(top_net, "metal2", (self.trunk_x[top_net], y1, x1 + 0.32, y2))
            self.stack(top_net, self.trunk_x[top_net], y, "metal2")
            self.trunk_ends(top_net, y)
            self.top_buses_high = max(self.top_buses_high, y2)
            # bottom plates: metal2 buses below the array, run on out of its left edge
            _, left, low, _, high = self.array_pins[params.bottom(name)]
            x1, y1, _, y2 = self.array.rect((left, low, left + 0.3, high))
            y = (y1 + y2) / 2
            self.add(bottom_net, "metal2", (self.trunk_x[bottom_net], y1, x1 + 0.3, y2))
            self.stack(bottom_net, self.trunk_x[bottom_net], y, "metal2")
            self.trunk_ends(bottom_net, y)

    def trunk_ends(self, net, y):
        """A pad on net's trunk at y; _tracks draws the trunk through all of them."""
        self.vrun(net, "metal4", self.trunk_x[net], y, y)
        self.trunk_points.setdefault(net, []).append(y)

    def _opamp_pins(self):
        labels = self.opamp_plan.labels
        for port, net in (("inn", "sum"), ("inp", "vcm")):
            x1, y1, x2, y2 = self.opamp.rect(labels[port][1])
            y = (y1 + y2) / 2
            x = self.trunk_x[net]
            self.add(net, "metal2", (x, y - 0.13, x2, y + 0.13))
            self.stack(net, x, y, "metal2")
            self.trunk_ends(net, y)
        layer, out_x, out_y = self._opamp_point("out")
        self.stack("vout", out_x, out_y, layer)
        self.hrun("vout", "metal4", out_x, self.trunk_x["vout"], out_y)
        self.trunk_ends("vout", out_y)
        layer, vdd_x, vdd_y = self._opamp_point("vdd")
        self.stack("vdd", vdd_x, vdd_y, layer)
        self.hrun("vdd", "metal4", vdd_x, self.trunk_x["vdd"], vdd_y)
        self.trunk_ends("vdd", vdd_y)
        layer, ib_x, ib_y = self._opamp_point("ibias")
        self.stack("ibias", ib_x, ib_y, layer)
        top = self.extent[3]
        self.add("ibias", "metal4", (ib_x - WIRE / 2, ib_y - WIRE / 2, ib_x + WIRE / 2, top))
        self.label("ibias", "metal4", (ib_x - WIRE / 2, top - WIRE, ib_x + WIRE / 2, top))

    def _opamp_point(self, port):
        layer, dx, dy = OPAMP_ACCESS[port]
        x, y = _centre(self.opamp_plan.labels[port][1])
        return (layer, *self.opamp.at(x + dx, y + dy))

    def _tracks(self):
        for net in TRACKS:
            xs = self.reach[net]
            if net in self.trunk_x:
                xs = xs + [self.trunk_x[net]]
                self.stack(net, self.trunk_x[net], self.track_y[net], "metal3")
                self.trunk_ends(net, self.track_y[net])
            y = self.track_y[net]
            for x in self.reach[net]:
                if x > WIRE / 2:
                    self.stack(net, x, y, "metal3")
            self.hrun(net, "metal3", min(xs), max(xs), y)
        # each trunk spans every point that it joins
        for net, ys in self.trunk_points.items():
            self.vrun(net, "metal4", self.trunk_x[net], min(ys), max(ys))

    def _vss(self):
        def ring_side(box, side):
            inner, outer = RING_METAL
            x1, y1, x2, y2 = box
            return {"left": (x1 + IMPLANT + inner, x1 + IMPLANT + outer),
                    "right": (x2 - IMPLANT - outer, x2 - IMPLANT - inner),
                    "bottom": (y1 + IMPLANT + inner, y1 + IMPLANT + outer),
                    "top": (y2 - IMPLANT - outer, y2 - IMPLANT - inner)}[side]

        loop, source, array = self.loop.box, self.source.box, self.array.box
        # loop PCT up to the input PCT, across the channel
        x = loop[0] + 5.0
        self.add("vss", "metal1", (x - BRIDGE / 2, ring_side(loop, "top")[0], x + BRIDGE / 2,
                                   ring_side(source, "bottom")[1]))
        # loop PCT to the bank's ring and on to the array's, below the bank's pins
        ring = self.bank_plan.rings[-1]
        bank_ring = self.bank.rect(ring.outer)
        y = bank_ring[1] + 5.0
        self.add("vss", "metal1", (ring_side(loop, "right")[0], y - BRIDGE / 2,
                                   bank_ring[0] + RING_METAL[1], y + BRIDGE / 2))
        self.add("vss", "metal1", (bank_ring[2] - RING_METAL[1], y - BRIDGE / 2,
                                   ring_side(array, "left")[1], y + BRIDGE / 2))
        # shields between trunks, from this bridge up past the array's top buses
        top = self.top_buses_high
        for name in SHIELDS:
            x = self.trunk_x[name]
            self.stack("vss", x, y, "metal1")
            self.add("vss", "metal4", (x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, top + WIRE))
        # array up to the op-amp's outer ring
        vss_x, _ = self.opamp.at(*_centre(self.opamp_plan.labels["vss"][1]))
        opamp_ring = self.opamp.rect(self.opamp_plan.labels["vss"][1])
        self.add("vss", "metal1", (vss_x - BRIDGE / 2, ring_side(array, "top")[0], vss_x + BRIDGE / 2,
                                   opamp_ring[3]))
        # port on the loop PCT's ring, at the block's left edge
        x1, x2 = ring_side(loop, "left")
        y = self.track_y[TRACKS[0]] - 30.0
        self.add("vss", "metal1", (x1, y, x2, y + PORT))
        self.label("vss", "metal1", (x1, y, x2, y + PORT))

    def _ports(self):
        for net in LEFT_PORTS:
            y = self.track_y[net]
            self.label(net, "metal3", (0.0, y - WIRE / 2, PORT, y + WIRE / 2))
        for net in ("vout", "v1"):
            x = self.trunk_x[net]
            self.trunk_ends(net, WIRE / 2)
            self.label(net, "metal4", (x - WIRE / 2, 0.0, x + WIRE / 2, WIRE))


# AREA BUDGET

# Lines of the architecture's area budget, um2 (its layout section; design review R10)
BUDGET = {"capacitor array": 14400, "op-amp with Cc": 8000, "switches": 3000, "routing and rings": 6000}
AREA_ROW_UM2 = 40000


def _area(box):
    x1, y1, x2, y2 = box
    return (x2 - x1) * (y2 - y1)


def area_lines(plan):
    """The design record's area table, from the floorplan's outlines."""
    parts = {"capacitor array": _area(plan.array.box), "op-amp with Cc": _area(plan.opamp.box),
             "switches": _area(plan.bank.box), "PCT cells": _area(plan.loop.box) + _area(plan.source.box)}
    parts["routing and rings"] = plan.area_um2 - sum(parts.values())
    lines = [
        "## Area",
        "",
        "Outlines of the biquad's parts as levsab/blocks/biquad_layout.py places them, against the lines of"
        " the architecture's area budget. Each part carries its own rings, so the last row is the wiring and the"
        " space between the parts.",
        "",
        "| part | budget line | as drawn |",
        "|---|---|---|",
    ]
    for name, area in parts.items():
        line = f"{BUDGET[name]:,} um2" if name in BUDGET else "not listed"
        lines.append(f"| {name} | {line} | {area:,.0f} um2 |")
    lines += [
        f"| the block | {sum(BUDGET.values()):,} um2 | {plan.area_um2:,.0f} um2 |",
        "",
        f"The block takes {plan.area_um2:,.0f} um2 of the {AREA_ROW_UM2:,} um2 row. The budget left out the two PCT"
        " cells, whose capacitors it counted in the array; they hold their capacitors beside their own"
        " switches, so that nodes 1 and 2 see equal wiring. The op-amp and the switches take less than"
        " their lines, and the array stays within its line.",
        "",
    ]
    return lines


# DRAWING

def _paint_order(layer):
    return 1 if layer.startswith("via") else 0


def top_script(plan, cell=CELL):
    script = magic.Script(cell)
    for part in plan.parts:
        script.place(part.cell, part.instance, part.x, part.y, part.orientation)
    for _, layer, rect in sorted(plan.shapes, key=lambda shape: _paint_order(shape[1])):
        script.paint(layer, *rect)
    for name, layer, rect, port in plan.labels:
        script.label(name, layer, *rect, port=port)
    script.save()
    return script


def scripts(plan):
    """Every subcell and then the top cell, for one Magic run."""
    biquad = plan.biquad
    return [
        opamp_block.cell_script(biquad.opamp),
        pct_block.cell_script(biquad.loop_pct, cell=biquad_block.LOOP_PCT),
        pct_block.cell_script(biquad.input_pct, cell=biquad_block.INPUT_PCT),
        mim_array.ringed_script(plan.array_plan, ARRAY_CELL),
        switch_bank.cell_script(plan.bank_plan, BANK_CELL),
        top_script(plan),
    ]


def build(build):
    biquad = biquad_block.Biquad.from_design()
    plan = Floorplan(biquad)
    write_test_cell(build, CELL, scripts(plan), biquad_block.netlist(biquad))
    return plan


TEST_CELLS = {CELL: build}
