import math
import sys
from pathlib import Path

from levsab.analysis import fit, opamp_ac, reduction, spice, sweep
from levsab.analysis.spice import SimulationError

PLAN = sweep.LONG_PLAN          # the six tones of the long sweep, each settled for the sine fits
SETTLE_PERIODS = 60             # before the two cycles of each tone that the sine fit reads
READ_CYCLES = 2


def cycles(plan=PLAN, settle=SETTLE_PERIODS, read=READ_CYCLES):
    """Cycles of each tone: the read cycles after at least settle periods."""
    return tuple(read + math.ceil(settle / periods) for periods in plan)


def both_methods(inputs, outputs, plan=PLAN, counts=None, settle=SETTLE_PERIODS, read=READ_CYCLES):
    """f0 and Q of the difference-equation fit over the whole run, and of a fit
    of the complex gains that sine fits give on the settled end of each tone.
    inputs and outputs start at period 1, as sweep.samples returns them, and
    counts gives the cycles that the run played of each tone."""
    equation = sweep.fitted_figures(inputs, outputs)
    frequencies, gains = [], []
    for first, periods, length in sweep.tones(plan, counts or cycles(plan, settle, read)):
        end = first + length                        # period after the tone, index end - 1 here
        begin = end - read * periods
        if begin - first < settle:
            raise SimulationError(f"the tone of {periods} periods has {begin - first} periods to settle")
        frequencies.append(sweep.FS / periods)
        gains.append(fit.tone_gain(inputs[begin - 1:end - 1], outputs[begin - 1:end - 1], periods))
    tone_result = fit.fit_complex_gains(frequencies, gains, sweep.FS)
    f0, q = fit.pole_pair(tone_result.a1, tone_result.a2, sweep.FS)
    return {
        "f0_khz": equation["f0_khz"],
        "q": equation["q"],
        "f0_tones_khz": f0 / 1e3,
        "q_tones": q,
        "f0_methods_pct": 100 * (f0 / 1e3 / equation["f0_khz"] - 1),
        "q_methods_pct": 100 * (q / equation["q"] - 1),
    }


def measure(header, netlist, workdir, vdd=1.5, corner=None, reduce=True):
    netlist = reduction.bench_netlist(netlist, sweep.CELL, workdir, reduce)
    ports = sweep.checked_ports(header, netlist)
    counts = cycles()
    count = sweep.period_count(PLAN, counts)
    source = sweep.input_source(PLAN, counts)
    text = sweep.deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, count, source)
    opamp_ac.kit_init(workdir)
    printed = spice.run(text, workdir, "sweep_methods")
    inputs, outputs = sweep.samples(printed, count)
    return both_methods(inputs, outputs)


def main(argv=None):
    return opamp_ac.run_command("sweep_methods", measure, "build/sweep_methods", argv)


if __name__ == "__main__":
    sys.exit(main())
