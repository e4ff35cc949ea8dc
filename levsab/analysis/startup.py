import sys
import time
from pathlib import Path

import numpy as np

from levsab.analysis import clocks, opamp_ac, reduction, spice, sweep, table
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

VCM = sweep.VCM
RAMP_NS = 2000.0                        # vdd, vcm and ibias from 0
BURST_PERIOD = 240                      # first period of the burst
BURST_TONE = 25                         # periods a cycle, 80 kHz
BURST_CYCLES = 4
BURST_AMPLITUDE_V = 0.5
LEAST_SWING_V = 0.2                     # the burst must move Vout this far from the baseline
BASELINE_PERIODS = 20
STEADY_V = 1e-4                         # spread of the baseline
BASELINE_BAND_V = 0.05                  # baseline against vcm
BAND_V = 1e-3
GOAL_PERIODS = 200
HOLD_PERIODS = 20                       # run on past the goal, so a count of 200 is seen to stay
PROBES = ("vout", "v1")


# COUNTS

def baseline(values, what, periods=BASELINE_PERIODS, steady=STEADY_V, band=BASELINE_BAND_V):
    """Mean of the last periods samples, which must lie within steady of each
    other and within band of vcm."""
    values = spice.finite_sequence(values, what)
    if len(values) < periods:
        raise SimulationError(f"{what}: {len(values)} samples, fewer than the {periods} of the baseline")
    last = values[-periods:]
    spread = float(last.max() - last.min())
    if spread > steady:
        raise SimulationError(f"{what} moves by {spread * 1e3:.4f} mV over the last {periods} periods before the"
                              f" burst, more than {steady * 1e3:g} mV")
    level = float(last.mean())
    if abs(level - VCM) > band:
        raise SimulationError(f"{what} settles at {level:.4f} V, more than {band * 1e3:g} mV from vcm")
    return level, spread


def settle_count(values, level, what, band=BAND_V):
    """Samples before the first one from which every sample stays within band
    of level. A last sample outside the band has not settled, and fails."""
    values = spice.finite_sequence(values, what)
    outside = np.flatnonzero(np.abs(values - level) > band)
    if not outside.size:
        return 0
    if outside[-1] == len(values) - 1:
        raise SimulationError(f"{what} is {values[-1]:.4f} V at the end of the run, not within"
                              f" {band * 1e3:g} mV of {level:.4f} V")
    return int(outside[-1]) + 1


def burst_end(burst=BURST_PERIOD, tone=BURST_TONE, cycles=BURST_CYCLES):
    return burst + tone * cycles


def period_count(burst=BURST_PERIOD, tone=BURST_TONE, cycles=BURST_CYCLES, goal=GOAL_PERIODS, hold=HOLD_PERIODS):
    return burst_end(burst, tone, cycles) + goal + hold


def figures(outputs, burst=BURST_PERIOD, tone=BURST_TONE, cycles=BURST_CYCLES):
    """Start-up and recovery of a run, from {probe: samples at the end of e in
    periods 0 on}. Both counts are the worse of V1 and V2."""
    end = burst_end(burst, tone, cycles)
    found = {"startup_periods": 0, "recover_periods": 0, "baseline_spread_uv": 0.0}
    for probe in PROBES:
        if probe not in outputs:
            raise SimulationError(f"the run holds no samples of {probe}")
        values = spice.finite_sequence(outputs[probe], probe)
        if len(values) <= end:
            raise SimulationError(f"{probe}: {len(values)} samples end before the burst's end at period {end}")
        level, spread = baseline(values[:burst], f"{probe} before the burst")
        found[f"baseline_{probe}_mv"] = 1e3 * (level - VCM)
        found["baseline_spread_uv"] = max(found["baseline_spread_uv"], 1e6 * spread)
        found["startup_periods"] = max(found["startup_periods"], settle_count(values[:burst], level, probe))
        found["recover_periods"] = max(found["recover_periods"],
                                       settle_count(values[end:], level, f"{probe} after the burst"))
        if probe == "vout":
            swing = float(np.max(np.abs(values[burst:end] - level)))
            if swing < LEAST_SWING_V:
                raise SimulationError(f"Vout moves by {swing:.3f} V in the burst, less than {LEAST_SWING_V:g} V;"
                                      " the burst did not arrive")
            found["burst_swing_v"] = swing
    return found


# DECK

def ramp(value, ramp_ns=RAMP_NS):
    return f"PWL(0 0 {ramp_ns:g}n {value:g})"


