import math
from dataclasses import dataclass
from pathlib import Path

from levsab.analysis import spice
from levsab.analysis.spice import Corner, SimulationError

DEVICES = {"nmos": "sky130_fd_pr__nfet_01v8_lvt", "pmos": "sky130_fd_pr__pfet_01v8_lvt"}
CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 27), Corner("ss_cold", "ss", -40, "high"), Corner("ff_hot", "ff", 85, "low"))}
VDD = 1.5
PROBE_V = 0.01
STEP_V = 0.01


@dataclass(frozen=True)
class Switch:
    name: str
    form: str             # nmos or tgate
    low: float            # signal range in V
    high: float
    w: float = 2.0
    l: float = 0.35
    parallel: int = 1     # devices of each kind side by side

    def __post_init__(self):
        if self.form not in ("nmos", "tgate"):
            raise ValueError(f"{self.name}: form must be nmos or tgate, got {self.form!r}")
        if not 0 <= self.low <= self.high <= VDD:
            raise ValueError(f"{self.name}: signal range {self.low} to {self.high} V is not inside the supply")
        if self.l < 0.35:
            raise ValueError(f"{self.name}: L = {self.l} um is under 0.35 um")
        if isinstance(self.parallel, bool) or not isinstance(self.parallel, int) or self.parallel < 1:
            raise ValueError(f"{self.name}: parallel must be a whole number of devices, got {self.parallel!r}")


# PCT switches and the input range they see
INPUT_RANGE = (0.1, 1.0)
VCM = 0.5
JOIN_RANGE = (VCM + (INPUT_RANGE[0] - VCM) / 2, VCM + (INPUT_RANGE[1] - VCM) / 2)


def pct_switches(pct):
    """The switches of a PCT cell, sized as it draws them: the input, join and
    plate-return switches are two halves of a switch pair in parallel."""
    return (
        Switch("input", "tgate", *INPUT_RANGE, w=pct.sample_w, l=pct.l, parallel=2),
        Switch("join", "tgate", *JOIN_RANGE, w=pct.join_w, l=pct.l, parallel=2),
        Switch("plate_return", "nmos", VCM, VCM, w=pct.w, l=pct.l, parallel=2),
        Switch("node1_return", "nmos", VCM, VCM, w=pct.w, l=pct.l),
        Switch("node2_dump", "nmos", VCM, VCM, w=pct.w, l=pct.l),
    )


def switch_lines(switch, a, b):
    """A switch between nodes a and b, fully on."""
    lines = []
    for index in range(switch.parallel):
        lines.append(f"XN_{switch.name}_{index} {a} von {b} 0 {DEVICES['nmos']} w={switch.w} l={switch.l}")
        if switch.form == "tgate":
            lines.append(f"XP_{switch.name}_{index} {a} 0 {b} vdd {DEVICES['pmos']} w={switch.w} l={switch.l}")
    return lines


def resistance_deck(switches, corner):
    """Each switch between a swept level and the same level plus PROBE_V."""
    lines = [f"* on-resistance at {corner.name}", corner.header(VDD),
             f"Vdd vdd 0 {VDD}", f"Von von 0 {VDD}", "Vlevel level 0 0"]
    for switch in switches:
        lines.append(f"Vprobe_{switch.name} drain_{switch.name} level {PROBE_V}")
        lines += switch_lines(switch, f"drain_{switch.name}", "level")
    lines += [".control", "set num_threads=1", "dc Vlevel 0 1.5 0.01"]
    for switch in switches:
        lines.append(f"let r_{switch.name} = {PROBE_V} / abs(i(Vprobe_{switch.name}))")
    lines.append("let level_points = length(v(level))")
    lines.append("print level_points")
    for switch in switches:
        lines.append(f"let k = 0")
        lines.append("while k < level_points")
        lines.append(f"  let value = r_{switch.name}[k]")
        lines.append("  let at = v(level)[k]")
        lines.append(f"  echo r_{switch.name}_$&k = $&value at $&at")
        lines.append("  let k = k + 1")
        lines.append("end")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst(points, low, high):
    """Largest resistance over low..high and the level where it occurs."""
    inside = [(level, value) for level, value in points if low - 1e-9 <= level <= high + 1e-9]
    if not inside:
        raise SimulationError(f"no swept point between {low} and {high} V")
    level, value = max(inside, key=lambda point: point[1])
    return value, level


def parse_sweep(log, name):
    points = []
    prefix = f"r_{name}_"
    for line in log.splitlines():
        if line.startswith(prefix):
            words = line.split()
            try:
                points.append((float(words[-1]), float(words[2])))
            except (IndexError, ValueError) as error:
                raise SimulationError(f"unreadable sweep line: {line}") from error
    if not points:
        raise SimulationError(f"the sweep printed nothing for {name}")
    return points


