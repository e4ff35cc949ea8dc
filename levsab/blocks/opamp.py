from dataclasses import dataclass, field

from levsab import magic, synthesis
from levsab.primitives import finger_row, guard_ring, length, mim_array, render, write_test_cell
from levsab.primitives.guard_ring import GuardRing
from levsab.primitives.input_pair import InputPair
from levsab.primitives.kit import DEVICES
from levsab.primitives.mirror import Mirror
from levsab.primitives.transistor import Transistor

CELL = "opamp"
TEMPLATE = "opamp.spice.j2"
PORTS = ("inp", "inn", "out", "ibias", "vdd", "vss")

# INTERNAL NETS
FIRST = "first"                 # first-stage output, gate of the driver
DIODE = "diode"                 # diode side of the load mirror
TAIL = "tail"
PBIAS = "pbias"
COMP = "comp"                   # between the nulling device and Cc


# PARAMETERS

@dataclass(frozen=True)
class OpAmp:
    """Two-stage Miller op-amp: PMOS pair with its body on the tail, NMOS
    mirror load, NMOS common-source driver with a PMOS source, and Cc in
    series with a triode NMOS from the first-stage output to out.  The 5 uA
    on ibias sets every current through the NMOS bias mirror and the two PMOS
    mirrors, whose diodes share pbias."""

    pair: InputPair = field(default_factory=lambda: InputPair("pmos", w=12.4, l=1.0, fingers=16))
    load: Mirror = field(default_factory=lambda: Mirror("nmos", w=8.0, l=5.0, reference=4, output=4))
    bias: Mirror = field(default_factory=lambda: Mirror("nmos", w=2.0, l=2.0, reference=4, output=6))
    tail: Mirror = field(default_factory=lambda: Mirror("pmos", w=2.0, l=2.0, reference=2, output=24))
    source: Mirror = field(default_factory=lambda: Mirror("pmos", w=2.0, l=2.0, reference=2, output=24))
    driver: Transistor = field(default_factory=lambda: Transistor("nmos", w=8.0, l=1.0, fingers=8))
    null: Transistor = field(default_factory=lambda: Transistor("nmos", w=1.2, l=1.0, fingers=2))
    cc_units: int = 3
    cc_side: float = 19.25
    ibias_ua: float = 5.0

    def __post_init__(self):
        checks = (("pair", InputPair, "pmos"), ("load", Mirror, "nmos"), ("bias", Mirror, "nmos"),
                  ("tail", Mirror, "pmos"), ("source", Mirror, "pmos"), ("driver", Transistor, "nmos"),
                  ("null", Transistor, "nmos"))
        for name, kind, form in checks:
            part = getattr(self, name)
            if not isinstance(part, kind) or part.form != form:
                raise ValueError(f"opamp: {name} must be an {form} {kind.__name__}, got {part!r}")
        if self.load.reference != self.load.output:
            raise ValueError(f"opamp: the load mirror must be 1:1, got {self.load.reference}:{self.load.output}")
        if (self.tail.w, self.tail.l) != (self.source.w, self.source.l):
            raise ValueError("opamp: the tail and source mirrors share pbias, so their fingers must be equal")
        if isinstance(self.cc_units, bool) or not isinstance(self.cc_units, int) or not 1 <= self.cc_units <= 16:
            raise ValueError(f"opamp: cc_units must be a whole number from 1 to 16, got {self.cc_units!r}")
        length("opamp", "cc_side", self.cc_side, 1.0, mim_array.MAX_SIDE, grid=0.01)
        length("opamp", "ibias_ua", self.ibias_ua, 0.5, 50.0, grid=0.01)

    @property
    def ports(self):
        return PORTS

    # CURRENTS, uA, from finger counts

    @property
    def pbias_ua(self):
        return self.ibias_ua * self.bias.output / self.bias.reference

    @property
    def finger_ua(self):
        """Current of one PMOS bias finger: both mirrors' diodes share pbias."""
        return self.pbias_ua / (self.tail.reference + self.source.reference)

    @property
    def tail_ua(self):
        return self.finger_ua * self.tail.output

    @property
    def driver_ua(self):
        return self.finger_ua * self.source.output

    @property
    def supply_ua(self):
        """Nominal supply current, the ibias reference included."""
        return self.ibias_ua + self.pbias_ua + self.tail_ua + self.driver_ua

    @property
    def cc_ff(self):
        return self.cc_units * synthesis.mim_unit_ff(self.cc_side)

    # NETLIST

    def parts(self):
        """(prefix, primitive, nets of its ports) of every part."""
        return (
            ("BIAS", self.bias, {"in": "ibias", "out": PBIAS, "common": "vss", "bulk": "vss"}),
            ("TAIL", self.tail, {"in": PBIAS, "out": TAIL, "common": "vdd", "bulk": "vdd"}),
            ("SOURCE", self.source, {"in": PBIAS, "out": "out", "common": "vdd", "bulk": "vdd"}),
            ("PAIR", self.pair, {"inp": "inp", "inn": "inn", "outp": FIRST, "outn": DIODE,
                                 "tail": TAIL, "bulk": TAIL}),
            ("LOAD", self.load, {"in": DIODE, "out": FIRST, "common": "vss", "bulk": "vss"}),
            ("DRIVER", self.driver, {"drain": "out", "gate": FIRST, "source": "vss", "bulk": "vss"}),
            ("NULL", self.null, {"drain": FIRST, "gate": "vdd", "source": COMP, "bulk": "vss"}),
        )

    def devices(self):
        """(instance, drain, gate, source, bulk, kind, w, l) of every MOS finger."""
        lines = []
        for prefix, part, nets in self.parts():
            for instance, drain, gate, source in part.devices():
                lines.append((f"X{prefix}_{instance[1:]}", nets[drain], nets[gate], nets[source],
                              nets["bulk"], DEVICES[part.form], part.w, part.l))
        return lines

    def capacitors(self):
        """(instance, top, bottom) of every Cc unit: the top plate on the
        nulling device, the bottom plate on the low-impedance output."""
        return [(f"XCC_{index}", COMP, "out") for index in range(1, self.cc_units + 1)]


