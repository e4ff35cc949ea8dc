import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from levsab.analysis import clocks, reduction, spice
from levsab.analysis.spice import SimulationError

CELL = "pct"
REQUIRED = ("vin", "plate", "n1", "n2", "sum", "vcm", "fixed", "sample", "sample_b", "join", "join_b", "dump",
            "vdd", "vss")

PERIOD_NS = clocks.PERIOD_NS
SAMPLE_AT_NS = 10.0             # e starts here, o half a period later
CLOCK_NETS = {"sample": "e", "sample_b": "e_b", "join": "ea", "join_b": "ea_b", "dump": "o"}
PERIODS = 8
SETTLED = 3                     # periods left out before charges are averaged
STEP_V = 0.2                    # input above and below vcm
VCM = 0.5
INTEGRATOR_F = 2e-12
AMPLIFIER_GAIN = 1e6
BOTH_NODES_F = 50e-15
NODE1_ONLY_F = 100e-15
AC_HZ = 1e6

# CASES OF THE TRANSIENT: (name, input, added to n1, added to n2)
CASES = (
    ("base_up", +STEP_V, 0.0, 0.0),
    ("base_down", -STEP_V, 0.0, 0.0),
    ("both_up", +STEP_V, BOTH_NODES_F, BOTH_NODES_F),
    ("both_down", -STEP_V, BOTH_NODES_F, BOTH_NODES_F),
    ("node1_up", +STEP_V, NODE1_ONLY_F, 0.0),
    ("node1_down", -STEP_V, NODE1_ONLY_F, 0.0),
)

# CASES OF THE AC RUN: (name, driven port, port whose current is read)
AC_CASES = (
    ("ca", "plate", "n1"),
    ("cb", "fixed", "n2"),
    ("n1_total", "n1", "n1"),
    ("n2_total", "n2", "n2"),
)


def sample_times_ns():
    """End of every period, after the dump phase and before the next sample."""
    return [SAMPLE_AT_NS / 2 + PERIOD_NS * (k + 1) for k in range(PERIODS)]


def clock_sources(vdd):
    return clocks.clock_sources(vdd, CLOCK_NETS, SAMPLE_AT_NS)


def transient_deck(header, netlist, ports, vdd):
    lines = [f"* PCT into an ideal integrator, {len(CASES)} copies", f".include {header}",
             f".include {netlist}", f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vfixed fixed 0 0",
             f"Vcm vcm 0 {VCM}"]
    lines += clock_sources(vdd)
    for name, step, load1, load2 in CASES:
        nets = {port: port for port in ("vcm", "fixed", "sample", "sample_b", "join", "join_b", "dump", "vdd", "vss")}
        nets.update({port: f"{port}_{name}" for port in ("vin", "plate", "n1", "n2", "sum")})
        lines.append(f"Vin_{name} vin_{name} 0 {VCM + step}")
        lines.append(spice.instance(name, CELL, ports, nets))
        lines.append(f"E{name} out_{name} 0 vcm sum_{name} {AMPLIFIER_GAIN:g}")
        lines.append(f"Cint_{name} sum_{name} out_{name} {INTEGRATOR_F:g}")
        lines.append(f"Rleak_{name} sum_{name} out_{name} 1e12")
        if load1:
            lines.append(f"Cload1_{name} n1_{name} 0 {load1:g}")
        if load2:
            lines.append(f"Cload2_{name} n2_{name} 0 {load2:g}")
    lines += [
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-19 method=gear",
        ".control",
        "set num_threads=1",
        f"tran 0.2n {PERIOD_NS * PERIODS + 20}n 0 1n",
    ]
    for name, *_ in CASES:
        for k, time in enumerate(sample_times_ns()):
            lines.append(f"meas tran {name}_{k} find v(out_{name}) at={time * 1e-9:.6e}")
            lines.append(f"print {name}_{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(header, netlist, ports, vdd):
    """All switches off and every port held, so the current that one driven
    port pushes into a held port is the capacitance between the two."""
    held = {"vin": VCM, "plate": VCM, "n1": VCM, "n2": VCM, "sum": VCM, "vcm": VCM, "fixed": 0.0,
            "sample": 0.0, "sample_b": vdd, "join": 0.0, "join_b": vdd, "dump": 0.0, "vdd": vdd, "vss": 0.0}
    lines = ["* capacitances of the PCT with its switches off", f".include {header}", f".include {netlist}"]
    for name, driven, read in AC_CASES:
        nets = {port: f"{port}_{name}" for port in ports}
        for port in ports:
            ac = " AC 1" if port == driven else ""
            lines.append(f"V{port}_{name} {port}_{name} 0 DC {held[port]}{ac}")
        lines.append(spice.instance(name, CELL, ports, nets))
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for name, driven, read in AC_CASES:
        lines.append(f"let {name}_f = abs(imag(i(v{read}_{name}))) / (2 * pi * {AC_HZ:g})")
        lines.append(f"print {name}_f")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wiring(netlist_text, net):
    """Sum of the netlist's plain capacitors on net."""
    total = 0.0
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0][0] in "cC":
            continue
        a, b = words[1], words[2]
        if net not in (a, b) or a == b:
            continue
        try:
            total += spice_value(words[3])
        except ValueError as error:
            raise SimulationError(f"unreadable capacitor line: {line}") from error
    return total


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def spice_value(text):
    text = text.lower()
    if text.startswith("c=") or text.startswith("value="):
        text = text.split("=", 1)[1]
    for suffix, scale in SCALE.items():
        if text.endswith(suffix) and not text.endswith("meg"):
            return float(text[:-1]) * scale
    return float(text)


