from dataclasses import dataclass, field
from pathlib import Path

from levsab import synthesis
from levsab.blocks import opamp as opamp_block
from levsab.blocks import pct as pct_block
from levsab.primitives import finger_row, length, mim_array, render, write_test_cell
from levsab.primitives.kit import DEVICES
from levsab.primitives.switch_pair import SwitchPair

CELL = "biquad"
TEMPLATE = "biquad.spice.j2"
CLOCKS = ("e", "e_b", "ea", "ea_b", "o", "o_b", "oa", "oa_b")
PORTS = ("vin", "vout", "v1", "vcm", "ibias") + CLOCKS + ("vdd", "vss")
LOOP_PCT = "pct_c"
INPUT_PCT = "pct_g"
# PCT G tracks a moving vin through its input switch and join, whose signal-dependent on-resistance delays the
# sample. Wider devices than the loop PCT's keep that delay's distortion down (PCT note, Switches).
INPUT_SAMPLE_W = 8.0
INPUT_JOIN_W = 1.6

# NETS OF THE CAPACITOR GROUPS: top plate first
CAPACITOR_NETS = {
    "A": ("a_sum", "a_out"),
    "B": ("b_sum", "b_out"),
    "D": ("d_sum", "v1"),
    "F": ("f_sum", "f_out"),
    "X": ("sum", "xy"),
    "Y": ("xy", "vout"),
}

# PCT nodes, top-level nets of the block: (node 1, node 2, plate)
PCT_NETS = {
    LOOP_PCT: ("c_n1", "c_n2", "c_plate"),
    INPUT_PCT: ("g_n1", "g_n2", "g_plate"),
}

# Node 1 parasitic of each PCT, which the model takes off Cb: in the flat
# netlist the fixed plate is vss, so Cb also holds node 2's parasitic to vss,
# which the PCT cancels against node 1's (model_7a.biquad_values)
NODE_PARASITICS = {
    "Cb": ("c_n1", "vss"),
    "Gb": ("g_n1", "vss"),
}

# Nets between which the model of (7a) sums each capacitor group
MODEL_GROUPS = {
    "A": ("a_out", "a_sum"),
    "B": ("b_sum", "b_out"),
    "D": ("d_sum", "v1"),
    "F": ("f_sum", "f_out"),
    "Ca": ("c_plate", "c_n1"),
    "Cb": ("c_n2", "vss"),
    "Ga": ("g_plate", "g_n1"),
    "Gb": ("g_n2", "vss"),
}


@dataclass(frozen=True)
class Pair:
    """One switch_pair: two switches of fingers devices each on one gate.
    halves holds (node, terminal) of switch 1, then of switch 2; halves on the
    same nets are one switch in parallel."""

    name: str
    form: str
    fingers: int
    gate: str
    gate_b: str
    halves: tuple


# SWITCHES: summing-node and vcm sides NMOS, output sides transmission gates.
# A storage capacitor lets go of the summing node on the advanced phase, before
# its output side opens, and that plate floats while it holds, so only the
# summing-node switch's charge, which the signal does not move, reaches it. The
# X-Y junction is let go when the last feedback capacitor leaves the loop: at
# the end of e with F, and on the advanced o with D.
PAIRS = (
    Pair("B_SUM", "nmos", 1, "ea", None, (("b_sum", "sum"), ("b_sum", "sum"))),
    Pair("F_SUM_XY", "nmos", 1, "e", None, (("f_sum", "sum"), ("xy", "vcm"))),
    Pair("B_OUT", "tgate", 1, "e", "e_b", (("b_out", "vout"), ("b_out", "vout"))),
    Pair("BF_OUT", "tgate", 1, "e", "e_b", (("b_out", "vout"), ("f_out", "vout"))),
    Pair("F_VCM", "nmos", 1, "o", None, (("f_sum", "vcm"), ("f_out", "vcm"))),
    Pair("D_SUM", "nmos", 2, "oa", None, (("d_sum", "sum"), ("d_sum", "sum"))),
    Pair("D_OUT", "tgate", 2, "o", "o_b", (("v1", "vout"), ("v1", "vout"))),
    Pair("A_OUT", "tgate", 1, "o", "o_b", (("a_out", "vout"), ("a_out", "vout"))),
    Pair("A_VCM_XY", "nmos", 2, "oa", None, (("a_sum", "vcm"), ("xy", "vcm"))),
    Pair("A_DUMP", "nmos", 2, "e", None, (("a_out", "vcm"), ("a_sum", "sum"))),
)


def pair_devices(pairs):
    """(instance, drain, gate, source, bulk, device) of every device of the pairs."""
    found = []
    for pair in pairs:
        for half, (node, terminal) in enumerate(pair.halves, start=1):
            for finger in range(pair.fingers):
                found.append((f"X{pair.name}_N{half}_{finger}", node, pair.gate, terminal, "vss", DEVICES["nmos"]))
                if pair.form == "tgate":
                    found.append((f"X{pair.name}_P{half}_{finger}", node, pair.gate_b, terminal, "vdd",
                                  DEVICES["pmos"]))
    return found


# PARAMETERS

