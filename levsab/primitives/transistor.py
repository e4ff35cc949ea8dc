from dataclasses import dataclass
from functools import partial

from levsab.primitives import finger_row, from_mapping, render
from levsab.primitives.finger_row import COMMON, DUMMY, Row

FORMS = ("nmos", "pmos")


@dataclass(frozen=True)
class Transistor:
    """One device in a row of two-finger units with dummies at both ends: drain
    on drain, gate on gate, source on source and the body on bulk.  w and l
    are per finger."""

    form: str
    w: float = 2.0
    l: float = 0.5
    fingers: int = 2
    dummies: int = 1

    def __post_init__(self):
        if self.form not in FORMS:
            raise ValueError(f"transistor: form must be one of {', '.join(FORMS)}, got {self.form!r}")
        finger_row.check_size("transistor", self.w, self.l)
        fingers = finger_row.whole("transistor", "fingers", self.fingers, 2, finger_row.FINGERS_MAX)
        if fingers % 2:
            raise ValueError(f"transistor: fingers = {fingers} is odd; every two fingers share one drain strip")
        finger_row.whole("transistor", "dummies", self.dummies, 1, finger_row.DUMMIES_MAX)

    @classmethod
    def from_mapping(cls, values):
        return from_mapping(cls, values)

    @property
    def ports(self):
        return ("drain", "gate", "source", "bulk")

    @property
    def row(self):
        return Row(self.form, self.w, self.l, ("device",) * (self.fingers // 2), self.dummies)

    def devices(self):
        """(instance, drain, gate, source) of every finger, left to right.
        Dummies sit on the source net."""
        counts = {"device": 0, DUMMY: 0}
        devices = []
        for owner in self.row.fingers():
            if owner == DUMMY:
                devices.append((f"XDUMMY_{counts[owner]}", "source", "source", "source"))
            else:
                devices.append((f"XDEVICE_{counts[owner]}", "drain", "gate", "source"))
            counts[owner] += 1
        return devices

    # GEOMETRY

    def shapes(self):
        row = self.row
        offset = row.strap_offset
        shapes = row.strap("device", offset) + row.strap(COMMON, -offset)
        return shapes + row.gate_bars() + row.dummy_gates()

    def labels(self):
        """(port, layer, box) of drain, gate and source."""
        row = self.row
        offset = row.strap_offset
        x = row.finger_x(row.dummies)
        return [
            ("drain", "metal2", row.strap_label("device", offset)),
            ("gate", "metal1", (x - 0.1, row.pad_y - 0.1, x + 0.1, row.pad_y + 0.1)),
            ("source", "metal2", row.strap_label(COMMON, -offset)),
        ]

    def extent(self):
        return finger_row.extent(self.row, self.shapes())


def draw(script, transistor, x=0.0, y=0.0, prefix="", nets=None, port=True):
    finger_row.draw(script, transistor, x, y, prefix + "transistor", nets, port)


def netlist(transistor, cell, ports=None):
    return render("transistor.spice.j2", cell=cell, transistor=transistor,
                  ports=ports or transistor.ports, device=transistor.row.device)


# TEST CELL

rings_of_test_cell = finger_row.rings_of_test_cell
ports_of_test_cell = finger_row.ports_of_test_cell
build_test = partial(finger_row.build_test, draw_primitive=draw, netlist=netlist)


TEST_CELLS = {
    "transistor_nmos_test": partial(build_test, cell="transistor_nmos_test", primitive=Transistor("nmos")),
}
