import math
import numbers
import os
import sys
import time
from pathlib import Path

import numpy as np

from levsab.analysis import clocks, opamp_ac, reduction, spice, sweep, table
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

RIPPLE_V = 0.01
RIPPLE_TONE = 200                       # periods a cycle, 10 kHz
SETTLE_PERIODS = 120                    # the reset leaves up to 0.25 V, down to nV by then
RECORD_CYCLES = 2
LEAST_OVER_FLOOR_DB = 10.0              # the ripple's bin against the rest of the record
# With the clocks on the ripple each edge's charge moves by about 0.7%, which reltol 1e-3 and 1e-4 read 60% and 7%
# high at tt against 1e-5. The plain run agrees within 2% at all three.
OPTIONS = ".options method=gear reltol=1e-5"


# SPECTRUM

def ripple_spectrum(record, cycles=RECORD_CYCLES, tone=RIPPLE_TONE):
    """Amplitude of the ripple's bin in a record of whole cycles, and the rms
    of every bin that is neither DC nor a harmonic of the ripple, both in V."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise SimulationError(f"the record needs two or more whole ripple cycles, got {cycles!r}")
    record = spice.finite_sequence(record, "the record")
    if len(record) != cycles * tone:
        raise SimulationError(f"the record holds {len(record)} samples, not {cycles} cycles of {tone}")
    amplitude = 2 * np.abs(np.fft.rfft(record - record.mean())) / len(record)
    if len(record) % 2 == 0:
        amplitude[-1] /= 2
    others = [index for index in range(1, len(amplitude)) if index % cycles]
    return float(amplitude[cycles]), float(np.sqrt(np.sum(amplitude[others] ** 2)))


def over_floor(ripple, floor):
    return ripple > 0 and 20 * math.log10(ripple / max(floor, 1e-300)) >= LEAST_OVER_FLOOR_DB


def ripple_amplitude(record, cycles=RECORD_CYCLES, tone=RIPPLE_TONE):
    """The ripple and the floor of ripple_spectrum. A record whose ripple is
    not LEAST_OVER_FLOOR_DB over the floor is undecided, and fails."""
    ripple, floor = ripple_spectrum(record, cycles, tone)
    if not over_floor(ripple, floor):
        raise SimulationError(f"the ripple reads {ripple * 1e6:.3g} uV over a floor of {floor * 1e6:.3g} uV,"
                              f" less than {LEAST_OVER_FLOOR_DB:g} dB apart")
    return ripple, floor


def rejection_db(gain, ripple_v, out_v):
    """Supply ripple referred to the input: the input that T would turn into
    out_v, against the ripple."""
    if not all(isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value) and value > 0
               for value in (gain, ripple_v, out_v)):
        raise SimulationError(f"the gain, ripple and output must be positive numbers, got {gain!r}, {ripple_v!r},"
                              f" {out_v!r}")
    return 20 * math.log10(gain * ripple_v / out_v)


# DECK

def period_count(settle=SETTLE_PERIODS, tone=RIPPLE_TONE, cycles=RECORD_CYCLES):
    return settle + tone * cycles + 1


def clock_lines(vdd, follow):
    """The benches' clocks with their reset, or, with follow, the same at unit
    height scaled by v(vdd), so that their high level rides on the ripple."""
    if not follow:
        return clocks.clock_sources(vdd, start_ns=sweep.START_NS, reset_ns=sweep.RESET_NS)
    ideal = {f"{net}_unit": net for net in clocks.SIGNALS}
    lines = clocks.clock_sources(1.0, nets=ideal, start_ns=sweep.START_NS, reset_ns=sweep.RESET_NS)
    return lines + [f"Bclk_{net} {net} 0 V = v(vdd) * v({net}_unit)" for net in clocks.SIGNALS]


def deck(header, netlist, ports, vdd, count, follow=False, ripple=RIPPLE_V, tone=RIPPLE_TONE, nets=None, extra=(),
         bias=f"{sweep.IBIAS_A:g}"):
    """The ripple rides on the net vdd. nets reconnects ports of the block,
    extra adds sources for them, and bias is the value of the ibias source."""
    nets = dict({port: port for port in ports}, **(nets or {}))
    times = sweep.output_times_ns(count)
    lines = [f"* {biquad.CELL} supply ripple, {count} clock periods", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 SIN({vdd:g} {ripple:g} {sweep.FS / tone:g})", "Vss vss 0 0", f"Vcm vcm 0 {sweep.VCM}",
             f"Ibias vdd ibias {bias}", f"Vvin vin 0 {sweep.VCM}", *extra,
             spice.instance(sweep.INSTANCE, biquad.CELL, ports, nets)]
    lines += clock_lines(vdd, follow)
    lines += [OPTIONS, ".control", "set num_threads=1",
              f"tran 0.2n {times[-1] + 10:g}n 0 {sweep.MAX_STEP_NS:g}n"]
    lines += [f"meas tran y_{index} find v(vout) at={time * 1e-9:.9e}" for index, time in enumerate(times)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def record(printed, count, settle=SETTLE_PERIODS):
    """Vout at the end of e over the whole cycles after settle periods."""
    try:
        return np.array([printed[f"y_{index}"] for index in range(settle, count - 1)])
    except KeyError as error:
        raise SimulationError(f"the transient printed no {error.args[0]}") from None


def ripple_run(header, netlist, workdir, ports, vdd, follow, name, nets=None, extra=(), bias=f"{sweep.IBIAS_A:g}",
               decide=True):
    """The ripple and floor of one run, which with decide must clear the floor."""
    count = period_count()
    text = deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, count, follow, nets=nets, extra=extra,
                bias=bias)
    opamp_ac.kit_init(workdir)
    printed = spice.run(text, workdir, name)
    return (ripple_amplitude if decide else ripple_spectrum)(record(printed, count))


# MEASUREMENT

def tone_gain(netlist_text, corner):
    """|T| of (7a) at the ripple's frequency from the netlist's capacitors at the corner's MiM value."""
    return sweep.band_gain(netlist_text, corner, sweep.FS / RIPPLE_TONE)


