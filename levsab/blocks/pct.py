import numbers
from dataclasses import dataclass

from levsab import magic
from levsab.blocks.opamp import TAP_REACH
from levsab.primitives import guard_ring, length, mim_array, render, switch_pair, write_test_cell
from levsab.primitives.guard_ring import GuardRing
from levsab.primitives.kit import DEVICE_OVERHANG, DEVICES, PAD_HALF, PAD_OFFSET
from levsab.primitives.switch_pair import STRAP_END, TRUNK_HALF, TRUNK_OFFSET, VIA_HALF, SwitchPair

CELL = "pct"
TEMPLATE = "pct.spice.j2"
PORTS = ("vin", "plate", "n1", "n2", "sum", "vcm", "fixed", "sample", "sample_b", "join", "join_b", "dump",
         "vdd", "vss")

# Nets that trade places when the cell is mirrored about its axis
MIRROR = {"n1": "n2", "n2": "n1", "vcm": "sum", "sum": "vcm", "plate": "fixed", "fixed": "plate"}

# FLOORPLAN, um
ARRAY_OFFSET = 0.1              # each array off the axis, so that the two spines' vias keep apart
ARRAY_SPACE = 0.8               # array's top vss line to the dump row's gate bar
ROW_SPACE = 0.6                 # between the dump row and the join row
COLUMN_GAP = 4.5                # between the plate column and the axis switches
CROSSING_OFFSET = 0.5           # n1 and n2 crossings below and above the join's mid-row
PLATE_SPACE = 1.5               # plate run outside the array
BOTTOM_SPACE = 0.8              # array's vss bus to the bottom runs
FIXED_RUN = 1.0
RING_CLEARANCE = 0.3
RING_SPACE = 0.5

# WIRES
WIRE = 0.4
VIA1 = 0.26
VIA2 = 0.28
PIN_VIA_INSET = 0.07            # a via on a bus end needs the bus on both sides of it
PIN_WIRE = 0.35
PLATE_STRAP = 0.2


def mirror_rect(rect):
    x1, y1, x2, y2 = rect
    return (-x2, y1, -x1, y2)


# PARAMETERS

@dataclass(frozen=True)
class Capacitor:
    name: str
    units: int
    top: str
    bottom: str


@dataclass(frozen=True)
class Switch:
    """One switch_pair.  halves holds (node net, terminal net) of its left
    switch, then of its right one; halves on the same nets are in parallel."""

    name: str
    form: str
    gate: str
    gate_b: str
    halves: tuple
    column: str  # "axis" or "plate"
    w: float


@dataclass(frozen=True)
class Pct:
    """One PCT of C units: Ca = Cb = 2C MiM units.  Every switch device is
    w by l, but the join's, which are join_w by l, and the input switch's,
    which are input_w by l when input_w is given."""

    c: int = 1
    w: float = 2.0
    l: float = 0.35
    side: float = 9.85
    join_w: float = 0.8     # the join injects into n2, so it is kept at the narrowest the pair allows
    input_w: float = None

    def __post_init__(self):
        if isinstance(self.c, bool) or not isinstance(self.c, numbers.Integral):
            raise ValueError(f"pct: C must be a whole number of MiM units, got {self.c!r}")
        if self.c < 1:
            raise ValueError(f"pct: C = {self.c} units, but a PCT needs at least 1 unit")
        length("pct", "join_w", self.join_w, *switch_pair.W_RANGE, grid=switch_pair.DIMENSION_GRID)
        if self.input_w is not None:
            length("pct", "input_w", self.input_w, *switch_pair.W_RANGE, grid=switch_pair.DIMENSION_GRID)
        try:
            for form in switch_pair.FORMS:
                SwitchPair(form, self.w, self.l)
            SwitchPair("tgate", self.join_w, self.l)
            mim_array.MimArray({"C": self.units}, side=self.side)
        except ValueError as error:
            raise ValueError(f"pct: {error}") from error

    @classmethod
    def from_design(cls, **overrides):
        """The loop PCT of the design record."""
        from levsab import synthesis

        design = synthesis.design()
        values = {"c": design.counts["C"], "side": synthesis.mim_side_um(design.target.unit_ff)}
        values.update(overrides)
        return cls(**values)

    @property
    def sample_w(self):
        return self.w if self.input_w is None else self.input_w

    @property
    def units(self):
        return 2 * self.c

    @property
    def ports(self):
        return PORTS

    def pair(self, switch):
        return SwitchPair(switch.form, switch.w, self.l)

    @property
    def capacitors(self):
        return (Capacitor("CA", self.units, "n1", "plate"),
                Capacitor("CB", self.units, "n2", "fixed"))

    @property
    def switches(self):
        w = self.w
        return (
            Switch("INPUT", "tgate", "sample", "sample_b", (("plate", "vin"), ("plate", "vin")), "plate",
                   self.sample_w),
            Switch("JOIN", "tgate", "join", "join_b", (("n1", "n2"), ("n2", "n1")), "axis", self.join_w),
            Switch("RETURN", "nmos", "dump", None, (("plate", "vcm"), ("plate", "vcm")), "plate", w),
            Switch("DUMP", "nmos", "dump", None, (("n1", "vcm"), ("n2", "sum")), "axis", w),
        )