def on_resistance(switches, corner, workdir):
    """Worst on-resistance of each switch over its signal range, in ohms."""
    deck = resistance_deck(switches, CORNERS[corner])
    spice.run(deck, workdir, f"resistance_{corner}")
    log = (Path(workdir) / f"resistance_{corner}.log").read_text()
    result = {}
    for switch in switches:
        result[switch.name] = worst(parse_sweep(log, switch.name), switch.low, switch.high)
    return result


def settling_deck(switch, level, load_f, corner):
    """A step of STEP_V through the switch into load_f, for the time constant."""
    lines = [f"* settling through {switch.name}", corner.header(VDD),
             f"Vdd vdd 0 {VDD}", f"Von von 0 {VDD}",
             f"Vstep source 0 PWL(0 {level} 1n {level} 1.01n {level + STEP_V})"]
    lines += switch_lines(switch, "source", "load")
    # Timed between the 1 - 1/e and 1 - 1/e^2 crossings, so the step's own edge drops out
    lines += [f"Cload load 0 {load_f:g}",
              ".control", "set num_threads=1", "tran 0.01n 60n",
              f"meas tran first when v(load)={level + STEP_V * (1 - math.exp(-1))} rise=1",
              f"meas tran second when v(load)={level + STEP_V * (1 - math.exp(-2))} rise=1",
              "let tau_ns = (second - first) * 1e9", "print tau_ns", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def time_constant_ns(switch, level, load_f, corner, workdir):
    figures = spice.run(settling_deck(switch, level, load_f, CORNERS[corner]), workdir,
                        f"settling_{switch.name}_{corner}")
    if "tau_ns" not in figures:
        raise SimulationError("the settling run printed no tau_ns")
    return figures["tau_ns"]


def pct_time_constants(resistance, unit_f, units):
    """Time constants of a PCT of `units` units (Ca = Cb = 2 units) from the
    worst on-resistances, in ns. In the sample phase the input charges Ca and
    Cb in series through the input and join switches. In the dump phase Ca
    discharges through the plate and node-1 returns, and Cb into the summing
    node through the node-2 switch."""
    ca = cb = 2 * units * unit_f
    series = ca * cb / (ca + cb)
    sample = (resistance["input"][0] + resistance["join"][0]) * series
    plate = (resistance["plate_return"][0] + resistance["node1_return"][0]) * ca
    dump = resistance["node2_dump"][0] * cb
    return {"sample": sample * 1e9, "plate": plate * 1e9, "dump": dump * 1e9}


def table(pcts, unit_ff, workdir="build/headroom"):
    """Markdown lines of the headroom table for the design record, for each
    {name: Pct} of the block."""
    from levsab.synthesis import SETTLING_TIME, mim_side_um, mim_unit_ff

    lines = [
        "| PCT | switch | form | devices, W/L (um) | signal range | Ron ss_cold | at | Ron ff_hot | at |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    resistance = {}
    for name, pct in pcts.items():
        switches = pct_switches(pct)
        resistance[name] = {corner: on_resistance(switches, corner, Path(workdir) / name)
                            for corner in ("ss_cold", "ff_hot")}
        for switch in switches:
            slow, slow_at = resistance[name]["ss_cold"][switch.name]
            fast, fast_at = resistance[name]["ff_hot"][switch.name]
            lines.append(f"| {name} | {switch.name.replace('_', ' ')} | {switch.form} |"
                         f" {switch.parallel} x {switch.w:g}/{switch.l:g} | {switch.low:.2f} to {switch.high:.2f} V |"
                         f" {slow / 1e3:.2f} kOhm | {slow_at:.2f} V | {fast / 1e3:.2f} kOhm | {fast_at:.2f} V |")
    lines += ["", f"| PCT | corner | unit | sample | plate return | dump | settling error of the slowest in"
              f" {SETTLING_TIME * 1e9:.0f} ns |",
              "|---|---|---|---|---|---|---|"]
    side = mim_side_um(unit_ff)
    for name, pct in pcts.items():
        for corner, mim in (("ss_cold", "high"), ("ff_hot", "low")):
            unit = mim_unit_ff(side, mim) * 1e-15
            taus = pct_time_constants(resistance[name][corner], unit, pct.c)
            slowest = max(taus.values())
            lines.append(f"| {name} ({pct.c} unit{'s' if pct.c > 1 else ''}) | {corner} | {unit * 1e15:.0f} fF |"
                         f" {taus['sample']:.1f} ns | {taus['plate']:.1f} ns | {taus['dump']:.1f} ns |"
                         f" {math.exp(-SETTLING_TIME * 1e9 / slowest):.1e} |")
    return lines