def measure(header, netlist, workdir, vdd=1.5, corner=None, reduce=True):
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("no corner named (SIGNOFF_CORNER or --corner)")
    netlist = reduction.bench_netlist(netlist, biquad.CELL, workdir, reduce)
    ports = sweep.checked_ports(header, netlist)
    gain = tone_gain(Path(netlist).read_text(), corner)
    figures = {"gain_10k": gain}
    for follow, suffix in ((False, ""), (True, "_follow")):
        out, floor = ripple_run(header, netlist, Path(workdir) / f"ripple{suffix}", ports, vdd, follow,
                                f"ripple{suffix}")
        figures[f"psrr{suffix}_db"] = rejection_db(gain, RIPPLE_V, out)
        figures[f"attenuation{suffix}_db"] = 20 * math.log10(RIPPLE_V / out)
        figures[f"out{suffix}_uv"] = out * 1e6
        figures[f"floor{suffix}_uv"] = floor * 1e6
    return figures


# PATHS, OUTSIDE CI
# The schematic, with the op-amp's supply and non-inverting input brought out
# as ports of their own, so that the ripple can reach one part at a time.

PATH_CORNERS = ("tt", "ss_cold", "ff_hot")
OPAMP_LINE = "Xopamp vcm sum vout ibias vdd vss opamp"
OPAMP_SPLIT = "Xopamp vcm_amp sum vout ibias vdd_amp vss opamp"
INPUT_V = 1e-3                          # 10 kHz at the op-amp's non-inverting input
BIAS_RIPPLE = 0.01                      # of the 5 uA reference, at 10 kHz
CLEAN = "Vdd_clean vdd_clean 0 {vdd:g}"
# path: (the block's vdd, the op-amp's vdd, clocks following vdd, what else carries the 10 kHz)
PATHS = {
    "whole": ("vdd", "vdd", False, None),
    "opamp_supply": ("vdd_clean", "vdd", False, None),
    "switch_supply": ("vdd", "vdd_clean", False, None),
    "clock_level": ("vdd_clean", "vdd_clean", True, None),
    "opamp_input": ("vdd_clean", "vdd_clean", False, "input"),
    "bias_current": ("vdd_clean", "vdd_clean", False, "bias"),
}
PATH_COLUMNS = ("corner", "path", "out_uv", "floor_uv", "over_floor", "psrr_db", "seconds")


