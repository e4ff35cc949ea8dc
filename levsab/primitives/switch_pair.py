from dataclasses import dataclass
from functools import partial

from levsab import magic
from levsab.primitives import from_mapping, guard_ring, length, render, write_test_cell
from levsab.primitives.kit import (CONTACT_OFFSET, DEVICE_OVERHANG, DEVICES, NWELL_SIDE, PAD_HALF,
                                   PAD_OFFSET, pad_width)

FORMS = ("nmos", "tgate")

# ROUTING
VIA_HALF = 0.13                         # via1 region, one 0.15 um cut
PAD_REACH = 0.16                        # metal1 past the cut on two sides, drawn here
STRAP_END = 0.05
TRUNK_HALF = 0.15
TRUNK_OFFSET = 0.5
AXIS_GAP = 1.6
ROW_GAP = 2.2                           # leaves room for the PMOS ring between the rows
STRAP_MIN = 0.2

# LIMITS
W_RANGE = (0.8, 20.0)
L_RANGE = (0.35, 5.0)
FINGERS_MAX = 16
DIMENSION_GRID = 0.01

RING_CLEARANCE = 0.3


@dataclass(frozen=True)
class SwitchPair:
    """Two equal switches, mirrored about x = 0: switch 1 (left) joins n1 to t1,
    switch 2 (right) joins n2 to t2.  w and l are per finger, in um."""

    form: str
    w: float = 2.0
    l: float = 0.35
    fingers: int = 1

    def __post_init__(self):
        if self.form not in FORMS:
            raise ValueError(f"switch_pair: form must be one of {', '.join(FORMS)}, got {self.form!r}")
        length("switch_pair", "w", self.w, *W_RANGE, grid=DIMENSION_GRID)
        length("switch_pair", "l", self.l, *L_RANGE, grid=DIMENSION_GRID)
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int):
            raise ValueError(f"switch_pair: fingers must be a whole number, got {self.fingers!r}")
        if not 1 <= self.fingers <= FINGERS_MAX:
            raise ValueError(f"switch_pair: fingers = {self.fingers} is outside 1 to {FINGERS_MAX}")

    @classmethod
    def from_mapping(cls, values):
        return from_mapping(cls, values)

    # PORTS AND DEVICES

    @property
    def ports(self):
        if self.form == "nmos":
            return ("n1", "n2", "t1", "t2", "clk", "vss")
        return ("n1", "n2", "t1", "t2", "clk", "clkb", "vdd", "vss")

    @property
    def rows(self):
        """(kind, centre y) of each device row."""
        if self.form == "nmos":
            return (("nmos", 0.0),)
        return (("nmos", 0.0), ("pmos", magic.snap(self.w + ROW_GAP)))

    def node_strips(self, node):
        """Strip indices of a node: the node side (n) holds the odd strips, so
        with an even finger count it has the inner strips only."""
        if node[0] == "n":
            return list(range(1, self.fingers + 1, 2))
        return list(range(0, self.fingers + 1, 2))

    def junction_area(self, node):
        """Source or drain diffusion on one node in um2, over every row."""
        if node not in ("n1", "n2", "t1", "t2"):
            raise ValueError(f"switch_pair: {node!r} is not a switched node")
        strip = 2 * CONTACT_OFFSET * self.w
        return len(self.node_strips(node)) * strip * len(self.rows)

    # GEOMETRY

    @property
    def pitch(self):
        return self.l + 2 * CONTACT_OFFSET

    @property
    def half_width(self):
        return self.fingers * self.pitch / 2 + CONTACT_OFFSET

    @property
    def centre_x(self):
        return magic.snap(self.half_width + AXIS_GAP / 2)

    @property
    def strap_offset(self):
        return max(magic.snap(self.w / 4), STRAP_MIN)

    def strip_x(self, side, k):
        """Strip k counted from the outer edge of switch side (-1 left, +1 right)."""
        return magic.snap(side * (self.centre_x + (self.fingers / 2 - k) * self.pitch))

    def outer_x(self):
        reach = self.centre_x + self.half_width
        if self.form == "tgate":
            return magic.snap(reach - CONTACT_OFFSET + TRUNK_OFFSET + TRUNK_HALF)
        return magic.snap(reach + NWELL_SIDE)

    def extent(self):
        """Bounding box of everything drawn, with the pfet wells."""
        x = self.outer_x()
        (_, bottom), (kind, top) = self.rows[0], self.rows[-1]
        return (-x, bottom - self.w / 2 - DEVICE_OVERHANG["nmos"], x, top + self.w / 2 + DEVICE_OVERHANG[kind])

    def pmos_extent(self):
        """Bounding box of the PMOS row's diffusion and wells."""
        y = dict(self.rows)["pmos"]
        x = magic.snap(self.centre_x + self.half_width + NWELL_SIDE)
        reach = self.w / 2 + DEVICE_OVERHANG["pmos"]
        return (-x, y - reach, x, y + reach)

    def devices(self):
        """(instance, device, centre x, centre y) of every transistor."""
        return [(f"m{kind[0]}{index}", DEVICES[kind], side * self.centre_x, y)
                for kind, y in self.rows for index, side in ((1, -1), (2, 1))]

    def half_shapes(self, side):
        """(layer, rectangle) of one switch's routing; side -1 is switch 1."""
        shapes = []
        trunks = self.form == "tgate"
        inner_x = abs(self.strip_x(side, self.fingers))
        outer_x = abs(self.strip_x(side, 0))
        node_trunk = inner_x - TRUNK_OFFSET
        terminal_trunk = outer_x + TRUNK_OFFSET

        for kind, y in self.rows:
            toward = 1 if kind == "nmos" else -1
            straps = {"n": y + toward * self.strap_offset, "t": y - toward * self.strap_offset}
            for node, strap_y in straps.items():
                xs = [abs(self.strip_x(side, k)) for k in self.node_strips(node)]
                for x in xs:
                    shapes.append(("metal1", (x - VIA_HALF, strap_y - PAD_REACH, x + VIA_HALF, strap_y + PAD_REACH)))
                    shapes.append(("via1", (x - VIA_HALF, strap_y - VIA_HALF, x + VIA_HALF, strap_y + VIA_HALF)))
                low, high = min(xs) - VIA_HALF - STRAP_END, max(xs) + VIA_HALF + STRAP_END
                if trunks and node == "n":
                    low = node_trunk - TRUNK_HALF
                if trunks and node == "t":
                    high = terminal_trunk + TRUNK_HALF
                shapes.append(("metal2", (low, strap_y - VIA_HALF, high, strap_y + VIA_HALF)))

        if trunks:
            (_, bottom), (_, top) = self.rows
            reach = self.strap_offset + VIA_HALF
            shapes.append(("metal2", (node_trunk - TRUNK_HALF, bottom + self.strap_offset - VIA_HALF,
                                      node_trunk + TRUNK_HALF, top - self.strap_offset + VIA_HALF)))
            shapes.append(("metal2", (terminal_trunk - TRUNK_HALF, bottom - reach,
                                      terminal_trunk + TRUNK_HALF, top + reach)))

        return [(layer, _mirror(rect, side)) for layer, rect in shapes]

    def gate_bars(self):
        """Metal1 bars joining the gate pads of both switches, above and below each row."""
        reach = magic.snap(self.centre_x + (self.fingers - 1) / 2 * self.pitch + pad_width(self.l) / 2)
        bars = []
        for kind, y in self.rows:
            pad = self.w / 2 + PAD_OFFSET[kind]
            for level in (y - pad, y + pad):
                bars.append(("metal1", (-reach, level - PAD_HALF, reach, level + PAD_HALF)))
        return bars

    def shapes(self):
        return self.half_shapes(-1) + self.half_shapes(1) + self.gate_bars()

    def labels(self):
        """(port, layer, box) in port order, before any offset."""
        nmos_y = self.rows[0][1]
        boxes = []
        for node, toward in (("n", 1), ("t", -1)):
            strap_y = nmos_y + toward * self.strap_offset
            for index, side in ((1, -1), (2, 1)):
                x = self.strip_x(side, self.node_strips(node)[0])
                boxes.append((f"{node}{index}", "metal2", (x - 0.1, strap_y - 0.1, x + 0.1, strap_y + 0.1)))
        for kind, y in self.rows:
            if kind == "nmos":
                port, level = "clk", y - self.w / 2 - PAD_OFFSET[kind]
            else:
                port, level = "clkb", y + self.w / 2 + PAD_OFFSET[kind]
            boxes.append((port, "metal1", (-0.1, level - 0.1, 0.1, level + 0.1)))
        return boxes