def netlist(opamp, cell=CELL):
    return render(TEMPLATE, cell=cell, opamp=opamp, mim=mim_array.DEVICE)


# FLOORPLAN, um
RING_CLEARANCE = 0.3            # row extent to its first ring
WELL_SPACE = 0.3                # nwell to its p-tap ring
BAND = guard_ring.TAP_WIDTH
CC_GAP = 1.2                    # strips to the Cc spine, room for the comp and out risers
RISER_INSET = 0.45              # gap risers off the strips' right edge
STRIP_MAX = 28.0                # inner short side of a ring (design review R4)
IMPLANT_SURROUND = 0.125        # psdm and nsdm that Magic writes past a tap
TAP_REACH = 15.0                # diffusion to its tap (LU.2, LU.3)

# WIRES
WIRE = 0.3
STRAP = 0.26
TRUNK = 0.4                     # metal3
TRUNK_PITCH = 0.8
VIA1 = 0.26
VIA2 = 0.28
STRAP_END = 0.18                # strap past its last via1


def ring_margin(form):
    """Row extent to the outer edge of its rings."""
    margin = RING_CLEARANCE + BAND
    if form == "pmos":
        margin += guard_ring.NWELL_SURROUND + WELL_SPACE + BAND
    return magic.snap(margin)


# STRIPS

