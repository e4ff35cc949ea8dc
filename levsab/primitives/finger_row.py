import numbers
from dataclasses import dataclass

from levsab import magic
from levsab.primitives import guard_ring, length, write_test_cell
from levsab.primitives.kit import (CONTACT_OFFSET, DEVICE_OVERHANG, DEVICES, NWELL_SIDE, PAD_HALF,
                                   PAD_OFFSET, STRIP_HALF, pad_width)

DUMMY = "dummy"
COMMON = "common"

# ROUTING
VIA_HALF = 0.13                         # via1 region, one 0.15 um cut
PAD_REACH = 0.16                        # metal1 past the cut on two sides, drawn here
STRAP_END = 0.05
STRAP_MIN = 0.4                         # metal2 strap pitch: 0.26 wide, 0.14 apart
PATCH_REACH = 0.09                      # gate pad grown outwards for via1 enclosure and metal1 area

# LIMITS
W_RANGE = (1.2, 20.0)
L_RANGE = (0.35, 5.0)
DIMENSION_GRID = 0.01
DUMMIES_MAX = 4
FINGERS_MAX = 64


def check_size(owner, w, l):
    length(owner, "w", w, *W_RANGE, grid=DIMENSION_GRID)
    length(owner, "l", l, *L_RANGE, grid=DIMENSION_GRID)