def burst_source(burst=BURST_PERIOD, tone=BURST_TONE, cycles=BURST_CYCLES, amplitude=BURST_AMPLITUDE_V,
                 start_ns=sweep.START_NS):
    """vin at vcm, with a burst of whole cycles from the start of period burst."""
    begin = (start_ns + burst * clocks.PERIOD_NS) * 1e-9
    end = begin + tone * cycles * clocks.PERIOD_NS * 1e-9
    omega = 2 * np.pi * sweep.FS / tone
    return (f"Bvin vin 0 V = v(vcm) + ((time >= {begin:.9e} && time < {end:.9e}) ?"
            f" {amplitude:g} * sin({omega:.12e} * (time - {begin:.9e})) : 0)")


def deck(header, netlist, ports, vdd, count, source_line, start_ns=sweep.START_NS, ramp_ns=RAMP_NS, reset_ns=None,
         probes=PROBES, o_probes=()):
    """With ramp_ns, the supply, vcm and bias ramp from 0 with every node at
    0 V and the clocks running. Without it the run starts from the operating
    point. The probes are read at the end of e in every period, and o_probes,
    named PROBE_o, at the end of o."""
    nets = {port: port for port in ports}
    times = sweep.output_times_ns(count, start_ns)
    o_times = [clocks.fall_ns("o", period, start_ns=start_ns) for period in range(count)]
    level = (lambda value: f"{value:g}") if ramp_ns is None else (lambda value: ramp(value, ramp_ns))
    lines = [f"* {biquad.CELL} start-up, {count} clock periods", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {level(vdd)}", "Vss vss 0 0", f"Vcm vcm 0 {level(VCM)}",
             f"Ibias vdd ibias {level(sweep.IBIAS_A)}", source_line,
             spice.instance(sweep.INSTANCE, biquad.CELL, ports, nets)]
    lines += clocks.clock_sources(vdd, start_ns=start_ns, reset_ns=reset_ns)
    lines += [sweep.OPTIONS, ".control", "set num_threads=1",
              f"tran 0.2n {max(times[-1], o_times[-1] if o_probes else 0) + 10:g}n 0 {sweep.MAX_STEP_NS:g}n"
              + (" uic" if ramp_ns is not None else "")]
    for names, at, suffix in ((probes, times, ""), (o_probes, o_times, "_o")):
        for probe in names:
            net = probe if probe in ports else f"x{sweep.INSTANCE}.{probe}"
            lines += [f"meas tran {probe}{suffix}_{index} find v({net}) at={time * 1e-9:.9e}"
                      for index, time in enumerate(at)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_outputs(printed, count, probes=PROBES):
    try:
        return {probe: np.array([printed[f"{probe}_{index}"] for index in range(count)]) for probe in probes}
    except KeyError as error:
        raise SimulationError(f"the transient printed no {error.args[0]}") from None


# MEASUREMENT

def measure(header, netlist, workdir, vdd=1.5, reduce=True):
    netlist = reduction.bench_netlist(netlist, biquad.CELL, workdir, reduce)
    ports = sweep.checked_ports(header, netlist)
    count = period_count()
    text = deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, count, burst_source())
    opamp_ac.kit_init(workdir)
    printed = spice.run(text, workdir, "startup")
    return figures(read_outputs(printed, count))


# START FROM THE OPERATING POINT AND RAIL STEPS, OUTSIDE CI

TABLE_CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CASES = ("operating_point", "vin_high", "vin_low")
LATCH_PERIODS = 600
STEP_LEAD = 8                           # periods at vcm after the reset
STEP_PERIODS = 40                       # vin at a rail
STEP_AFTER = 300
TABLE_PROBES = ("vout", "v1", "sum")
TABLE_COLUMNS = ("corner", "case", "settled", "periods", "vout_v", "v1_v", "sum_v", "sum_o_v", "seconds")


def step_source(level, lead=STEP_LEAD, periods=STEP_PERIODS, start_ns=sweep.START_NS):
    begin = (start_ns + lead * clocks.PERIOD_NS) * 1e-9
    end = begin + periods * clocks.PERIOD_NS * 1e-9
    return f"Bvin vin 0 V = (time >= {begin:.9e} && time < {end:.9e}) ? {level:g} : v(vcm)"


def case_run(case, vdd=1.5):
    """(periods, source line, reset, first counted period) of a case of the table."""
    if case == "operating_point":
        return LATCH_PERIODS, "Bvin vin 0 V = v(vcm)", None, 0
    levels = {"vin_high": vdd, "vin_low": 0.0}
    if case not in levels:
        raise SimulationError(f"unknown start-up case {case!r}")
    return (STEP_LEAD + STEP_PERIODS + STEP_AFTER, step_source(levels[case]), sweep.RESET_NS,
            STEP_LEAD + STEP_PERIODS)