@dataclass(frozen=True)
class Strip:
    """One part's row centred on (x, y) inside its own rings, innermost first.
    extra holds shapes that the op-amp adds inside the row, relative to its
    centre."""

    name: str
    part: object
    x: float
    y: float
    well: str = "vdd"           # net of a PMOS row's n-tap ring
    extra: tuple = ()
    half_height: float = 0.0    # least half height inside the rings, to line up a row's bands

    @property
    def form(self):
        return self.part.form

    @property
    def row(self):
        return self.part.row

    def at(self, rect):
        x1, y1, x2, y2 = rect
        return magic.rect(self.x + x1, self.y + y1, self.x + x2, self.y + y2)

    @property
    def extent(self):
        return self.at(inner_extent(self.part, self.extra, self.half_height))

    @property
    def diffusion(self):
        row = self.row
        return self.at((-row.half_width, -row.w / 2, row.half_width, row.w / 2))

    @property
    def rings(self):
        x1, y1, x2, y2 = magic.grow(self.extent, RING_CLEARANCE)
        if self.form == "nmos":
            return (GuardRing("ptap", "vss", x1, y1, x2, y2),)
        well = GuardRing("ntap", self.well, x1, y1, x2, y2)
        return (well, GuardRing("ptap", "vss", *magic.grow(well.extent, WELL_SPACE)))

    @property
    def outer(self):
        return magic.rect(*self.rings[-1].outer)

    def strip_xs(self, owner):
        row = self.row
        return [magic.snap(self.x + row.strip_x(j)) for j, name in enumerate(row.strips()) if name == owner]

    def strip_x(self, j):
        return magic.snap(self.x + self.row.strip_x(j))

    def band_x(self, side, ring=0):
        """Centre of a ring's left (-1) or right (1) band."""
        r = self.rings[ring]
        return magic.snap(r.x1 - BAND / 2 if side < 0 else r.x2 + BAND / 2)

    def band_y(self, side, ring=0):
        """Centre of a ring's bottom (-1) or top (1) band."""
        r = self.rings[ring]
        return magic.snap(r.y1 - BAND / 2 if side < 0 else r.y2 + BAND / 2)


def inner_extent(part, extra=(), half_height=0.0):
    x1, y1, x2, y2 = magic.union([part.extent()] + [rect for _, rect in extra])
    return magic.rect(x1, min(y1, -half_height), x2, max(y2, half_height))


def placed(name, part, left=None, right=None, bottom=None, top=None, well="vdd", extra=(), half_height=0.0):
    """A Strip whose outer ring has its edges where asked."""
    x1, y1, x2, y2 = inner_extent(part, extra, half_height)
    margin = ring_margin(part.form)
    x = left + margin - x1 if left is not None else right - margin - x2
    y = bottom + margin - y1 if bottom is not None else top - margin - y2
    return Strip(name, part, magic.snap(x), magic.snap(y), well, tuple(extra), half_height)


def strip_problems(strips, width_max=STRIP_MAX, reach_max=TAP_REACH):
    """What keeps each row from its own tap.  A row must sit inside a ring of
    the tap its devices need (p-tap for NMOS, n-tap for PMOS), the ring's
    inner short side must be at most width_max, and no point of the row's
    diffusion may be farther than reach_max from that ring."""
    problems = []
    for strip in strips:
        tap = {"nmos": "ptap", "pmos": "ntap"}.get(strip.form)
        if tap is None:
            problems.append(f"{strip.name}: unknown form {strip.form!r}")
            continue
        box = magic.union([strip.extent, strip.diffusion])
        rings = [ring for ring in strip.rings if ring.kind == tap and ring.x1 <= box[0] and ring.y1 <= box[1]
                 and box[2] <= ring.x2 and box[3] <= ring.y2]
        if not rings:
            problems.append(f"{strip.name}: no {tap} ring around the row")
            continue
        ring = rings[0]
        width = min(ring.x2 - ring.x1, ring.y2 - ring.y1)
        if width > width_max + 1e-9:
            problems.append(f"{strip.name}: ring {width:.2f} um wide inside, over {width_max} um")

        # The diffusion point farthest from the ring is the one nearest the
        # ring's centre, taken along x and y apart.
        d1, e1, d2, e2 = strip.diffusion
        reaches = []
        for low, high, inner_low, inner_high in ((d1, d2, ring.x1, ring.x2), (e1, e2, ring.y1, ring.y2)):
            middle = min(max((inner_low + inner_high) / 2, low), high)
            reaches.append(min(middle - inner_low, inner_high - middle))
        reach = min(reaches)
        if reach > reach_max + 1e-9:
            problems.append(f"{strip.name}: diffusion {reach:.2f} um from its {tap}, over {reach_max} um")
    return problems


class _Recorder:
    """Stands in for a Script and keeps what mim_array.draw paints."""

    def __init__(self):
        self.shapes = []

    def paint(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, magic.rect(x1, y1, x2, y2)))