def netlist(pct, cell=CELL):
    return render(TEMPLATE, cell=cell, pct=pct, devices=DEVICES, mim=mim_array.DEVICE)


# FLOORPLAN

class _Recorder:
    """Stands in for a Script and keeps what mim_array.draw paints."""

    def __init__(self):
        self.shapes = []

    def paint(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, magic.rect(x1, y1, x2, y2)))


class Floorplan:
    """Ca's array is the mirror image of Cb's about x = 0, the join and dump
    pairs sit on that axis above the arrays, and the plate switches stand in
    a column to the left of them, but for the return pair beside an input
    pair wider than the join's rows.  Routing is kept as (net, layer, rect)."""

    def __init__(self, pct):
        self.pct = pct
        self.pairs = {switch.name: pct.pair(switch) for switch in pct.switches}
        self.input, self.join = self.pairs["INPUT"], self.pairs["JOIN"]
        self.shapes = []
        self.crossings = []
        self.labels = {}

        self._place_arrays()
        self._place_switches()
        self._route_nodes()
        self._route_plate_column()
        self._route_bottom()
        self._place_rings()
        self._place_labels()

    # ARRAYS

    def _place_arrays(self):
        # mim_array routes a unit through a frame that is turned, not mirrored,
        # for a left-hand channel, so one array holding Ca and Cb cannot be
        # mirror-symmetric.  Each capacitor gets its own array, and Ca's is
        # painted as the mirror image of Cb's.
        self.plan = mim_array.plan_array(mim_array.MimArray({"C": self.pct.units}, side=self.pct.side))
        left, bottom, right, top = mim_array.extent(self.plan)
        self.array_dx = magic.snap(ARRAY_OFFSET - left)
        recorder = _Recorder()
        pins = mim_array.draw(recorder, self.plan, self.array_dx, 0.0)
        self.array_shapes = recorder.shapes
        self.array_top, self.array_bottom = magic.snap(top), magic.snap(bottom)
        self.array_outer = magic.snap(right + self.array_dx)
        self.top_pin = magic.rect(*pins["c_top"][1:])
        self.bottom_pin = magic.rect(*pins["c_bottom"][1:])
        self.vss_pin = magic.rect(*pins["vss"][1:])

    def array_halves(self):
        """(node, shapes) of Cb's array on the right and Ca's, mirrored, on the left."""
        return [("n2", self.array_shapes),
                ("n1", [(layer, mirror_rect(rect)) for layer, rect in self.array_shapes])]

    # SWITCHES

    def _place_switches(self):
        def depth(w):
            return w / 2 + DEVICE_OVERHANG["nmos"]

        w, join_w, sample_w = self.pct.w, self.pct.join_w, self.pct.sample_w
        self.dump_y = magic.snap(self.array_top + ARRAY_SPACE + depth(w))
        self.join_y = magic.snap(self.dump_y + depth(w) + ROW_SPACE + depth(max(w, join_w)))
        self.input_y = max(self.join_y, magic.snap(self.array_top + ARRAY_SPACE + depth(sample_w)))
        self.pmos_y = magic.snap(self.input_y + self.input.rows[1][1])
        self.join_pmos_y = magic.snap(self.join_y + self.join.rows[1][1])
        self.plate_x = -magic.snap(2 * self.input.outer_x() + COLUMN_GAP)

        # The return pair moves out from under an input pair wider than the
        # join's rows, whose NMOS row reaches down into it, to the dump row
        # midway between the plate column and the axis.  Raising the input pair
        # instead would grow the cell by half the extra width, more than the
        # biquad's channel leaves.
        self.return_x = self.plate_x
        if sample_w > max(w, join_w):
            self.return_x = magic.snap(self.plate_x / 2)
            if self.return_x + self.pairs["RETURN"].outer_x() > -self.pairs["DUMP"].outer_x():
                raise RuntimeError("pct: the return pair does not fit beside the dump pair")
        self.positions = {"INPUT": (self.plate_x, self.input_y), "JOIN": (0.0, self.join_y),
                          "RETURN": (self.return_x, self.dump_y), "DUMP": (0.0, self.dump_y)}

        # strip and trunk x on the right-hand switch of a pair, fingers = 1;
        # they follow l alone, so every pair shares them
        pair = self.input
        self.inner_x = abs(pair.strip_x(1, 1))
        self.outer_x = abs(pair.strip_x(1, 0))
        self.node_trunk = self.inner_x - TRUNK_OFFSET
        self.terminal_trunk = self.outer_x + TRUNK_OFFSET
        self.reach = pair.gate_bars()[0][1][2]

        # strap offsets, which follow w
        self.strap = self.pairs["DUMP"].strap_offset
        self.input_strap = self.input.strap_offset

    def pair_of(self, switch):
        return self.pairs[switch.name]

    @staticmethod
    def gate_level(pair, row_y, kind, toward):
        return row_y + toward * (pair.w / 2 + PAD_OFFSET[kind])

    def add(self, net, layer, rect):
        self.shapes.append((net, layer, magic.rect(*rect)))

    def add_mirrored(self, net, layer, rect):
        """rect on the right for net, and its mirror image for net's mirror."""
        self.add(net, layer, rect)
        self.add(MIRROR.get(net, net), layer, mirror_rect(rect))

    # NODE 1 AND NODE 2

    def _route_nodes(self):
        # risers from the top-plate buses through the dump strap to the join strap
        x1, y1, _, y2 = self.top_pin
        x2 = x1 + PIN_WIRE
        top = self.join_y + self.join.strap_offset + VIA_HALF
        self.add_mirrored("n2", "metal2", (x1, y1 - 0.05, x2, top))
        self.add_mirrored("n2", "via1", (x1 + PIN_VIA_INSET, y1 + 0.02, x1 + PIN_VIA_INSET + VIA1, y2 - 0.02))
        dump_strap = (self.inner_x - VIA_HALF - STRAP_END, self.inner_x + VIA_HALF + STRAP_END)
        if not (x1 < dump_strap[1] and x2 > dump_strap[0]) or x2 > self.outer_x - VIA_HALF - STRAP_END - 0.14:
            raise RuntimeError("pct: the top-plate riser misses the dump strap")

        # The crossed join halves meet their far nodes on metal3.  The two
        # crossings cannot be mirror images, so they share length and layer
        # and sit as far below the join's mid-row as above it, where its two
        # rows mirror each other.
        middle = self.join_y + self.join.rows[1][1] / 2
        for net, y, side in (("n1", middle - CROSSING_OFFSET, 1), ("n2", middle + CROSSING_OFFSET, -1)):
            near, far = -side * self.node_trunk, side * self.terminal_trunk
            wire = magic.rect(min(near, far) - WIRE / 2, y - WIRE / 2, max(near, far) + WIRE / 2, y + WIRE / 2)
            self.crossings.append((net, "metal3", wire))
            for x in (near, far):
                self.crossings.append((net, "via2", magic.square(x, y, VIA2)))

    # PLATE COLUMN

    def _route_plate_column(self):
        x = self.plate_x
        so = self.strap
        tie = self.inner_x + VIA_HALF + STRAP_END

        # vcm from the dump pair's left terminal to the return pair, sum mirrored
        low, high = self.dump_y - so - VIA_HALF, self.dump_y - so + VIA_HALF
        self.add_mirrored("sum", "metal2", (self.outer_x - VIA_HALF - STRAP_END, low,
                                            -self.return_x + self.outer_x + VIA_HALF + STRAP_END, high))

        # dump's gate bar out to the return pair, with a mirrored stub on the right
        y = self.gate_level(self.pairs["DUMP"], self.dump_y, "nmos", -1)
        self.add_mirrored("dump", "metal1", (self.reach, y - PAD_HALF, -self.return_x - self.reach, y + PAD_HALF))

        # plate: return pair's node straps, input pair's node straps and trunks
        node_y = self.input_y + self.input_strap
        self.add("plate", "metal2", (min(x - PLATE_STRAP / 2, self.return_x - tie), self.dump_y + so - VIA_HALF,
                                     self.return_x + tie, self.dump_y + so + VIA_HALF))
        self.add("plate", "metal2", (x - self.node_trunk, node_y - VIA_HALF, x + self.node_trunk, node_y + VIA_HALF))
        self.add("plate", "metal2", (x - PLATE_STRAP / 2, self.dump_y + so - VIA_HALF,
                                     x + PLATE_STRAP / 2, node_y + VIA_HALF))
        self.plate_run_y = magic.snap((self.dump_y + self.join_y) / 2)
        self.add("plate", "metal2", magic.square(x, self.plate_run_y, WIRE))
        self.add("plate", "via2", magic.square(x, self.plate_run_y, VIA2))

        # vin: the input pair's PMOS terminal straps
        reach = self.terminal_trunk + TRUNK_HALF
        y = self.pmos_y + self.input_strap
        self.add("vin", "metal2", (x - reach, y - VIA_HALF, x + reach, y + VIA_HALF))

    # BOTTOM PLATES

    def _route_bottom(self):
        x1, y1, _, y2 = self.bottom_pin
        x2 = x1 + PIN_WIRE
        self.bottom_run_y = magic.snap(self.array_bottom - BOTTOM_SPACE - WIRE / 2)
        low = self.bottom_run_y - WIRE / 2
        self.plate_left_x = magic.snap(-self.array_outer - PLATE_SPACE - WIRE / 2)

        # drops from both bottom-plate buses, fixed mirroring plate
        self.add_mirrored("fixed", "metal1", (x1, low, x2, y2 + 0.05))
        self.add_mirrored("fixed", "via1", (x1 + PIN_VIA_INSET, y1 + 0.02, x1 + PIN_VIA_INSET + VIA1, y2 - 0.02))
        self.add_mirrored("fixed", "via1", (x1 + PIN_VIA_INSET, self.bottom_run_y - VIA1 / 2,
                                            x1 + PIN_VIA_INSET + VIA1, self.bottom_run_y + VIA1 / 2))
        self.add_mirrored("fixed", "metal2", (x1, low, x2 + FIXED_RUN, low + WIRE))

        # plate round the outside of Ca's array to the plate column
        self.add("plate", "metal2", (self.plate_left_x - WIRE / 2, low, -x1, low + WIRE))
        self.add("plate", "via2", magic.square(self.plate_left_x, self.bottom_run_y, VIA2))
        self.add("plate", "metal3", (self.plate_left_x - WIRE / 2, low,
                                     self.plate_left_x + WIRE / 2, self.plate_run_y + WIRE / 2))
        self.add("plate", "metal3", (self.plate_left_x - WIRE / 2, self.plate_run_y - WIRE / 2,
                                     self.plate_x + WIRE / 2, self.plate_run_y + WIRE / 2))

    # RINGS

    def _place_rings(self):
        # One well per PMOS row.  A single well across both columns would keep
        # the p-tap reach, which Magic grows round every nwell, from the join's
        # NMOS row (LU.2).  Both wells rise to the taller one's top, so that
        # one bridge meets both top bands.
        boxes = []
        for name in ("JOIN", "INPUT"):
            x, y = self.positions[name]
            x1, y1, x2, y2 = self.pairs[name].pmos_extent()
            boxes.append((x + x1 - RING_CLEARANCE, y + y1 - RING_CLEARANCE,
                          x + x2 + RING_CLEARANCE, y + y2 + RING_CLEARANCE))
        top = max(box[3] for box in boxes)
        self.wells = [GuardRing("ntap", "vdd", *magic.rect(x1, y1, x2, top)) for x1, y1, x2, _ in boxes]
        join_well, input_well = self.wells

        # vdd bridge between the wells' top bands, with a mirrored stub
        inset = magic.snap((join_well.width - guard_ring.METAL_WIDTH) / 2)
        _, low, _, high = join_well.band(inset, guard_ring.METAL_WIDTH)[1]
        self.add_mirrored("vdd", "metal1", (join_well.x2 + inset, low, -input_well.x1 - inset, high))
        self.bridge_y = magic.snap((low + high) / 2)

        side = magic.snap(-self.plate_left_x + WIRE / 2 + RING_SPACE)
        bottom = magic.snap(self.bottom_run_y - WIRE / 2 - RING_SPACE)
        top = magic.snap(max(well.extent[3] for well in self.wells) + RING_CLEARANCE)
        self.substrate = GuardRing("ptap", "vss", -side, bottom, side, top)

        # Tall PMOS rows can lift the top band beyond the p-tap reach (LU.2) of
        # the dump row.  A tap finger then hangs from the band down to the dump
        # row on either side of the wells, where nothing else is drawn.
        self.tap_fingers = []
        row_bottom = magic.snap(self.dump_y - self.pct.w / 2)
        if self.substrate.outer[3] - row_bottom > TAP_REACH:
            right = magic.snap(input_well.extent[0] - RING_CLEARANCE - guard_ring.TAP_WIDTH)
            left = magic.snap(right - guard_ring.INNER_MIN)
            self.tap_fingers = [GuardRing("ptap", "vss", left, row_bottom, right, top),
                                GuardRing("ptap", "vss", -right, row_bottom, -left, top)]

        # The arrays' vss buses end on their spine vias, so they are joined
        # across the axis to give the vias their metal2 overlap.
        x1, y1, _, y2 = self.vss_pin
        self.add("vss", "metal2", (-x1, y1, x1, y2))
        spine = ARRAY_OFFSET + mim_array.SPINE_WIDTH
        self.add("vss", "metal1", (-spine, self.substrate.outer[1] + 0.1, spine, self.array_bottom + 0.1))

    # LABELS

    def _place_labels(self):
        def box(x, y):
            return magic.square(x, y, 0.2)

        riser_x = self.top_pin[0] + PIN_WIRE / 2
        riser_y = self.array_top + ARRAY_SPACE / 2
        so = self.strap
        gate_x = self.plate_x / 2
        bottom_x = self.bottom_pin[0] + PIN_WIRE / 2
        end = -self.return_x + self.outer_x + VIA_HALF + STRAP_END - 0.2
        input_gate = (self.gate_level(self.input, self.input_y, "nmos", -1),
                      self.gate_level(self.input, self.pmos_y, "pmos", 1))

        # The join's gates are labelled on its own bars at the axis and get no
        # wire of their own, so that they pass n1 and n2 alike.
        join_gate = (self.gate_level(self.join, self.join_y, "nmos", -1),
                     self.gate_level(self.join, self.join_pmos_y, "pmos", 1))
        self.labels = {
            "vin": ("metal2", box(self.plate_x, self.pmos_y + self.input_strap)),
            "plate": ("metal2", box(self.plate_x, (self.dump_y + so + self.plate_run_y) / 2)),
            "n1": ("metal2", box(-riser_x, riser_y)),
            "n2": ("metal2", box(riser_x, riser_y)),
            "sum": ("metal2", box(end, self.dump_y - so)),
            "vcm": ("metal2", box(-end, self.dump_y - so)),
            "fixed": ("metal2", box(bottom_x + FIXED_RUN, self.bottom_run_y)),
            "sample": ("metal1", box(self.plate_x, input_gate[0])),
            "sample_b": ("metal1", box(self.plate_x, input_gate[1])),
            "join": ("metal1", box(0.0, join_gate[0])),
            "join_b": ("metal1", box(0.0, join_gate[1])),
            "dump": ("metal1", box(gate_x, self.gate_level(self.pairs["DUMP"], self.dump_y, "nmos", -1))),
            "vdd": ("metal1", self.wells[0].label_box()),
            "vss": ("metal1", self.substrate.label_box()),
        }

    # QUERIES

    def node_shapes(self, net):
        return sorted((layer, rect) for owner, layer, rect in self.shapes if owner == net)

    @property
    def extent(self):
        return self.substrate.outer

    @property
    def area_um2(self):
        x1, y1, x2, y2 = self.extent
        return (x2 - x1) * (y2 - y1)


