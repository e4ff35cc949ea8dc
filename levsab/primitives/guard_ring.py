from dataclasses import dataclass

from levsab import magic
from levsab.primitives import from_mapping, length, render, write_test_cell
from levsab.primitives.kit import CONTACT_OFFSET, DEVICES, PAD_HALF, PAD_OFFSET, STRIP_HALF

KINDS = {
    "ptap": ("psd", "psc"),
    "ntap": ("nsd", "nsc"),
}

TAP_WIDTH = 0.47
CONTACT_WIDTH = 0.17
LOCALI_WIDTH = 0.33
METAL_WIDTH = 0.29
NWELL_SURROUND = 0.18
INNER_MIN = 0.5


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring whose tap diffusion starts at the edge of the inner
    rectangle (x1, y1, x2, y2) and runs width um outwards."""

    kind: str
    net: str
    x1: float
    y1: float
    x2: float
    y2: float
    width: float = TAP_WIDTH

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"guard_ring: kind must be one of {', '.join(KINDS)}, got {self.kind!r}")
        if not isinstance(self.net, str) or not self.net.isidentifier():
            raise ValueError(f"guard_ring: net must be a plain name, got {self.net!r}")
        for name in ("x1", "y1", "x2", "y2"):
            length("guard_ring", name, getattr(self, name), -10000.0, 10000.0)
        length("guard_ring", "width", self.width, TAP_WIDTH, 5.0)
        if self.x2 - self.x1 < INNER_MIN or self.y2 - self.y1 < INNER_MIN:
            raise ValueError(f"guard_ring: inner rectangle {self.x1} {self.y1} {self.x2} {self.y2} "
                             f"is under {INNER_MIN} um on a side")

    @classmethod
    def from_mapping(cls, values):
        return from_mapping(cls, values)

    @property
    def outer(self):
        """Outer edge of the tap diffusion."""
        w = self.width
        return (self.x1 - w, self.y1 - w, self.x2 + w, self.y2 + w)

    @property
    def extent(self):
        """Everything the ring draws, nwell included."""
        grow = NWELL_SURROUND if self.kind == "ntap" else 0.0
        x1, y1, x2, y2 = self.outer
        return (x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    def band(self, inset, width):
        """Four rectangles of a ring that starts inset um outside the inner
        rectangle and is width um wide."""
        a, b = inset, inset + width
        x1, y1, x2, y2 = self.x1, self.y1, self.x2, self.y2
        return [
            (x1 - b, y1 - b, x2 + b, y1 - a),
            (x1 - b, y2 + a, x2 + b, y2 + b),
            (x1 - b, y1 - a, x1 - a, y2 + a),
            (x2 + a, y1 - a, x2 + b, y2 + a),
        ]

    def shapes(self):
        """(layer, rectangle) pairs in painting order."""
        tap, contact = KINDS[self.kind]
        centred = lambda width: magic.snap((self.width - width) / 2)
        shapes = []
        if self.kind == "ntap":
            shapes.append(("nwell", self.extent))
        shapes += [(tap, rect) for rect in self.band(0.0, self.width)]
        shapes += [(contact, rect) for rect in self.band(centred(CONTACT_WIDTH), CONTACT_WIDTH)]
        shapes += [("locali", rect) for rect in self.band(centred(LOCALI_WIDTH), LOCALI_WIDTH)]
        shapes += [("mcon", rect) for rect in self.band(centred(CONTACT_WIDTH), CONTACT_WIDTH)]
        shapes += [("metal1", rect) for rect in self.band(centred(METAL_WIDTH), METAL_WIDTH)]
        return shapes

    def label_box(self):
        """A piece of the bottom metal band, centred."""
        x1, y1, x2, y2 = self.band(magic.snap((self.width - METAL_WIDTH) / 2), METAL_WIDTH)[0]
        middle = magic.snap((x1 + x2) / 2)
        return (middle - 0.1, y1, middle + 0.1, y2)


def draw(script, ring, label=True, port=True):
    for layer, rect in ring.shapes():
        script.paint(layer, *rect)
    if label:
        script.label(ring.net, "metal1", *ring.label_box(), port=port)


def netlist(cell, rings, probes=()):
    ports = list(dict.fromkeys(ring.net for ring in rings))
    ports += [net for probe in probes for net in probe.nets]
    return render("guard_ring.spice.j2", cell=cell, ports=ports, rings=rings, probes=probes)


# TEST CELL

@dataclass(frozen=True)
class Probe:
    """A transistor centred in a ring, its body on the ring's net, so that LVS
    sees the ring tie the substrate or the well."""

    ring: GuardRing
    name: str
    w: float = 1.0
    l: float = 0.35

    @property
    def device(self):
        return DEVICES["nmos" if self.ring.kind == "ptap" else "pmos"]

    @property
    def nets(self):
        return tuple(f"{self.name}_{terminal}" for terminal in ("drain", "gate", "source"))

    @property
    def centre(self):
        ring = self.ring
        return (magic.snap((ring.x1 + ring.x2) / 2), magic.snap((ring.y1 + ring.y2) / 2))


def draw_probe(script, probe):
    x, y = probe.centre
    script.gencell(probe.device, probe.name, x, y, w=probe.w, l=probe.l, nf=1, topc=1, botc=1)
    script.center(probe.name, x, y)

    # The kit's gate pads are under the metal1 minimum area, so both are widened.
    kind = "nmos" if probe.ring.kind == "ptap" else "pmos"
    strip = magic.snap(probe.l / 2 + CONTACT_OFFSET)
    pad = magic.snap(probe.w / 2 + PAD_OFFSET[kind])
    for side in (1, -1):
        script.paint("metal1", x - 0.2, y + side * pad - PAD_HALF, x + 0.2, y + side * pad + PAD_HALF)

    # terminal labels
    drain, gate, source = probe.nets
    for net, box in ((drain, (x + strip - STRIP_HALF, y - 0.1, x + strip + STRIP_HALF, y + 0.1)),
                     (gate, (x - 0.1, y + pad - PAD_HALF, x + 0.1, y + pad + PAD_HALF)),
                     (source, (x - strip - STRIP_HALF, y - 0.1, x - strip + STRIP_HALF, y + 0.1))):
        script.paint("metal1", *box)
        script.label(net, "metal1", *box)


def rings_of_test_cell():
    substrate = GuardRing("ptap", "vss", 0.0, 0.0, 2.0, 3.0)
    well = GuardRing("ntap", "vdd", 4.0, 0.0, 6.0, 3.0)
    return [substrate, well]


def build_test(build):
    cell = "guard_ring_test"
    rings = rings_of_test_cell()
    probes = [Probe(rings[0], "n"), Probe(rings[1], "p")]
    script = magic.Script(cell)
    for ring in rings:
        draw(script, ring)
    for probe in probes:
        draw_probe(script, probe)
    write_test_cell(build, cell, [script], netlist(cell, rings, probes))


TEST_CELLS = {"guard_ring_test": build_test}
