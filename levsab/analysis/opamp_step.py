import sys
from pathlib import Path

from levsab import synthesis
from levsab.analysis import opamp_ac, reduction, spice
from levsab.analysis.spice import SimulationError

CELL = opamp_ac.CELL
VCM = opamp_ac.VCM
IBIAS_A = opamp_ac.IBIAS_A

# LOOP OF THE E PHASE, in units of 200 fF
UNIT_F = 200e-15
FEEDBACK_UNITS = 10             # B + F, out to the summing node
DUMP_UNITS = 9                  # A, its far plate stepped to move the output
RETURN_UNITS = 6                # 2G, to vcm
HOLD_UNITS = 1                  # X and Y each
LOAD_F = opamp_ac.LOAD_F

STEP_V = 0.4
LARGE_STEP_V = 0.5              # the largest op-amp step with a CSA step at the input (design review R17)
STEP_TOLERANCE = 0.25           # the step must come out within 25% of STEP_V
HOLD_OHM = 1e12                 # keeps the DC point; a switch's roff here leaked 20 pA into inn
SET_OHM = 1e3                   # closes the loop for the operating point only

# TIMING, ns
EDGE_NS = 1.0
PHASE_NS = synthesis.PHASE_TIME * 1e9
DEAD_NS = 20.0
SET_NS = 5.0                    # the operating-point switch opens here
PRESET_NS = 20.0                # first half step, which puts out at vcm -/+ STEP_V / 2
START_NS = 720.0                # start of the measured phase
FINAL_NS = 1000.0               # closed loop after the second dead zone

DIRECTIONS = (("up", +1), ("down", -1))



def loop_capacitors():
    """(feedback, dump, return, hold, fixed load) in farads. The fixed load
    makes out see LOAD_F in the e phase, with the feedback branch and Y counted."""
    feedback = FEEDBACK_UNITS * UNIT_F
    summing = (DUMP_UNITS + RETURN_UNITS + HOLD_UNITS) * UNIT_F
    branch = feedback * summing / (feedback + summing)
    fixed = LOAD_F - branch - HOLD_UNITS * UNIT_F
    if fixed <= 0:
        raise SimulationError("the feedback network alone exceeds the loop load")
    return feedback, DUMP_UNITS * UNIT_F, RETURN_UNITS * UNIT_F, HOLD_UNITS * UNIT_F, fixed


def feedback_factor(cin_f=0.0):
    feedback = FEEDBACK_UNITS * UNIT_F
    summing = (DUMP_UNITS + RETURN_UNITS + HOLD_UNITS) * UNIT_F
    return feedback / (feedback + summing + cin_f)


def timeline():
    """Times in ns of the measured phase: (start, sample, dead zone start, dead zone end, end)."""
    start = START_NS
    dead_start = start + PHASE_NS + EDGE_NS
    dead_end = dead_start + DEAD_NS
    return start, start + PHASE_NS, dead_start, dead_end, dead_end + FINAL_NS


def phase_control(vdd):
    """On until the dead zone before START_NS, on for the measured phase, off
    for one dead zone, then on to the end."""
    start, sample, dead_start, dead_end, end = timeline()
    points = [(0, vdd), (start - DEAD_NS - EDGE_NS, vdd), (start - DEAD_NS, 0), (start, 0),
              (start + EDGE_NS, vdd), (sample, vdd), (dead_start, 0), (dead_end, 0),
              (dead_end + EDGE_NS, vdd), (end, vdd)]
    return "PWL(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def plate_source(sign, step_v):
    """Far plate of A. It falls to raise out: half a step at PRESET_NS, then the
    full step on the edge that starts the measured phase."""
    feedback, dump, *_ = loop_capacitors()
    swing = step_v * feedback / dump
    first = VCM + sign * swing / 2
    second = VCM - sign * swing / 2
    start = START_NS
    points = [(0, VCM), (PRESET_NS, VCM), (PRESET_NS + EDGE_NS, first), (start, first),
              (start + EDGE_NS, second)]
    return "PWL(" + " ".join(f"{time:g}n {level:.9g}" for time, level in points) + ")"


# DECK