def split_supplies(text, cell=biquad.CELL):
    """The netlist with vdd_amp and vcm_amp added to the cell's ports and
    given to the op-amp in place of vdd and vcm."""
    lines = text.splitlines()
    start, end = spice.subckt_span(lines, cell)
    heads = [index for index in range(start, end) if lines[index].lower().startswith(".subckt")]
    found = [index for index in range(start, end) if lines[index].strip() == OPAMP_LINE]
    if len(heads) != 1 or len(found) != 1:
        raise SimulationError(f"{cell}: no single .subckt line and op-amp instance '{OPAMP_LINE}' to split")
    lines[heads[0]] += " vdd_amp vcm_amp"
    lines[found[0]] = OPAMP_SPLIT
    return "\n".join(lines) + "\n"


def opamp_psr_deck(header, netlist, vdd):
    """The op-amp open loop at 10 kHz, its loop closed at DC as in opamp_ac: once
    driven at inp and once on its supply, each copy on its own sources."""
    lines = [f"* {opamp_ac.CELL} supply and input gain at 10 kHz", f".include {header}", f".include {netlist}",
             "Vss vss 0 0", f"Vcm vcm 0 {opamp_ac.VCM}"]
    for name, (vdd_ac, inp_ac) in {"input": ("", " AC 1"), "supply": (" AC 1", "")}.items():
        nets = {"inp": f"inp_{name}", "inn": f"inn_{name}", "out": f"out_{name}", "ibias": f"ibias_{name}",
                "vdd": f"vdd_{name}", "vss": "vss"}
        lines += [f"Vdd_{name} vdd_{name} 0 DC {vdd:g}{vdd_ac}",
                  f"Ibias_{name} vdd_{name} ibias_{name} {opamp_ac.IBIAS_A:g}",
                  f"Vinp_{name} inp_{name} vcm DC 0{inp_ac}",
                  f"Lfeedback_{name} out_{name} inn_{name} {opamp_ac.FEEDBACK_H:g}",
                  f"Creturn_{name} inn_{name} 0 {opamp_ac.RETURN_F:g}",
                  f"Cload_{name} out_{name} 0 {opamp_ac.LOAD_F:g}",
                  f"X{name} inp_{name} inn_{name} out_{name} ibias_{name} vdd_{name} vss {opamp_ac.CELL}"]
    frequency = sweep.FS / RIPPLE_TONE
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
              "let input_gain = mag(v(out_input))", "let supply_gain = mag(v(out_supply))",
              "print input_gain supply_gain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_row(corner, path, netlist, workdir, vdd=1.5):
    if path not in PATHS and path != "opamp_psr":
        raise SimulationError(f"unknown path {path!r}")
    folder = Path(workdir) / corner / path
    header = opamp_ac.corner_header(corner, folder, vdd)
    started = time.perf_counter()
    ports = spice.subckt_ports(Path(netlist).read_text(), biquad.CELL)
    if path == "opamp_psr":
        opamp_ac.kit_init(folder)
        printed = spice.run(opamp_psr_deck(Path(header).resolve(), Path(netlist).resolve(), vdd), folder, path)
        if not all(printed.get(name, 0) > 0 for name in ("input_gain", "supply_gain")):
            raise SimulationError(f"{folder}: the op-amp's AC run printed no gain")
        out = printed["supply_gain"] / printed["input_gain"]
        row = {"out_uv": f"{out * 1e6:.4g}", "floor_uv": "", "over_floor": "",
               "psrr_db": f"{-20 * math.log10(out):.2f}"}
    else:
        block, amplifier, follow, other = PATHS[path]
        nets = {"vdd": block, "vdd_amp": amplifier, "vcm_amp": "vcm_amp" if other == "input" else "vcm"}
        extra = [CLEAN.format(vdd=vdd)]
        frequency = sweep.FS / RIPPLE_TONE
        omega = 2 * math.pi * frequency
        if other == "input":
            extra.append(f"Bvcm_amp vcm_amp 0 V = {sweep.VCM} + {INPUT_V:g} * sin({omega:.9e} * time)")
        bias = (f"SIN({sweep.IBIAS_A:g} {BIAS_RIPPLE * sweep.IBIAS_A:g} {frequency:g})" if other == "bias"
                else f"{sweep.IBIAS_A:g}")
        out, floor = ripple_run(header, netlist, folder, ports, vdd, follow, path, nets=nets, extra=extra, bias=bias,
                                decide=False)
        gain = tone_gain(Path(netlist).read_text(), corner)
        row = {"out_uv": f"{out * 1e6:.4g}", "floor_uv": f"{floor * 1e6:.4g}",
               "over_floor": "yes" if over_floor(out, floor) else "no",
               "psrr_db": "" if other else f"{rejection_db(gain, RIPPLE_V, out):.2f}"}
    return dict(corner=corner, path=path, seconds=f"{time.perf_counter() - started:.1f}", **row)