def case_figures(outputs, first):
    """Whether the run ends steady near vcm, and the periods from first until
    V1 and V2 stay within the band of its own last periods."""
    last = {probe: float(spice.finite_sequence(outputs[probe], probe)[-1]) for probe in TABLE_PROBES}
    try:
        levels = {probe: baseline(outputs[probe], probe)[0] for probe in PROBES}
    except SimulationError:
        return dict(settled="no", periods=None, **last)
    count = max(settle_count(outputs[probe][first:], levels[probe], probe) for probe in PROBES)
    return dict(settled="yes", periods=count, **last)


def table_row(corner, case, netlist, workdir, vdd=1.5):
    folder = Path(workdir) / corner / case
    header = opamp_ac.corner_header(corner, folder, vdd)
    started = time.perf_counter()
    ports = sweep.checked_ports(header, netlist)
    count, source, reset_ns, first = case_run(case, vdd)
    text = deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, count, source, ramp_ns=None,
                reset_ns=reset_ns, probes=TABLE_PROBES, o_probes=("sum",))
    opamp_ac.kit_init(folder)
    outputs = read_outputs(spice.run(text, folder, case), count, TABLE_PROBES + ("sum_o",))
    found = case_figures(outputs, first)
    row = {"corner": corner, "case": case, "settled": found["settled"],
           "periods": "" if found["periods"] is None else str(found["periods"]),
           "seconds": f"{time.perf_counter() - started:.1f}"}
    row.update({f"{probe}_v": f"{found[probe]:.4f}" for probe in TABLE_PROBES})
    row["sum_o_v"] = f"{outputs['sum_o'][-1]:.4f}"
    return row, outputs


def start_table(netlist, workdir, jobs=1):
    from concurrent.futures import ProcessPoolExecutor

    runs = [(corner, case) for corner in TABLE_CORNERS for case in CASES]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(table_row, [corner for corner, _ in runs], [case for _, case in runs],
                              [netlist] * len(runs), [workdir] * len(runs)))
    return found


def read_table(path):
    """{(corner, case): row} of the start-up table, which must hold every case
    at every corner."""
    found = {}
    for row in table.rows(path, TABLE_COLUMNS, "start-up table"):
        key = (row["corner"], row["case"])
        if key[0] not in TABLE_CORNERS or key[1] not in CASES or key in found:
            raise SimulationError(f"{path}: row {key[0]} {key[1]} is unknown or there twice")
        if row["settled"] not in ("yes", "no") or (row["settled"] == "yes") != bool(row["periods"]):
            raise SimulationError(f"{path}: garbled row {row}")
        try:
            for column in ("vout_v", "v1_v", "sum_v", "sum_o_v"):
                float(row[column])
            if row["periods"]:
                int(row["periods"])
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
        found[key] = row
    absent = [f"{corner} {case}" for corner in TABLE_CORNERS for case in CASES if (corner, case) not in found]
    if absent:
        raise SimulationError(f"{path}: no row for {', '.join(absent)}")
    return found


def write_record(path, outputs, corner, command):
    """Samples of a run for tests/cases."""
    rows = [{"period": index, "vout": f"{outputs['vout'][index]:.6f}", "v1": f"{outputs['v1'][index]:.6f}"}
            for index in range(len(outputs["vout"]))]
    table.write(path, f"Generated by levsab/analysis/startup.py ({command}); Vout and V1 at the end of e of the"
                f" operating_point run at {corner}", ("period", "vout", "v1"), rows)


def table_main(argv):
    parser = opamp_ac.table_arguments("startup", "start-up table", "build/startup_table")
    parser.add_argument("--latched", help="write the samples of the first operating_point run that does not settle")
    args = parser.parse_args(argv)
    command = f"python3 -m levsab.analysis.startup --table {args.table} --netlist {args.netlist}" + (
        f" --latched {args.latched}" if args.latched else "")
    try:
        netlist = reduction.bench_netlist(args.netlist, biquad.CELL, Path(args.workdir), True)
        found = start_table(netlist, args.workdir, args.jobs)
        table.write(args.table, f"Generated by levsab/analysis/startup.py ({command}); the reduced extracted biquad"
                    f" from the operating point with both phases low ({LATCH_PERIODS} periods), and after the reset"
                    f" with vin at a rail for {STEP_PERIODS} periods ({STEP_AFTER} after); V2, V1 and sum at the end"
                    " of e and sum at the end of o of the last period; seconds of one worker",
                    TABLE_COLUMNS, [row for row, _ in found])
        read_table(args.table)
        latched = [(row, outputs) for row, outputs in found
                   if row["case"] == "operating_point" and row["settled"] == "no"]
        if args.latched and latched:
            write_record(args.latched, latched[0][1], latched[0][0]["corner"], command)
    except (SimulationError, OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(Path(args.table).read_text(), end="")
    return 0


# COMMAND

def main(argv=None):
    return opamp_ac.bench_or_table("startup", measure, "build/startup", argv, table_main)


if __name__ == "__main__":
    sys.exit(main())
