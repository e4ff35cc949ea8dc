from dataclasses import dataclass, field

from levsab import synthesis
from levsab.primitives import length, mim_array, render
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
    tail: Mirror = field(default_factory=lambda: Mirror("pmos", w=2.0, l=2.0, reference=2, output=28))
    source: Mirror = field(default_factory=lambda: Mirror("pmos", w=2.0, l=2.0, reference=2, output=20))
    driver: Transistor = field(default_factory=lambda: Transistor("nmos", w=8.0, l=1.0, fingers=8))
    null: Transistor = field(default_factory=lambda: Transistor("nmos", w=1.2, l=1.0, fingers=2))
    cc_units: int = 4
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