@dataclass(frozen=True)
class Biquad:
    """The single-amplifier biquad with PCT inputs and the X-Y holding network.
    counts are MiM units of side um, and every switch device is w by l."""

    counts: dict
    side: float
    w: float = 2.0
    l: float = 0.35
    opamp: opamp_block.OpAmp = field(default_factory=opamp_block.OpAmp)

    def __post_init__(self):
        for name in ("A", "B", "C", "D", "F", "G", "X", "Y"):
            units = self.counts.get(name)
            if isinstance(units, bool) or not isinstance(units, int) or units < 1:
                raise ValueError(f"biquad: {name} must be a whole number of units, 1 or more, got {units!r}")
        extra = set(self.counts) - {"A", "B", "C", "D", "F", "G", "X", "Y"}
        if extra:
            raise ValueError(f"biquad: unknown capacitors {', '.join(sorted(extra))}")
        length("biquad", "side", self.side, 1.0, mim_array.MAX_SIDE, grid=0.01)
        finger_row.check_size("biquad", self.w, self.l)

    @classmethod
    def from_design(cls, **overrides):
        return cls.from_result(synthesis.design(), **overrides)

    @classmethod
    def from_result(cls, result, **overrides):
        """The biquad of a synthesis result, X and Y of one unit unless it sizes them."""
        counts = dict(result.counts)
        counts.setdefault("X", 1)
        counts.setdefault("Y", 1)
        values = {"counts": counts, "side": synthesis.mim_side_um(result.target.unit_ff)}
        values.update(overrides)
        return cls(**values)

    @property
    def ports(self):
        return PORTS

    @property
    def loop_pct(self):
        return pct_block.Pct(c=self.counts["C"], w=self.w, l=self.l, side=self.side)

    @property
    def input_pct(self):
        return pct_block.Pct(c=self.counts["G"], w=self.w, l=self.l, side=self.side, join_w=INPUT_JOIN_W,
                             input_w=INPUT_SAMPLE_W)

    @property
    def pairs(self):
        return PAIRS

    def switch_pair(self, pair):
        return SwitchPair(pair.form, self.w, self.l, pair.fingers)

    def capacitors(self):
        """(instance, top, bottom) of every MiM unit of the array."""
        units = []
        for name, (top, bottom) in CAPACITOR_NETS.items():
            for index in range(1, self.counts[name] + 1):
                units.append((f"X{name}_{index}", top, bottom))
        return units

    def devices(self):
        """(instance, drain, gate, source, bulk, device) of every switch device."""
        return pair_devices(self.pairs)

    def pct_instances(self):
        """(instance, cell, nets by port) of the loop PCT (C) and the input PCT (G)."""
        loop_n1, loop_n2, loop_plate = PCT_NETS[LOOP_PCT]
        input_n1, input_n2, input_plate = PCT_NETS[INPUT_PCT]
        shared = {"sum": "sum", "vcm": "vcm", "fixed": "vss", "vdd": "vdd", "vss": "vss"}
        loop = dict(shared, vin="vout", plate=loop_plate, n1=loop_n1, n2=loop_n2, sample="e", sample_b="e_b",
                    join="ea", join_b="ea_b", dump="o")
        source = dict(shared, vin="vin", plate=input_plate, n1=input_n1, n2=input_n2, sample="o", sample_b="o_b",
                      join="oa", join_b="oa_b", dump="e")
        return (("XPCT_C", LOOP_PCT, loop), ("XPCT_G", INPUT_PCT, source))

    def opamp_nets(self):
        return {"inp": "vcm", "inn": "sum", "out": "vout", "ibias": "ibias", "vdd": "vdd", "vss": "vss"}


def netlist(biquad, cell=CELL):
    """The block and every subcircuit it uses."""
    parts = [opamp_block.netlist(biquad.opamp),
             pct_block.netlist(biquad.loop_pct, cell=LOOP_PCT),
             pct_block.netlist(biquad.input_pct, cell=INPUT_PCT)]
    instances = [(name, cell_name, " ".join(nets[port] for port in pct_block.PORTS))
                 for name, cell_name, nets in biquad.pct_instances()]
    opamp_nets = biquad.opamp_nets()
    top = render(TEMPLATE, cell=cell, biquad=biquad, mim=mim_array.DEVICE, pcts=instances,
                 opamp_cell=opamp_block.CELL, opamp_nets=" ".join(opamp_nets[port] for port in opamp_block.PORTS))
    return "\n".join(part.rstrip("\n") for part in parts + [top]) + "\n"


def write_schematic(build):
    path = Path(build) / "spice" / f"{CELL}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(Biquad.from_design()))


# PARTS OF THE LAYOUT

ARRAY_CELL = "biquad_array"


def array_units(biquad):
    """Units of the block's own array; the PCT capacitors sit in the PCT cells."""
    return {name: biquad.counts[name] for name in CAPACITOR_NETS}


def build_array(build):
    block = Biquad.from_design()
    plan = mim_array.plan_array(mim_array.MimArray(array_units(block), side=block.side))
    write_test_cell(build, ARRAY_CELL, [mim_array.ringed_script(plan, ARRAY_CELL)], plan.params.netlist(ARRAY_CELL))
    return plan


def build_input_pct(build):
    return pct_block.build(build, Biquad.from_design().input_pct, cell=INPUT_PCT)


TEST_CELLS = {ARRAY_CELL: build_array, INPUT_PCT: build_input_pct}