def whole(owner, name, value, minimum, maximum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{owner}: {name} must be a whole number, got {value!r}")
    if not minimum <= value <= maximum:
        raise ValueError(f"{owner}: {name} = {value} is outside {minimum} to {maximum}")
    return int(value)


def symmetric_order(owner, counts):
    """Unit owners left to right in a row that reads the same from both ends,
    each owner's units spread evenly over each half.  Only one owner may have
    an odd count, and it takes the middle."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"{owner}: {' and '.join(odd)} both have an odd number of two-finger units "
                         f"({', '.join(str(counts[name]) for name in odd)}), so no row is symmetric "
                         "about its centre; double one of them")
    keyed = sorted(((index + 0.5) / (count // 2), order, name)
                   for order, (name, count) in enumerate(counts.items())
                   for index in range(count // 2))
    half = [name for _, _, name in keyed]
    return tuple(half + odd + half[::-1])


@dataclass(frozen=True)
class Row:
    """One kit device of nf fingers, centred on (0, 0).  Each active unit is two
    fingers around a shared drain strip, units are separated by source strips,
    and every end carries dummy fingers whose strips and gates are the common net."""

    kind: str
    w: float
    l: float
    units: tuple
    dummies: int

    @property
    def device(self):
        return DEVICES[self.kind]

    @property
    def nf(self):
        return 2 * len(self.units) + 2 * self.dummies

    @property
    def pitch(self):
        return self.l + 2 * CONTACT_OFFSET

    @property
    def half_width(self):
        """Half the diffusion's length along the row."""
        return self.nf * self.pitch / 2 + CONTACT_OFFSET

    def fingers(self):
        """Owner of every finger, left to right."""
        ends = [DUMMY] * self.dummies
        return ends + [unit for unit in self.units for _ in range(2)] + ends

    def strips(self):
        """Net owner of every source or drain strip, left to right: a unit's
        name on its drain, COMMON on sources and dummy strips."""
        owners = []
        for j in range(self.nf + 1):
            inner = j - self.dummies
            if 0 < inner < 2 * len(self.units) and inner % 2:
                owners.append(self.units[inner // 2])
            else:
                owners.append(COMMON)
        return owners

    def finger_x(self, k):
        return magic.snap((k + 0.5 - self.nf / 2) * self.pitch)

    def strip_x(self, j):
        return magic.snap((j - self.nf / 2) * self.pitch)

    def centroid(self, owner):
        xs = [self.finger_x(k) for k, name in enumerate(self.fingers()) if name == owner]
        return sum(xs) / len(xs)

    @property
    def span(self):
        """Diffusion length along the row."""
        return 2 * self.half_width

    # GEOMETRY

    @property
    def strap_offset(self):
        return max(magic.snap(self.w / 4), STRAP_MIN)

    @property
    def pad_y(self):
        return magic.snap(self.w / 2 + PAD_OFFSET[self.kind])

    @property
    def pad_half(self):
        return magic.snap(pad_width(self.l) / 2)

    def strap(self, owner, y, over=None):
        """Via1 on every strip of owner and a metal2 strap through them at y,
        drawn on over the strips of the owners in over as well."""
        owners = set(over or ()) | {owner}
        xs = [self.strip_x(j) for j, name in enumerate(self.strips()) if name == owner]
        reach = [self.strip_x(j) for j, name in enumerate(self.strips()) if name in owners]
        shapes = []
        for x in xs:
            shapes.append(("metal1", (x - VIA_HALF, y - PAD_REACH, x + VIA_HALF, y + PAD_REACH)))
            shapes.append(("via1", (x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)))
        shapes.append(("metal2", (reach[0] - VIA_HALF - STRAP_END, y - VIA_HALF,
                                  reach[-1] + VIA_HALF + STRAP_END, y + VIA_HALF)))
        return shapes

    def strap_label(self, owner, y):
        """A label box on the strap of owner, at its first via."""
        x = next(self.strip_x(j) for j, name in enumerate(self.strips()) if name == owner)
        return (x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def dummy_gates(self):
        """Metal1 from each outer strip over the dummy gate pads, above and below
        the row, so that a dummy's gate, source and drain are one net."""
        shapes = []
        reach = self.nf - self.dummies
        top, bottom = self.pad_y, -self.pad_y
        for outer, inner_finger, side in ((0, self.dummies - 1, 1), (self.nf, reach, -1)):
            x = self.strip_x(outer)
            pad_edge = self.finger_x(inner_finger) + side * self.pad_half
            low, high = sorted((x - side * STRIP_HALF, pad_edge))
            for level in (top, bottom):
                shapes.append(("metal1", (low, level - PAD_HALF, high, level + PAD_HALF)))
            shapes.append(("metal1", (x - STRIP_HALF, bottom, x + STRIP_HALF, top)))
        return shapes

    def gate_bars(self):
        """Metal1 bars over every active gate pad, above and below the row."""
        first, last = self.dummies, self.nf - self.dummies - 1
        low, high = self.finger_x(first) - self.pad_half, self.finger_x(last) + self.pad_half
        return [("metal1", (low, level - PAD_HALF, high, level + PAD_HALF))
                for level in (self.pad_y, -self.pad_y)]

    def pad_patches(self):
        """Every active gate pad grown outwards: the kit's pad alone misses the
        metal1 area under l = 0.39 um and cannot enclose a via1 cut."""
        half = max(self.pad_half, VIA_HALF)
        inner, outer = self.pad_y - PAD_HALF, self.pad_y + PAD_HALF + PATCH_REACH
        shapes = []
        for k, owner in enumerate(self.fingers()):
            if owner == DUMMY:
                continue
            x = self.finger_x(k)
            shapes.append(("metal1", (x - half, inner, x + half, outer)))
            shapes.append(("metal1", (x - half, -outer, x + half, -inner)))
        return shapes

    @property
    def gate_via_y(self):
        """Centre of the via1 cut on a grown pad, above the row."""
        return magic.snap(self.pad_y + PATCH_REACH / 2)

    def gate_bar(self, owner, side):
        """Via1 on the grown pads of owner's fingers on one side (1 above,
        -1 below) and a metal2 bar through them.  Every bar runs over all active
        fingers, so that both gates of a pair see the same overlap."""
        y = side * self.gate_via_y
        xs = [self.finger_x(k) for k, name in enumerate(self.fingers()) if name == owner]
        shapes = [("via1", (x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)) for x in xs]
        first, last = self.finger_x(self.dummies), self.finger_x(self.nf - self.dummies - 1)
        shapes.append(("metal2", (first - VIA_HALF - STRAP_END, y - VIA_HALF,
                                  last + VIA_HALF + STRAP_END, y + VIA_HALF)))
        return shapes

    def device_extent(self):
        x = self.half_width + NWELL_SIDE
        y = self.w / 2 + DEVICE_OVERHANG[self.kind]
        return (-x, -y, x, y)


def extent(row, shapes):
    """Bounding box of the row's device and of the shapes drawn over it."""
    boxes = [row.device_extent()] + [rect for _, rect in shapes]
    return tuple(magic.snap(value) for value in (
        min(box[0] for box in boxes), min(box[1] for box in boxes),
        max(box[2] for box in boxes), max(box[3] for box in boxes)))


def place(script, row, x, y, name):
    script.gencell(row.device, name, x, y, w=row.w, l=row.l, nf=row.nf, topc=1, botc=1)
    script.center(name, x, y)


def paint(script, shapes, x=0.0, y=0.0):
    for layer, (x1, y1, x2, y2) in shapes:
        script.paint(layer, magic.snap(x + x1), magic.snap(y + y1), magic.snap(x + x2), magic.snap(y + y2))


# DRAWING AND TEST CELLS

RING_CLEARANCE = 0.3


def draw(script, primitive, x, y, instance, nets=None, port=True):
    """Paints a primitive built on one row, centred on (x, y).  nets renames
    ports on the labels; a port mapped to None is left unlabelled."""
    nets = nets or {}
    place(script, primitive.row, x, y, instance)
    paint(script, primitive.shapes(), x, y)
    for name, layer, (x1, y1, x2, y2) in primitive.labels():
        net = nets.get(name, name)
        if net:
            script.label(net, layer, x + x1, y + y1, x + x2, y + y2, port=port)


def rings_of_test_cell(primitive):
    """A p-tap ring on bulk around an NMOS row; around a PMOS row an n-tap
    ring on bulk in its nwell, then a p-tap ring on vss."""
    c = RING_CLEARANCE
    x1, y1, x2, y2 = primitive.extent()
    if primitive.form == "nmos":
        return [guard_ring.GuardRing("ptap", "bulk", x1 - c, y1 - c, x2 + c, y2 + c)]
    well = guard_ring.GuardRing("ntap", "bulk", x1 - c, y1 - c, x2 + c, y2 + c)
    x1, y1, x2, y2 = well.extent
    return [well, guard_ring.GuardRing("ptap", "vss", x1 - c, y1 - c, x2 + c, y2 + c)]


def ports_of_test_cell(primitive):
    return tuple(dict.fromkeys(primitive.ports + tuple(ring.net for ring in rings_of_test_cell(primitive))))


def build_test(build, cell, primitive, draw_primitive, netlist):
    script = magic.Script(cell)
    draw_primitive(script, primitive)
    for ring in rings_of_test_cell(primitive):
        guard_ring.draw(script, ring)
    write_test_cell(build, cell, [script], netlist(primitive, cell, ports_of_test_cell(primitive)))
