from dataclasses import dataclass
from fractions import Fraction
from functools import partial

from levsab.primitives import finger_row, from_mapping, render
from levsab.primitives.finger_row import COMMON, DUMMY, Row
from levsab.primitives.kit import STRIP_HALF

FORMS = ("nmos", "pmos")



@dataclass(frozen=True)
class Mirror:
    """A current mirror in one interdigitated row: the diode-connected reference
    (drain and gate on in) and the output (drain on out) share their gates and
    their sources on common, and the body is bulk.  w and l are per finger, and
    the ratio is output to reference fingers."""

    form: str
    w: float = 2.0
    l: float = 1.0
    reference: int = 2
    output: int = 4
    dummies: int = 1

    def __post_init__(self):
        if self.form not in FORMS:
            raise ValueError(f"mirror: form must be one of {', '.join(FORMS)}, got {self.form!r}")
        finger_row.check_size("mirror", self.w, self.l)
        for name in ("reference", "output"):
            count = finger_row.whole("mirror", name, getattr(self, name), 2, finger_row.FINGERS_MAX)
            if count % 2:
                raise ValueError(f"mirror: {name} = {count} fingers is odd; every two fingers "
                                 "share one drain strip")
        finger_row.whole("mirror", "dummies", self.dummies, 1, finger_row.DUMMIES_MAX)

        # a row that reads the same from both ends
        finger_row.symmetric_order("mirror", self.unit_counts)

    @classmethod
    def from_mapping(cls, values):
        return from_mapping(cls, values)

    @property
    def ports(self):
        return ("in", "out", "common", "bulk")

    @property
    def ratio(self):
        return Fraction(self.output, self.reference)

    @property
    def unit_counts(self):
        return {"output": self.output // 2, "reference": self.reference // 2}

    @property
    def row(self):
        units = finger_row.symmetric_order("mirror", self.unit_counts)
        return Row(self.form, self.w, self.l, units, self.dummies)

    def devices(self):
        """(instance, drain, gate, source) of every finger, left to right."""
        terminals = {"reference": ("in", "in", "common"), "output": ("out", "in", "common"),
                     DUMMY: ("common", "common", "common")}
        counts = dict.fromkeys(terminals, 0)
        devices = []
        for owner in self.row.fingers():
            devices.append((f"X{owner.upper()}_{counts[owner]}", *terminals[owner]))
            counts[owner] += 1
        return devices

    # GEOMETRY

    def shapes(self):
        row = self.row
        offset = row.strap_offset
        shapes = row.strap("output", offset) + row.strap(COMMON, -offset)
        shapes += row.gate_bars() + row.dummy_gates()

        # diode connection
        for j, owner in enumerate(row.strips()):
            if owner == "reference":
                x = row.strip_x(j)
                shapes.append(("metal1", (x - STRIP_HALF, 0.0, x + STRIP_HALF, row.pad_y)))
        return shapes

    def labels(self):
        """(port, layer, box) of in, out and common."""
        row = self.row
        offset = row.strap_offset
        x = row.finger_x(row.dummies)
        return [
            ("in", "metal1", (x - 0.1, row.pad_y - 0.1, x + 0.1, row.pad_y + 0.1)),
            ("out", "metal2", row.strap_label("output", offset)),
            ("common", "metal2", row.strap_label(COMMON, -offset)),
        ]

    def extent(self):
        return finger_row.extent(self.row, self.shapes())


def draw(script, mirror, x=0.0, y=0.0, prefix="", nets=None, port=True):
    finger_row.draw(script, mirror, x, y, prefix + "mirror", nets, port)


def netlist(mirror, cell, ports=None):
    return render("mirror.spice.j2", cell=cell, mirror=mirror, ports=ports or mirror.ports,
                  device=mirror.row.device)


# TEST CELLS

rings_of_test_cell = finger_row.rings_of_test_cell
ports_of_test_cell = finger_row.ports_of_test_cell
build_test = partial(finger_row.build_test, draw_primitive=draw, netlist=netlist)


TEST_CELLS = {
    "mirror_nmos_test": partial(build_test, cell="mirror_nmos_test", primitive=Mirror("nmos")),
    "mirror_pmos_test": partial(build_test, cell="mirror_pmos_test", primitive=Mirror("pmos")),
}