def step_deck(header, netlist, ports, vdd, step_v=STEP_V, at_ns=(PHASE_NS,)):
    feedback, dump, back, hold, fixed = loop_capacitors()
    start, sample, dead_start, dead_end, end = timeline()
    lines = [f"* {CELL} in the e-phase loop, {step_v:g} V steps up and down", f".include {header}",
             f".include {netlist}", ".model phase_switch sw vt=0.75 vh=0.2 ron=1 roff=1e10",
             f".model hold_switch sw vt=0.75 vh=0.2 ron={SET_OHM:g} roff={HOLD_OHM * 100:g}",
             "Vss vss 0 0", f"Vcm vcm 0 {VCM}", f"Ve e 0 {phase_control(vdd)}",
             f"Vset set 0 PWL(0 {vdd:g} {SET_NS:g}n {vdd:g} {SET_NS + EDGE_NS:g}n 0)"]
    for name, sign in DIRECTIONS:
        nets = {"inp": "vcm", "inn": f"inn_{name}", "out": f"out_{name}", "ibias": f"ibias_{name}",
                "vdd": f"vdd_{name}", "vss": "vss"}
        lines += [
            f"Vdd_{name} vdd_{name} 0 {vdd}",
            f"Ibias_{name} vdd_{name} ibias_{name} {IBIAS_A:g}",
            spice.instance(name, CELL, ports, nets),
            f"Vplate_{name} plate_{name} 0 {plate_source(sign, step_v)}",
            f"Ssum_{name} sum_{name} inn_{name} e 0 phase_switch",
            f"Cfeedback_{name} sum_{name} out_{name} {feedback:g}",
            f"Cdump_{name} sum_{name} plate_{name} {dump:g}",
            f"Creturn_{name} sum_{name} vcm {back:g}",
            f"Cx_{name} inn_{name} junction_{name} {hold:g}",
            f"Cy_{name} junction_{name} out_{name} {hold:g}",
            f"Sjunction_{name} junction_{name} vcm e 0 phase_switch",      # its o-phase twin stays open here
            f"Cload_{name} out_{name} 0 {fixed:g}",
            f"Rhold_{name} inn_{name} out_{name} {HOLD_OHM:g}",
            f"Sset_{name} inn_{name} out_{name} set 0 hold_switch",
        ]

    lines += [
        ".options reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear",
        ".control",
        "set num_threads=1",
        f"tran 0.1n {end:g}n 0 0.5n",
    ]
    times = {"start": start, "dead_start": dead_start, "dead_end": dead_end, "final": end}
    times.update({f"at{index}": start + delay for index, delay in enumerate(at_ns)})
    for name, _ in DIRECTIONS:
        for label, time in times.items():
            lines.append(f"meas tran {label}_{name} find v(out_{name}) at={time * 1e-9:.6e}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# POST-PROCESSING

def step_errors(printed, step_v=STEP_V, count=1):
    """For each direction: the step, the signed errors at the probe times as
    fractions of the step, and the drift over the dead zone in volts."""
    results = {}
    for name, sign in DIRECTIONS:
        try:
            start, final = printed[f"start_{name}"], printed[f"final_{name}"]
            dead = printed[f"dead_end_{name}"] - printed[f"dead_start_{name}"]
            levels = [printed[f"at{index}_{name}"] for index in range(count)]
        except KeyError as error:
            raise SimulationError(f"the transient printed no {error.args[0]}") from error
        step = final - start
        if sign * step < step_v * (1 - STEP_TOLERANCE) or sign * step > step_v * (1 + STEP_TOLERANCE):
            raise SimulationError(f"the {name} step moved out by {step * 1e3:.1f} mV,"
                                  f" not {sign * step_v * 1e3:+.0f} mV")
        results[name] = {"step": step, "errors": [(level - final) / step for level in levels], "drift": dead}
    return results


def worst(values):
    """Largest magnitude of a mapping's values."""
    if not values:
        raise SimulationError("nothing to pick the worst of")
    return max(abs(value) for value in values.values())


def run_steps(header, netlist, workdir, vdd=1.5, step_v=STEP_V, at_ns=(PHASE_NS,)):
    ports = opamp_ac.checked_ports(header, netlist)
    deck = step_deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, step_v, at_ns)
    opamp_ac.kit_init(workdir)
    printed = spice.run(deck, workdir, "opamp_step")
    return step_errors(printed, step_v, len(at_ns))


def step_figures(results, prefix=""):
    errors = {name: 100 * result["errors"][0] for name, result in results.items()}
    drifts = {name: 1e3 * result["drift"] for name, result in results.items()}
    figures = {f"settle_error_{prefix}pct": worst(errors)}
    figures.update({f"settle_error_{prefix}{name}_pct": abs(value) for name, value in errors.items()})
    figures[f"dead_drift_{prefix}mv"] = worst(drifts)
    figures.update({f"dead_drift_{prefix}{name}_mv": abs(value) for name, value in drifts.items()})
    figures.update({f"step_{prefix}{name}_v": result["step"] for name, result in results.items()})
    return figures


def measure(header, netlist, workdir, vdd=1.5, reduce=True):
    netlist = reduction.bench_netlist(netlist, CELL, workdir, reduce)
    figures = step_figures(run_steps(header, netlist, Path(workdir) / "budget", vdd))
    figures.update(step_figures(run_steps(header, netlist, Path(workdir) / "large", vdd, LARGE_STEP_V), "large_"))
    return figures


def main(argv=None):
    return opamp_ac.run_command("opamp_step", measure, "build/opamp_step", argv)


if __name__ == "__main__":
    sys.exit(main())
