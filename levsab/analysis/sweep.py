import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from levsab import finite_gain, synthesis
from levsab.analysis import clocks, fit, model_7a, opamp_ac, reduction, spice
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

CELL = biquad.CELL
VCM = 0.5
IBIAS_A = 5e-6
FS = 1e9 / clocks.PERIOD_NS

# STIMULUS
# The fit is a difference equation, so the tones need no settling. make stimulus holds this plan against the
# long one at tt, ss_cold and ff_hot (doc/sweep_stimulus.csv).
PLAN = (40, 25, 16, 12)                 # clock periods per cycle of each tone
CYCLES = 1
LONG_PLAN = (50, 32, 25, 20, 16, 12)
LONG_CYCLES = 2
AMPLITUDE_V = 0.05
LEAD_PERIODS = 8                        # input at vcm after the reset
SKIP_PERIODS = 3                        # left out of the fit, the reset's own transient
START_NS = 50.0                         # first rising edge of e
RESET_NS = 40.0                         # e and o held high together until here
# reltol 1e-3 with 20 ns steps reads f0 within 0.02% and Q within 0.01% of reltol 3e-5 with 2 ns
# steps, at 2.2 times the speed of reltol 1e-4 with 5 ns steps
OPTIONS = ".options method=gear reltol=1e-3"
MAX_STEP_NS = 20.0
INSTANCE = "dut"
OUTPUT_RANGE_V = (0.1, 0.9)             # where the op-amp holds its gain


