from dataclasses import dataclass
from functools import partial

from levsab.primitives import finger_row, from_mapping, render
from levsab.primitives.finger_row import COMMON, DUMMY, Row

FORMS = ("pmos", "nmos")
SIDES = {"a": ("outp", "inp"), "b": ("outn", "inn")}



@dataclass(frozen=True)
class InputPair:
    """A differential pair in one common-centroid row, ABAB then BABA: side a
    has its gates on inp and drains on outp, side b its gates on inn and drains
    on outn, both with sources on tail and the body on bulk.  fingers counts one
    side; w and l are per finger."""

    form: str = "pmos"
    w: float = 4.0
    l: float = 0.5
    fingers: int = 8
    dummies: int = 1

    def __post_init__(self):
        if self.form not in FORMS:
            raise ValueError(f"input_pair: form must be one of {', '.join(FORMS)}, got {self.form!r}")
        finger_row.check_size("input_pair", self.w, self.l)
        fingers = finger_row.whole("input_pair", "fingers", self.fingers, 4, finger_row.FINGERS_MAX // 2)
        if fingers % 4:
            raise ValueError(f"input_pair: fingers = {fingers} per side is not a multiple of 4; each "
                             "side needs an even number of two-finger units to sit on the row's centre")
        finger_row.whole("input_pair", "dummies", self.dummies, 1, finger_row.DUMMIES_MAX)

    @classmethod
    def from_mapping(cls, values):
        return from_mapping(cls, values)

    @property
    def ports(self):
        return ("inp", "inn", "outp", "outn", "tail", "bulk")

    @property
    def row(self):
        units = self.fingers // 2
        return Row(self.form, self.w, self.l,
                   finger_row.symmetric_order("input_pair", {"a": units, "b": units}), self.dummies)

    def devices(self):
        """(instance, drain, gate, source) of every finger, left to right."""
        counts = {"a": 0, "b": 0, DUMMY: 0}
        devices = []
        for owner in self.row.fingers():
            drain, gate = SIDES.get(owner, ("tail", "tail"))
            devices.append((f"X{owner.upper()}_{counts[owner]}", drain, gate, "tail"))
            counts[owner] += 1
        return devices

    # GEOMETRY

    def shapes(self):
        row = self.row
        offset = row.strap_offset
        shapes = row.strap("a", offset, over="b") + row.strap("b", -offset, over="a")
        shapes += row.strap(COMMON, 0.0)
        shapes += row.pad_patches() + row.dummy_gates()
        shapes += row.gate_bar("a", 1) + row.gate_bar("b", -1)
        return shapes

    def labels(self):
        """(port, layer, box) of every port but bulk."""
        row = self.row
        offset = row.strap_offset
        fingers = row.fingers()
        boxes = []
        for owner, side in (("a", 1), ("b", -1)):
            x = row.finger_x(fingers.index(owner))
            y = side * row.gate_via_y
            boxes.append((SIDES[owner][1], "metal2", (x - 0.1, y - 0.1, x + 0.1, y + 0.1)))
        boxes.append(("outp", "metal2", row.strap_label("a", offset)))
        boxes.append(("outn", "metal2", row.strap_label("b", -offset)))
        boxes.append(("tail", "metal2", row.strap_label(COMMON, 0.0)))
        return boxes

    def extent(self):
        return finger_row.extent(self.row, self.shapes())


def draw(script, pair, x=0.0, y=0.0, prefix="", nets=None, port=True):
    finger_row.draw(script, pair, x, y, prefix + "pair", nets, port)


def netlist(pair, cell, ports=None):
    return render("input_pair.spice.j2", cell=cell, pair=pair, ports=ports or pair.ports,
                  device=pair.row.device)


# TEST CELL

rings_of_test_cell = finger_row.rings_of_test_cell
ports_of_test_cell = finger_row.ports_of_test_cell
build_test = partial(finger_row.build_test, draw_primitive=draw, netlist=netlist)


TEST_CELLS = {
    "input_pair_test": partial(build_test, cell="input_pair_test", primitive=InputPair()),
}