@dataclass
class Result:
    c_f: float
    ca_f: float
    cb_f: float
    cp1_f: float
    cp2_f: float
    charges: dict

    def gain(self, prefix):
        """Charge per volt of input, from the runs above and below vcm."""
        return (self.charges[f"{prefix}_up"] - self.charges[f"{prefix}_down"]) / (2 * STEP_V)

    def figures(self):
        base = self.gain("base")
        predicted = -NODE1_ONLY_F / (self.ca_f + self.cb_f + self.cp1_f + self.cp2_f + NODE1_ONLY_F)
        shift_node1 = self.gain("node1") / base - 1
        return {
            "c_ff": self.c_f * 1e15,
            "charge_error_pct": 100 * (base / self.c_f - 1),
            "offset_fc": 1e15 * (self.charges["base_up"] + self.charges["base_down"]) / 2,
            "shift_both_pct": 100 * (self.gain("both") / base - 1),
            "shift_node1_pct": 100 * shift_node1,
            "shift_node1_predicted_pct": 100 * predicted,
            "shift_node1_ratio": shift_node1 / predicted,
            "ca_ff": self.ca_f * 1e15,
            "cb_ff": self.cb_f * 1e15,
            "cp1_ff": self.cp1_f * 1e15,
            "cp2_ff": self.cp2_f * 1e15,
            "cp_mismatch_ff": (self.cp1_f - self.cp2_f) * 1e15,
        }


def charges_per_period(figures):
    """Charge into the summing node each period, averaged after settling.
    The integrator inverts, so a positive charge lowers its output."""
    charges = {}
    for name, *_ in CASES:
        try:
            levels = [figures[f"{name}_{k}"] for k in range(PERIODS)]
        except KeyError as error:
            raise SimulationError(f"the transient printed no {error.args[0]}") from error
        steps = [INTEGRATOR_F * (levels[k] - levels[k + 1]) for k in range(SETTLED, PERIODS - 1)]
        charges[name] = sum(steps) / len(steps)
    return charges


def measure(header, netlist, workdir, vdd=1.5, reduce=True):
    header, netlist = Path(header).resolve(), Path(netlist)
    if not header.is_file():
        raise SimulationError(f"no model header at {header}")
    if not netlist.is_file():
        raise SimulationError(f"no netlist at {netlist}")
    netlist = reduction.bench_netlist(netlist, CELL, workdir, reduce)
    text = netlist.read_text()
    ports = spice.subckt_ports(text, CELL)
    missing = [net for net in REQUIRED if net not in ports]
    if missing:
        raise SimulationError(f"{CELL} lacks the net(s) {', '.join(missing)} that the bench loads or drives")

    capacitances = spice.run(ac_deck(header, netlist.resolve(), ports, vdd), workdir, "pct_ac")
    try:
        ca, cb = capacitances["ca_f"], capacitances["cb_f"]
        cp1 = capacitances["n1_total_f"] - ca
        cp2 = capacitances["n2_total_f"] - cb
    except KeyError as error:
        raise SimulationError(f"the AC run printed no {error.args[0]}") from error
    if min(ca, cb) <= 0 or min(cp1, cp2) < -1e-18:
        raise SimulationError(f"capacitances make no sense: Ca {ca:g}, Cb {cb:g}, Cp1 {cp1:g}, Cp2 {cp2:g}")

    levels = spice.run(transient_deck(header, netlist.resolve(), ports, vdd), workdir, "pct_tran")
    result = Result(c_f=ca * cb / (ca + cb), ca_f=ca, cb_f=cb, cp1_f=cp1, cp2_f=cp2,
                    charges=charges_per_period(levels))
    figures = result.figures()

    wiring1 = wiring(text, "n1")
    wiring2 = wiring(text, "n2")
    figures.update({"cp1_wiring_ff": wiring1 * 1e15, "cp2_wiring_ff": wiring2 * 1e15,
                    "wiring_mismatch_ff": (wiring1 - wiring2) * 1e15})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.pct_cancel")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--schematic", help="also measure this netlist, printed with a schematic_ prefix")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/pct_cancel"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.5")))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        print("pct_cancel: no header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)", file=sys.stderr)
        return 2

    runs = [("", args.netlist)]
    if args.schematic:
        runs.append(("schematic_", args.schematic))
    try:
        for prefix, netlist in runs:
            workdir = Path(args.workdir) / (prefix.rstrip("_") or "extracted")
            for name, value in measure(args.header, netlist, workdir, args.vdd, reduce=not prefix).items():
                if not math.isfinite(value):
                    raise SimulationError(f"{prefix}{name} is not a number")
                print(f"{prefix}{name} = {value:.6g}")
    except (SimulationError, OSError) as error:
        print(f"pct_cancel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