def _whole(value, least, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SimulationError(f"a tone needs a whole number of {least} or more {what}, got {value!r}")
    return value


def tones(plan=None, cycles=None, lead=LEAD_PERIODS):
    """(first period, periods per cycle, periods) of each tone, back to back.
    cycles is one count for every tone or a count for each. The plan and cycles
    default to PLAN and CYCLES."""
    plan = PLAN if plan is None else plan
    cycles = CYCLES if cycles is None else cycles
    counts = tuple(cycles) if isinstance(cycles, (tuple, list)) else (cycles,) * len(plan)
    if len(counts) != len(plan):
        raise SimulationError(f"{len(plan)} tones but {len(counts)} cycle counts")
    found, first = [], lead
    for periods, count in zip(plan, counts):
        length = _whole(periods, 4, "periods per cycle") * _whole(count, 1, "cycles")
        found.append((first, periods, length))
        first += length
    if not found:
        raise SimulationError("no tones in the plan")
    return found


def period_count(plan=None, cycles=None, lead=LEAD_PERIODS):
    first, periods, length = tones(plan, cycles, lead)[-1]
    return first + length + 1


def input_source(plan=None, cycles=None, amplitude=AMPLITUDE_V, lead=LEAD_PERIODS, start_ns=START_NS, net="vin"):
    """Stepped sine on net, each tone a whole number of cycles from a period
    boundary, so the input is continuous across the steps."""
    terms = []
    for first, periods, length in tones(plan, cycles, lead):
        begin = (start_ns + first * clocks.PERIOD_NS) * 1e-9
        end = begin + length * clocks.PERIOD_NS * 1e-9
        frequency = FS / periods
        terms.append(f"(time >= {begin:.9e} && time < {end:.9e}) ? {amplitude:g} * sin({2 * np.pi * frequency:.12e}"
                     f" * (time - {begin:.9e})) : 0")
    return f"Bvin {net} 0 V = {VCM} + " + " + ".join(f"({term})" for term in terms)


def output_times_ns(count, start_ns=START_NS):
    """End of e in each period, where the next stage samples Vout."""
    return [clocks.fall_ns("e", period, start_ns=start_ns) for period in range(count)]


def input_times_ns(count, start_ns=START_NS):
    """Falling edge of the advanced o phase of the period before, where PCT G
    stops sampling, for periods 1 to count - 1."""
    return [clocks.fall_ns("o", period - 1, advanced=True, start_ns=start_ns) + clocks.EDGE_NS / 2
            for period in range(1, count)]


# SURROUNDINGS

@dataclass(frozen=True)
class Load:
    """The source resistance in series with vin and the capacitance on vout."""

    vin_ohm: float = 0.0
    vout_f: float = 0.0

    def __post_init__(self):
        for name in ("vin_ohm", "vout_f"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                raise SimulationError(f"a load needs {name} of 0 or more, got {value!r}")

    @property
    def source_net(self):
        """The net that the vin source drives."""
        return "vin_source" if self.vin_ohm else "vin"

    def lines(self):
        found = [f"Rvin vin_source vin {self.vin_ohm:g}"] if self.vin_ohm else []
        return found + ([f"Cload vout 0 {self.vout_f:g}"] if self.vout_f else [])


# DECK

def deck(header, netlist, ports, vdd, count, source_line, start_ns=START_NS, probes=(), options=OPTIONS,
         drive="ideal", load=None, max_step_ns=MAX_STEP_NS, lean=False):
    """probes are inner nets of the block, read at the end of e in every period.
    drive names the clock drive of clocks.drive_sources. With a load, the
    source line must drive load.source_net. lean keeps only the vectors that
    the measures read."""
    nets = {port: port for port in ports}
    stop_ns = output_times_ns(count, start_ns)[-1] + 10
    lines = [f"* {CELL} sweep, {count} clock periods", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vcm vcm 0 {VCM}", f"Ibias vdd ibias {IBIAS_A:g}", source_line,
             spice.instance(INSTANCE, CELL, ports, nets)]
    lines += clocks.drive_sources(vdd, drive, start_ns=start_ns, reset_ns=RESET_NS)
    if load is not None:
        if f"Bvin {load.source_net} " not in source_line:
            raise SimulationError(f"the vin source must drive {load.source_net} for a load of {load}")
        lines += load.lines()
    settled = clocks.rise_ns("e", start_ns) + LEAD_PERIODS * clocks.PERIOD_NS
    lines += [
        options,
        ".control",
        "set num_threads=1",
    ]
    if lean:
        lines.append("save v(vout) v(vin) vdd#branch" + "".join(f" v(x{INSTANCE}.{net})" for net in probes))
    lines += [f"tran 0.2n {stop_ns:g}n 0 {max_step_ns:g}n"]
    for index, time in enumerate(output_times_ns(count, start_ns)):
        lines.append(f"meas tran y_{index} find v(vout) at={time * 1e-9:.9e}")
    for index, time in enumerate(input_times_ns(count, start_ns), start=1):
        lines.append(f"meas tran x_{index} find v(vin) at={time * 1e-9:.9e}")
    for net in probes:
        for index, time in enumerate(output_times_ns(count, start_ns)):
            lines.append(f"meas tran {net}_{index} find v(x{INSTANCE}.{net}) at={time * 1e-9:.9e}")
    lines += [f"meas tran idd_avg avg i(vdd) from={settled * 1e-9:.9e} to={(settled + (count - LEAD_PERIODS - 1) * clocks.PERIOD_NS) * 1e-9:.9e}",
              "let idd_a = -idd_avg", "print idd_a", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def samples(printed, count):
    """inputs[n] = x(n - 1/2) and outputs[n] = y(n) for n = 1 .. count - 1, against vcm."""
    try:
        outputs = np.array([printed[f"y_{index}"] for index in range(1, count)]) - VCM
        inputs = np.array([printed[f"x_{index}"] for index in range(1, count)]) - VCM
    except KeyError as error:
        raise SimulationError(f"the transient printed no {error.args[0]}") from error
    return inputs, outputs


def checked_ports(header, netlist):
    return opamp_ac.checked_ports(header, netlist, CELL, biquad.PORTS)


# FIGURES

def check_range(outputs, skip=SKIP_PERIODS, limits=OUTPUT_RANGE_V):
    """Fails on a sample of the fit's window outside the range where the op-amp
    holds its gain, so that a run stuck at a rail is never fitted. outputs are
    against vcm and start at period 1."""
    try:
        window = np.asarray(outputs, dtype=float)[skip:]
    except (TypeError, ValueError) as error:
        raise fit.FitError(f"outputs are not a sequence of numbers: {error}") from None
    low, high = limits
    outside = np.flatnonzero(~((window >= low - VCM) & (window <= high - VCM)))
    if outside.size:
        index = int(outside[0])
        raise fit.FitError(f"Vout is {window[index] + VCM:.4f} V at the end of e in period {skip + index + 1},"
                           f" outside the {low:g} to {high:g} V where the op-amp holds its gain")


def fitted_figures(inputs, outputs, skip=SKIP_PERIODS):
    check_range(outputs, skip)
    result = fit.fit_difference_equation(inputs[skip:], outputs[skip:])
    f0, q = fit.pole_pair(result.a1, result.a2, FS)
    return {
        "f0_khz": f0 / 1e3,
        "q": q,
        "gain_dc": fit.dc_gain(result),
        "gain_f0": fit.gain(result, f0, FS),
        "fit_residual_uv": result.residual_rms * 1e6,
        "v2_dc_mv": 1e3 * result.offset / (1 - result.a1 - result.a2),
    }


def model_figures(netlist_text, corner="typical"):
    values = model_7a.biquad_values(netlist_text, CELL, biquad.MODEL_GROUPS, corner, biquad.NODE_PARASITICS)
    f0, q = model_7a.model(values, FS)
    return {"f0_model_khz": f0 / 1e3, "q_model": q}


def model_errors(figures):
    """The fit against the model of (7a) on the same netlist's capacitors, in %."""
    return {"f0_model_error_pct": 100 * (figures["f0_khz"] / figures["f0_model_khz"] - 1),
            "q_model_error_pct": 100 * (figures["q"] / figures["q_model"] - 1)}


def finite_gain_figures(corner, path=finite_gain.CORNERS_CSV):
    """Prediction of the finite-gain model from the op-amp's figures at this corner."""
    found = dict(finite_gain.read_corners(path, corners=(corner,)))
    prediction = finite_gain.predict(synthesis.design(), found[corner])
    return {"f0_finite_gain_khz": prediction.f0 / 1e3, "q_finite_gain": prediction.q}


def mim_corner(corner):
    return opamp_ac.corner(corner).passives


def band_gain(netlist_text, corner, frequency):
    """|T| of (7a) at frequency from the netlist's capacitors at the corner's MiM value."""
    values = model_7a.biquad_values(netlist_text, CELL, biquad.MODEL_GROUPS, mim_corner(corner),
                                    biquad.NODE_PARASITICS)
    return float(model_7a.bandpass_gain(values, frequency, FS))


def transient(header, netlist, workdir, ports, vdd, name, plan=None, cycles=None, probes=(), options=OPTIONS):
    """One run of the stepped sine: what ngspice printed, with the input and
    output samples of the fit and the supply current checked present."""
    count = period_count(plan, cycles)
    text = deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, count, input_source(plan, cycles),
                probes=probes, options=options)
    opamp_ac.kit_init(workdir)
    printed = spice.run(text, workdir, name)
    inputs, outputs = samples(printed, count)
    if "idd_a" not in printed:
        raise SimulationError("the transient printed no idd_a")
    return printed, inputs, outputs


def measure(header, netlist, workdir, vdd=1.5, corner=None, plan=None, cycles=None, reduce=True, options=OPTIONS):
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("no corner named (SIGNOFF_CORNER or --corner)")
    netlist = reduction.bench_netlist(netlist, CELL, workdir, reduce)
    ports = checked_ports(header, netlist)
    netlist_text = Path(netlist).read_text()
    figures = model_figures(netlist_text, mim_corner(corner))

    printed, inputs, outputs = transient(header, netlist, workdir, ports, vdd, "sweep", plan, cycles, options=options)
    figures.update(fitted_figures(inputs, outputs))
    figures.update(model_errors(figures))
    figures["idd_ua"] = printed["idd_a"] * 1e6
    figures.update(finite_gain_figures(corner))
    return figures


def main(argv=None):
    parser, args = opamp_ac.arguments("python3 -m levsab.analysis.sweep", "build/sweep", argv)
    try:
        header = opamp_ac.corner_header(args.corner, args.workdir, args.vdd) if args.corner else args.header
        if not header or not args.netlist:
            print("sweep: no header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST, --corner)", file=sys.stderr)
            return 2
        figures = measure(header, args.netlist, args.workdir, args.vdd, args.corner)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise SimulationError(f"{name} is not a number")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (SimulationError, fit.FitError, model_7a.ModelError, finite_gain.ModelError, OSError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