class Floorplan:
    """The op-amp in strips, each row inside its own rings.  The left column
    holds, from the bottom, the source mirror, the load mirror with the
    driver, the input pair with the bias mirror, and the tail mirror with the
    nulling device above its right end; Cc stands to the right.  Rows are
    strapped on metal2 and joined by metal3 trunks.  Neighbouring strips'
    outer rings abut and are joined over the seam, which ties every vss ring
    on metal1."""

    def __init__(self, opamp):
        self.opamp = opamp
        self.shapes = []                    # (net, layer, rect)
        self.labels = {}
        self._place_strips()
        self._place_cc()
        self._bridge_rings()
        self._route_rows()
        self._route_trunks()
        self._route_cc()
        self._place_labels()
        self._check()

    # PLACEMENT

    def _place_strips(self):
        opamp = self.opamp
        driver_row, null_row = opamp.driver.row, opamp.null.row
        driver_extra = driver_row.pad_patches() + driver_row.gate_bar("device", 1)
        null_extra = null_row.pad_patches() + null_row.gate_bar("device", -1)

        # load and driver share one row, so both reach as high and as low
        half = max(max(abs(y) for y in inner_extent(part, extra)[1::2])
                   for part, extra in ((opamp.load, ()), (opamp.driver, driver_extra)))

        # Rings abut rather than share a band: Magic cuts the contacts of each
        # band on its own, and a corner of one ring on the band of another
        # puts two cuts closer than licon.2 and ct.2 allow.
        source = placed("SOURCE", opamp.source, left=0.0, bottom=0.0)
        load = placed("LOAD", opamp.load, left=0.0, bottom=source.outer[3], half_height=half)
        driver = placed("DRIVER", opamp.driver, left=load.outer[2], bottom=load.outer[1],
                        extra=driver_extra, half_height=half)
        pair = placed("PAIR", opamp.pair, left=0.0, bottom=load.outer[3], well=TAIL)
        bias = placed("BIAS", opamp.bias, left=pair.outer[2], top=pair.outer[3])
        tail = placed("TAIL", opamp.tail, left=0.0, bottom=pair.outer[3])
        self.right = max(strip.outer[2] for strip in (source, load, driver, pair, bias, tail))
        null = placed("NULL", opamp.null, right=tail.outer[2], bottom=tail.outer[3], extra=null_extra)
        self.strips = {strip.name: strip for strip in (source, load, driver, pair, bias, tail, null)}

    def _place_cc(self):
        opamp = self.opamp
        self.plan = mim_array.plan_array(mim_array.MimArray({"CC": opamp.cc_units}, side=opamp.cc_side,
                                                            ring=False))
        left, bottom, right, top = mim_array.extent(self.plan)
        column_top = max(strip.outer[3] for strip in self.strips.values())
        dx = magic.snap(self.right + CC_GAP - left)
        dy = magic.snap(column_top - top)
        recorder = _Recorder()
        pins = mim_array.draw(recorder, self.plan, dx, dy)
        self.cc_shapes = recorder.shapes
        self.cc_extent = magic.rect(left + dx, bottom + dy, right + dx, top + dy)
        self.cc_pins = {net: magic.rect(*box) for net, (_, *box) in pins.items()}

    # WIRING HELPERS

    def add(self, net, layer, rect):
        self.shapes.append((net, layer, magic.rect(*rect)))

    def hline(self, net, layer, x1, x2, y, width=WIRE):
        self.add(net, layer, (min(x1, x2), y - width / 2, max(x1, x2), y + width / 2))

    def vline(self, net, layer, x, y1, y2, width=WIRE):
        self.add(net, layer, (x - width / 2, min(y1, y2), x + width / 2, max(y1, y2)))

    def via1(self, net, x, y, along="x"):
        """A via1 whose metal2 pad runs along x or y and whose metal1 pad runs across."""
        m1, m2 = ((0.13, 0.16), (0.16, 0.13)) if along == "x" else ((0.16, 0.13), (0.13, 0.16))
        self.add(net, "metal1", (x - m1[0], y - m1[1], x + m1[0], y + m1[1]))
        self.add(net, "metal2", (x - m2[0], y - m2[1], x + m2[0], y + m2[1]))
        self.add(net, "via1", magic.square(x, y, VIA1))

    def via2(self, net, x, y):
        self.add(net, "metal2", (x - 0.2, y - 0.17, x + 0.2, y + 0.17))
        self.add(net, "metal3", magic.square(x, y, TRUNK))
        self.add(net, "via2", magic.square(x, y, VIA2))

    def trunk(self, net, x, y1, y2):
        """A metal3 trunk between via2s at (x, y1) and (x, y2)."""
        self.via2(net, x, y1)
        self.via2(net, x, y2)
        self.vline(net, "metal3", x, y1, y2, TRUNK)

    def strap(self, net, strip, owner, y, reach):
        """Via1 on owner's strips and a metal2 strap through them at y in the
        row, drawn on to the absolute x reach."""
        xs = strip.strip_xs(owner)
        for x in xs:
            self.via1(net, x, strip.y + y)
        self.hline(net, "metal2", min(xs + [reach]) - STRAP_END, max(xs + [reach]) + STRAP_END,
                   strip.y + y, STRAP)

    def extend(self, net, strip, y, reach):
        """Runs a strap of the part's own, centred on the row, on to the absolute x reach."""
        self.hline(net, "metal2", strip.x, reach, strip.y + y, STRAP)

    def ring_tap(self, net, strip, side, y):
        """Runs a strap at y in the row out to its inner ring's left or right band and ties it there."""
        x = strip.band_x(side)
        self.extend(net, strip, y, x)
        self.via1(net, x, strip.y + y)

    # RINGS

    def _bridge_rings(self):
        """Local interconnect and metal1 over the seam wherever two outer
        rings abut.  The two bands' own lines would stand 0.14 um apart,
        under li.3."""
        outers = [strip.outer for strip in self.strips.values()]
        for layer, width in (("locali", guard_ring.LOCALI_WIDTH), ("metal1", guard_ring.METAL_WIDTH)):
            reach = BAND - (BAND - width) / 2
            for a in outers:
                for b in outers:
                    if abs(a[3] - b[1]) < 1e-6 and min(a[2], b[2]) > max(a[0], b[0]):
                        self.add("vss", layer, (max(a[0], b[0]), a[3] - reach, min(a[2], b[2]), a[3] + reach))
                    if abs(a[2] - b[0]) < 1e-6 and min(a[3], b[3]) > max(a[1], b[1]):
                        self.add("vss", layer, (a[2] - reach, max(a[1], b[1]), a[2] + reach, min(a[3], b[3])))

    # ROWS

    def _route_rows(self):
        s = self.strips
        pair, load, driver = s["PAIR"], s["LOAD"], s["DRIVER"]

        # sources and bodies onto the inner rings
        for name, net, side in (("TAIL", "vdd", -1), ("SOURCE", "vdd", -1), ("LOAD", "vss", -1),
                                ("BIAS", "vss", 1), ("DRIVER", "vss", 1)):
            strip = s[name]
            self.ring_tap(net, strip, side, -strip.row.strap_offset)
        self.ring_tap(TAIL, pair, 1, 0.0)

        # Trunk columns.  The tail trunk rises from the pair's centre line and
        # the diode trunk falls from below it, so they share a column between
        # the pair's outer strips, clear of both input bars.
        nf = pair.row.nf
        self.x_tail = magic.snap((pair.strip_x(nf - 1) + pair.strip_x(nf)) / 2)
        self.x_diode = self.x_tail
        self.x_first = magic.snap(self.x_tail + TRUNK_PITCH)
        self.x_pbias = magic.snap(s["BIAS"].x + s["BIAS"].row.finger_x(2))
        self.x_out = magic.snap(driver.x + driver.row.finger_x(driver.row.nf // 2))
        self.x_gate = driver.strip_x(driver.row.nf - driver.row.dummies - 1)
        self.x_vdd = s["TAIL"].band_x(-1)
        self.x_riser = magic.snap(self.right + RISER_INSET)

        # mirror inputs: a strap through the diode strips across the row's centre
        self.strap(PBIAS, s["TAIL"], "reference", 0.0, self.x_pbias)
        self.strap(PBIAS, s["SOURCE"], "reference", 0.0, self.x_pbias)
        self.strap(DIODE, load, "reference", 0.0, self.x_diode)
        self.strap("ibias", s["BIAS"], "reference", 0.0, self.right)

        # pair outputs on to their trunks, inputs out to the left edge
        offset = pair.row.strap_offset
        self.extend(FIRST, pair, offset, self.x_first)
        self.extend(DIODE, pair, -offset, self.x_diode)
        for side in (1, -1):
            self.extend("inp" if side > 0 else "inn", pair, side * pair.row.gate_via_y, 0.0)

        # driver's gate bar over the load row to the load's output strap
        level = driver.y + driver.row.gate_via_y
        self.hline(FIRST, "metal2", self.x_first, driver.x, level, STRAP)
        self.extend(FIRST, load, load.row.strap_offset, self.x_first)
        self.vline(FIRST, "metal2", self.x_first, load.y + load.row.strap_offset, level)

        # out along the source row to the gap
        self.extend("out", s["SOURCE"], s["SOURCE"].row.strap_offset, self.x_riser)

    def _route_trunks(self):
        s = self.strips
        pair, load, driver, null, tail = s["PAIR"], s["LOAD"], s["DRIVER"], s["NULL"], s["TAIL"]
        offset = pair.row.strap_offset

        self.trunk(TAIL, self.x_tail, pair.y, tail.y + tail.row.strap_offset)
        self.trunk(FIRST, self.x_first, pair.y + offset, load.y + load.row.strap_offset)
        self.trunk(DIODE, self.x_diode, pair.y - offset, load.y)
        self.trunk(PBIAS, self.x_pbias, tail.y, s["SOURCE"].y)
        self.via2(PBIAS, self.x_pbias, s["BIAS"].y + s["BIAS"].row.strap_offset)
        self.trunk("out", self.x_out, driver.y + driver.row.strap_offset,
                   s["SOURCE"].y + s["SOURCE"].row.strap_offset)

        # first up to the nulling device's drain
        drain = null.y + null.row.strap_offset
        self.extend(FIRST, null, null.row.strap_offset, self.x_gate)
        self.trunk(FIRST, self.x_gate, driver.y + driver.row.gate_via_y, drain)

        # vdd between the tail's and the source's wells, beside each ring tap
        ends = []
        for strip in (tail, s["SOURCE"]):
            tap = strip.y - strip.row.strap_offset
            ends.append(magic.snap(tap + 0.6))
            self.vline("vdd", "metal2", self.x_vdd, tap, ends[-1], STRAP)
        self.trunk("vdd", self.x_vdd, *ends)

        # nulling device's gate down to the tail's well
        well = tail.band_y(1)
        self.vline("vdd", "metal2", null.x, null.y - null.row.gate_via_y, well, STRAP)
        self.via1("vdd", null.x, well, along="y")

    def _route_cc(self):
        null = self.strips["NULL"]
        x = self.x_riser

        # comp from the nulling device's source up to Cc's top-plate bus
        x1, y1, x2, y2 = self.cc_pins["cc_top"]
        level = magic.snap((y1 + y2) / 2)
        source = null.y - null.row.strap_offset
        self.extend(COMP, null, -null.row.strap_offset, x)
        self.vline(COMP, "metal2", x, source - STRAP / 2, level + WIRE / 2)
        self.hline(COMP, "metal2", x, x1 + 0.4, level)
        self.add(COMP, "via1", (x1 + 0.07, y1 + 0.02, x1 + 0.33, y2 - 0.02))

        # out down to Cc's bottom-plate bus
        x1, y1, x2, y2 = self.cc_pins["cc_bottom"]
        level = magic.snap((y1 + y2) / 2)
        source = self.strips["SOURCE"]
        self.vline("out", "metal2", x, source.y + source.row.strap_offset + STRAP / 2, level - WIRE / 2)
        self.hline("out", "metal2", x, x2, level)

        # Cc's vss spine to the tail's outer ring, and its bus run past the
        # spine's via for the via's metal2 enclosure
        tail = self.strips["TAIL"]
        spine = self.cc_extent[0]
        self.hline("vss", "metal1", tail.band_x(1, ring=1), spine + mim_array.SPINE_WIDTH, tail.y)
        _, y1, _, y2 = self.cc_pins["vss"]
        self.add("vss", "metal2", (spine - 0.2, y1, spine + mim_array.SPINE_WIDTH, y2))

    # LABELS

    def _place_labels(self):
        s = self.strips
        pair, bias = s["PAIR"], s["BIAS"]

        def box(x, y):
            return magic.square(x, y, 0.2)

        self.labels = {
            "inp": ("metal2", box(0.1, pair.y + pair.row.gate_via_y)),
            "inn": ("metal2", box(0.1, pair.y - pair.row.gate_via_y)),
            "out": ("metal2", box(self.x_riser, s["SOURCE"].y + s["SOURCE"].row.strap_offset)),
            "ibias": ("metal2", box(self.right - 0.1, bias.y)),
            "vdd": ("metal1", s["TAIL"].rings[0].label_box()),
            "vss": ("metal1", s["SOURCE"].rings[-1].label_box()),
        }

    def _check(self):
        s = self.strips
        pair, bias, driver = s["PAIR"], s["BIAS"], s["DRIVER"]
        bar_end = pair.x + pair.row.finger_x(pair.row.nf - pair.row.dummies - 1) + 0.18
        if self.x_diode - TRUNK / 2 < bar_end:
            raise RuntimeError("opamp: the pair's trunks would cross an input bar")
        spans = ((bias, "output", self.x_pbias), (driver, "device", self.x_out))
        for strip, owner, x in spans:
            xs = strip.strip_xs(owner)
            if not min(xs) < x < max(xs):
                raise RuntimeError(f"opamp: the trunk at x = {x} misses the strap of {strip.name}")
        source = s["SOURCE"]
        if self.cc_pins["cc_bottom"][3] > source.y + source.row.strap_offset - STRAP:
            raise RuntimeError("opamp: Cc's bottom-plate bus is not below the out strap of the source row")

    # QUERIES

    @property
    def rings(self):
        return [ring for strip in self.strips.values() for ring in strip.rings]

    def net_shapes(self, net):
        return sorted((layer, rect) for owner, layer, rect in self.shapes if owner == net)

    @property
    def extent(self):
        """Bounding box of the cell as written to GDS, implants included."""
        boxes = [magic.grow(strip.outer, IMPLANT_SURROUND) for strip in self.strips.values()]
        boxes += [rect for _, _, rect in self.shapes] + [rect for _, rect in self.cc_shapes]
        return magic.union(boxes)

    @property
    def area_um2(self):
        x1, y1, x2, y2 = self.extent
        return (x2 - x1) * (y2 - y1)


# DRAWING

def _paint_order(layer):
    return 1 if layer.startswith("via") else 0


def draw(script, plan):
    shapes = list(plan.cc_shapes) + [(layer, rect) for _, layer, rect in plan.shapes]
    for strip in plan.strips.values():
        shapes += [(layer, strip.at(rect)) for layer, rect in strip.extra]
    for layer, rect in sorted(shapes, key=lambda shape: _paint_order(shape[0])):
        script.paint(layer, *rect)

    for strip in plan.strips.values():
        unlabelled = {name: None for name, _, _ in strip.part.labels()}
        finger_row.draw(script, strip.part, strip.x, strip.y, strip.name.lower(), nets=unlabelled)
        for ring in strip.rings:
            guard_ring.draw(script, ring, label=False)

    for net in PORTS:
        layer, rect = plan.labels[net]
        script.label(net, layer, *rect)


def cell_script(opamp, cell=CELL):
    script = magic.Script(cell)
    draw(script, Floorplan(opamp))
    script.save()
    return script


def build(build_dir, opamp=None, cell=CELL):
    opamp = opamp or OpAmp()
    write_test_cell(build_dir, cell, [cell_script(opamp, cell)], netlist(opamp, cell))
    return opamp


TEST_CELLS = {CELL: build}