def _mirror(rect, side):
    """Rectangle given in |x| for switch side, placed on that side."""
    x1, y1, x2, y2 = (magic.snap(value) for value in rect)
    if side < 0:
        return (-x2, y1, -x1, y2)
    return (x1, y1, x2, y2)


def draw(script, pair, x=0.0, y=0.0, prefix="", nets=None, port=True):
    """Paints the pair with its axis at x and its NMOS row centred on y.  nets
    renames ports on the labels; a port mapped to None is left unlabelled."""
    nets = nets or {}

    for instance, device, dx, dy in pair.devices():
        name = prefix + instance
        script.gencell(device, name, x + dx, y + dy, w=pair.w, l=pair.l, nf=pair.fingers, topc=1, botc=1)
        script.center(name, x + dx, y + dy)

    for layer, (x1, y1, x2, y2) in pair.shapes():
        script.paint(layer, x + x1, y + y1, x + x2, y + y2)

    for name, layer, (x1, y1, x2, y2) in pair.labels():
        net = nets.get(name, name)
        if net:
            script.label(net, layer, x + x1, y + y1, x + x2, y + y2, port=port)


def netlist(pair, cell):
    return render("switch_pair.spice.j2", cell=cell, pair=pair, devices=DEVICES)


# TEST CELLS

def rings_of_test_cell(pair):
    """Rings for a lone pair: an n-tap ring in an nwell around the PMOS row,
    then a p-tap ring around everything."""
    rings = []
    extent = pair.extent()
    if pair.form == "tgate":
        x1, y1, x2, y2 = pair.pmos_extent()
        c = RING_CLEARANCE
        well = guard_ring.GuardRing("ntap", "vdd", x1 - c, y1 - c, x2 + c, y2 + c)
        rings.append(well)
        wx1, wy1, wx2, wy2 = well.extent
        extent = (min(extent[0], wx1), min(extent[1], wy1), max(extent[2], wx2), max(extent[3], wy2))
    x1, y1, x2, y2 = (magic.snap(value) for value in extent)
    c = RING_CLEARANCE
    rings.append(guard_ring.GuardRing("ptap", "vss", x1 - c, y1 - c, x2 + c, y2 + c))
    return rings


def build_test(build, cell, pair):
    script = magic.Script(cell)
    draw(script, pair)
    for ring in rings_of_test_cell(pair):
        guard_ring.draw(script, ring)
    write_test_cell(build, cell, [script], netlist(pair, cell))


TEST_CELLS = {
    "switch_pair_nmos_test": partial(build_test, cell="switch_pair_nmos_test", pair=SwitchPair("nmos")),
    "switch_pair_tgate_test": partial(build_test, cell="switch_pair_tgate_test", pair=SwitchPair("tgate")),
}