def path_table(netlist, workdir, jobs=1):
    from concurrent.futures import ProcessPoolExecutor

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    split = workdir / "biquad_split.spice"
    split.write_text(split_supplies(Path(netlist).read_text()))
    runs = [(corner, path) for corner in PATH_CORNERS for path in (*PATHS, "opamp_psr")]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(path_row, [corner for corner, _ in runs], [path for _, path in runs],
                             [str(split)] * len(runs), [str(workdir)] * len(runs)))


def read_paths(path):
    """{(corner, path): {"out_uv": uV, "psrr_db": dB or None}} of the table,
    which must hold every path at every one of PATH_CORNERS."""
    found = {}
    for row in table.rows(path, PATH_COLUMNS, "table of the ripple's paths"):
        key = (row["corner"], row["path"])
        if key[0] not in PATH_CORNERS or key[1] not in (*PATHS, "opamp_psr") or key in found:
            raise SimulationError(f"{path}: row {key[0]} {key[1]} is unknown or there twice")
        transient = key[1] in PATHS
        try:
            out = float(row["out_uv"])
            rejection = float(row["psrr_db"]) if row["psrr_db"] else None
            floor = float(row["floor_uv"]) if transient else None
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
        driven = transient and PATHS[key[1]][3] is not None
        decided = {"yes": True, "no": False}.get(row["over_floor"]) if transient else None
        if (not math.isfinite(out) or out <= 0 or (rejection is None) != driven
                or (transient and (decided is None or not floor >= 0 or decided != over_floor(out, floor)))
                or (not transient and (row["floor_uv"] or row["over_floor"]))):
            raise SimulationError(f"{path}: garbled row {row}")
        found[key] = {"out_uv": out, "floor_uv": floor, "over_floor": decided, "psrr_db": rejection}
    absent = [f"{corner} {name}" for corner in PATH_CORNERS for name in (*PATHS, "opamp_psr")
              if (corner, name) not in found]
    if absent:
        raise SimulationError(f"{path}: no row for {', '.join(absent)}")
    return found


def table_main(argv):
    args = opamp_ac.table_arguments("psrr", "table of the ripple's paths", "build/psrr_paths").parse_args(argv)
    command = f"python3 -m levsab.analysis.psrr --table {args.table} --netlist {args.netlist}"
    try:
        rows = path_table(args.netlist, args.workdir, args.jobs)
        table.write(args.table, f"Generated by levsab/analysis/psrr.py ({command}); the ripple's output at 10 kHz with"
                    f" {RIPPLE_V * 1e3:g} mV on the whole block, on the op-amp's supply alone, on every other device's"
                    " supply alone and on the clocks' high level alone, the output for"
                    f" {INPUT_V * 1e3:g} mV at the op-amp's non-inverting input (opamp_input) and for"
                    f" {BIAS_RIPPLE:.0%} of the bias current (bias_current), and the op-amp's supply gain over its"
                    " input gain from an AC run open loop (opamp_psr, out_uv in uV per V); over_floor no marks a"
                    f" ripple less than {LEAST_OVER_FLOOR_DB:g} dB over the record's floor; seconds of one worker",
                    PATH_COLUMNS, rows)
        read_paths(args.table)
    except (SimulationError, OSError, ValueError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    print(Path(args.table).read_text(), end="")
    return 0


def main(argv=None):
    return opamp_ac.bench_or_table("psrr", measure, "build/psrr", argv, table_main, needs_corner=True)


if __name__ == "__main__":
    sys.exit(main())