# DRAWING

def _paint_order(layer):
    return 1 if layer.startswith("via") else 0


def draw(script, plan):
    shapes = [(layer, rect) for _, shapes in plan.array_halves() for layer, rect in shapes]
    shapes += [(layer, rect) for _, layer, rect in plan.shapes + plan.crossings]
    for layer, rect in sorted(shapes, key=lambda shape: _paint_order(shape[0])):
        script.paint(layer, *rect)

    unlabelled = dict.fromkeys(("n1", "n2", "t1", "t2", "clk", "clkb"))
    for switch in plan.pct.switches:
        x, y = plan.positions[switch.name]
        switch_pair.draw(script, plan.pair_of(switch), x, y, prefix=f"{switch.name.lower()}_",
                         nets=unlabelled)

    for ring in (*plan.wells, plan.substrate, *plan.tap_fingers):
        guard_ring.draw(script, ring, label=False)

    for net in PORTS:
        layer, rect = plan.labels[net]
        script.label(net, layer, *rect)


def cell_script(pct, cell=CELL):
    script = magic.Script(cell)
    draw(script, Floorplan(pct))
    script.save()
    return script


def build(build_dir, pct=None, cell=CELL):
    pct = pct or Pct.from_design()
    write_test_cell(build_dir, cell, [cell_script(pct, cell)], netlist(pct, cell))
    return pct


TEST_CELLS = {CELL: build}
