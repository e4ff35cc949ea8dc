import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from levsab import synthesis
from levsab.analysis import model_7a, opamp_ac, reduction, spice, sweep, table
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

TONE_PERIODS = 25                       # 80 kHz at the 2 MHz clock (design review R15)
SETTLE_CYCLES = 3                       # the pole pair's transient, 5.6 periods a time constant, is 116 dB down
RECORD_CYCLES = 4
HARMONICS = tuple(range(2, 8))
ROW_VPP = 0.4
LIMIT_DB = -60.0
RESIDUAL_DB = -70.0                     # power off the tone's harmonics against the fundamental
LEVEL_TOLERANCE = 0.02                  # output amplitude against the level asked, before one rescaled run


# SPECTRUM

def tone_spectrum(record, cycles):
    """Amplitude of the fundamental of a tone of cycles whole cycles in the
    record, of each of HARMONICS and of the rest of the spectrum (every bin
    that is not DC or a harmonic), all in V."""
    record = spice.finite_sequence(record, "the record")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise SimulationError(f"the tone needs a whole number of cycles, got {cycles!r}")
    count = len(record)
    if max(HARMONICS) * cycles >= count / 2:
        raise SimulationError(f"harmonic {max(HARMONICS)} of {cycles} cycles in {count} samples is past half the rate")
    amplitude = 2 * np.abs(np.fft.rfft(record)) / count
    if count % 2 == 0:
        amplitude[-1] /= 2
    fundamental = float(amplitude[cycles])
    if fundamental <= 0:
        raise SimulationError("the record holds no tone")
    harmonics = {order: float(amplitude[order * cycles]) for order in HARMONICS}
    others = [index for index in range(1, len(amplitude)) if index % cycles]
    residual = float(np.sqrt(np.sum(amplitude[others] ** 2)))
    return fundamental, harmonics, residual


def thd_figures(record, cycles):
    """THD in dB over HARMONICS, with the output's peak-to-peak level and each
    harmonic in dBc. A record whose power off the harmonics is over
    RESIDUAL_DB is not a settled tone coherent with the record, and fails."""
    fundamental, harmonics, residual = tone_spectrum(record, cycles)
    residual_db = 20 * math.log10(max(residual, 1e-300) / fundamental)
    if residual_db > RESIDUAL_DB:
        raise SimulationError(f"the record holds {residual_db:.1f} dBc off the tone's harmonics, over {RESIDUAL_DB:g};"
                              " the tone is not settled or not coherent with the record")
    power = sum(value ** 2 for value in harmonics.values())
    figures = {"thd_db": 10 * math.log10(max(power, 1e-300) / fundamental ** 2), "out_vpp": 2 * fundamental,
               "residual_db": residual_db}
    figures.update({f"h{order}_db": 20 * math.log10(max(value, 1e-300) / fundamental)
                    for order, value in harmonics.items()})
    return figures


# DECK

def tone_gain(netlist_text, corner):
    """|T| of (7a) at the tone from the netlist's capacitors at the corner's MiM value."""
    return sweep.band_gain(netlist_text, corner, sweep.FS / TONE_PERIODS)


def record_window(count, cycles):
    """Indices into sweep.samples' outputs of the tone's last RECORD_CYCLES
    cycles. outputs[n - 1] is Vout at the end of e in period n."""
    first, _, length = sweep.tones((TONE_PERIODS,), cycles)[0]
    end = first + length
    start = end - RECORD_CYCLES * TONE_PERIODS
    if first + SETTLE_CYCLES * TONE_PERIODS > start or end > count:
        raise SimulationError(f"the record of periods {start} to {end - 1} is not inside the settled tone")
    return start - 1, end - 1


def tone_record(header, netlist, workdir, ports, vdd, amplitude, name, drive="ideal", load=None,
                max_step_ns=sweep.MAX_STEP_NS, timeout_s=spice.TIMEOUT_S, lean=False):
    """Vout against vcm at the end of e over the record, for a tone of amplitude V at vin, with the clock
    drive of clocks.drive_sources and the sweep.Load around the block."""
    cycles = SETTLE_CYCLES + RECORD_CYCLES
    count = sweep.period_count((TONE_PERIODS,), cycles)
    source = sweep.input_source((TONE_PERIODS,), cycles, amplitude, net=load.source_net if load else "vin")
    text = sweep.deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, count, source, drive=drive,
                      load=load, max_step_ns=max_step_ns, lean=lean)
    opamp_ac.kit_init(workdir)
    printed = spice.run(text, workdir, name, timeout=timeout_s)
    _, outputs = sweep.samples(printed, count)
    start, end = record_window(count, cycles)
    return outputs[start:end]


def level_held(out_vpp, vpp):
    return abs(out_vpp / vpp - 1) <= LEVEL_TOLERANCE


def level_figures(header, netlist, workdir, ports, vdd, gain, vpp, name, strict=True, drive="ideal", load=None,
                  max_step_ns=sweep.MAX_STEP_NS, timeout_s=spice.TIMEOUT_S, lean=False):
    """THD at vpp out. A first run whose output misses vpp by more than
    LEVEL_TOLERANCE is run once more with the input scaled by the miss. A
    second miss fails, or with strict false is returned as it read."""
    amplitude = vpp / 2 / gain
    for attempt in range(2):
        figures = thd_figures(tone_record(header, netlist, Path(workdir) / f"{name}_{attempt + 1}", ports, vdd,
                                          amplitude, name, drive, load, max_step_ns, timeout_s, lean),
                             RECORD_CYCLES)
        figures["runs"] = attempt + 1
        if level_held(figures["out_vpp"], vpp):
            return figures
        amplitude *= vpp / figures["out_vpp"]
    if strict:
        raise SimulationError(f"the output reads {figures['out_vpp']:.4f} Vpp after a rescaled run, not {vpp:g} Vpp")
    return figures


# MEASUREMENT

def measure(header, netlist, workdir, vdd=1.5, corner=None, full_scale=None, reduce=True):
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("no corner named (SIGNOFF_CORNER or --corner)")
    netlist = reduction.bench_netlist(netlist, biquad.CELL, workdir, reduce)
    full_scale = synthesis.FULL_SCALE_VPP if full_scale is None else full_scale
    ports = sweep.checked_ports(header, netlist)
    gain = tone_gain(Path(netlist).read_text(), corner)
    row = level_figures(header, netlist, workdir, ports, vdd, gain, ROW_VPP, "thd_row")
    top = level_figures(header, netlist, workdir, ports, vdd, gain, full_scale, "thd_full_scale")
    figures = {"thd_db": row["thd_db"], "out_vpp": row["out_vpp"], "h2_db": row["h2_db"], "h3_db": row["h3_db"],
               "residual_db": row["residual_db"], "thd_full_scale_db": top["thd_db"],
               "out_full_scale_vpp": top["out_vpp"], "full_scale_vpp": full_scale, "tone_gain": gain,
               "runs": row["runs"] + top["runs"]}
    return figures


# FULL-SCALE TABLE

TABLE_CORNERS = ("tt", "ss_cold", "ff_hot")
STEP_VPP = 0.1
LARGEST_VPP = 1.0
ROOT = Path(__file__).resolve().parent.parent.parent
FULL_SCALE_TABLE = ROOT / "doc" / "thd_full_scale.csv"
TABLE_COLUMNS = ("corner", "vpp", "out_vpp", "thd_db", "h2_db", "h3_db", "residual_db", "runs", "seconds")


def steps(first=ROW_VPP, step=STEP_VPP, largest=LARGEST_VPP):
    """Levels of the table. They start at the THD row's level, under which a
    full scale would fail the row, and where at 0.1 Vpp the solver's own error
    of about 15 uV already reads -70 dBc."""
    count = int(round((largest - first) / step))
    return [round(first + step * index, 6) for index in range(count + 1)]


def table_row(corner, vpp, netlist, workdir, vdd=1.5):
    folder = Path(workdir) / corner / f"{vpp:.1f}vpp"
    header = opamp_ac.corner_header(corner, folder, vdd)
    started = time.perf_counter()
    ports = sweep.checked_ports(header, netlist)
    figures = level_figures(header, netlist, folder, ports, vdd, tone_gain(Path(netlist).read_text(), corner), vpp,
                            "thd", strict=False)
    row = {"corner": corner, "vpp": f"{vpp:.1f}", "seconds": f"{time.perf_counter() - started:.1f}"}
    row.update({column: f"{figures[column]:.4g}" for column in TABLE_COLUMNS[2:-1]})
    return row


def full_scale_table(netlist, workdir, jobs=1):
    from concurrent.futures import ProcessPoolExecutor

    runs = [(corner, vpp) for vpp in reversed(steps()) for corner in TABLE_CORNERS]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(table_row, [corner for corner, _ in runs], [vpp for _, vpp in runs],
                              [netlist] * len(runs), [workdir] * len(runs)))
    return sorted(found, key=lambda row: (TABLE_CORNERS.index(row["corner"]), float(row["vpp"])))


def read_table(path=FULL_SCALE_TABLE):
    """{corner: {vpp: {"thd_db": dB, "out_vpp": V}}} of the full-scale table,
    which must hold every step at every one of TABLE_CORNERS."""
    return parse_rows(table.rows(path, TABLE_COLUMNS, "full-scale table"), path)


def parse_rows(rows, path, levels=None):
    """{corner: {vpp: {"thd_db": dB, "out_vpp": V}}} of rows of a full-scale
    table, which must hold every step of levels (steps() by default) at every
    one of TABLE_CORNERS."""
    levels = steps() if levels is None else levels
    found = {corner: {} for corner in TABLE_CORNERS}
    for row in rows:
        if row["corner"] not in found:
            raise SimulationError(f"{path}: row of corner {row['corner']}, not one of {', '.join(TABLE_CORNERS)}")
        try:
            vpp = round(float(row["vpp"]), 6)
            values = {"thd_db": float(row["thd_db"]), "out_vpp": float(row["out_vpp"])}
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
        if not all(math.isfinite(value) for value in values.values()) or vpp in found[row["corner"]]:
            raise SimulationError(f"{path}: row {row['corner']} {row['vpp']} Vpp is not a number or is there twice")
        found[row["corner"]][vpp] = values
    for corner, entries in found.items():
        absent = [vpp for vpp in levels if vpp not in entries]
        if absent:
            raise SimulationError(f"{path}: no row for {corner} at {', '.join(f'{vpp:g}' for vpp in absent)} Vpp")
    return found


def holds(entry, vpp, limit=LIMIT_DB):
    """A step holds when its THD is within limit at an output that reached the level."""
    return entry["thd_db"] <= limit and level_held(entry["out_vpp"], vpp)


def full_scale(found, limit=LIMIT_DB, levels=None):
    """The largest step of levels (steps() by default) whose THD, and that of
    every step under it, holds limit at every corner."""
    largest = None
    for vpp in steps() if levels is None else levels:
        if not all(holds(found[corner][vpp], vpp, limit) for corner in found):
            break
        largest = vpp
    if largest is None:
        raise SimulationError(f"no step holds {limit:g} dB at every corner")
    return largest


def record_lines(path=FULL_SCALE_TABLE, declared=None):
    declared = synthesis.FULL_SCALE_VPP if declared is None else declared
    found = read_table(path)
    largest = full_scale(found)
    if abs(largest - declared) > 1e-9:
        raise SimulationError(f"{path} gives a full scale of {largest:g} Vpp, but the design declares {declared:g}")
    columns = steps()
    lines = [
        "## Full scale",
        "",
        f"The thd bench on the extracted biquad with one 80 kHz tone, {RECORD_CYCLES} cycles of e-phase output after"
        f" {SETTLE_CYCLES} cycles of settling, harmonics {HARMONICS[0]} to {HARMONICS[-1]}, in {STEP_VPP:g} Vpp steps"
        f" from the THD row's {ROW_VPP:g} Vpp at {', '.join(TABLE_CORNERS[:-1])} and {TABLE_CORNERS[-1]}"
        " (doc/thd_full_scale.csv, `make fullscale`). THD in dB, with the output's level where it missed the step"
        f" by more than {LEVEL_TOLERANCE:.0%}:",
        "",
        "| corner | " + " | ".join(f"{vpp:.1f} Vpp" for vpp in columns) + " |",
        "|---|" + "---|" * len(columns),
    ]
    lines += [f"| {corner} | " + " | ".join(cell(found[corner][vpp], vpp) for vpp in columns) + " |"
              for corner in found]
    first_over = next((vpp for vpp in columns if vpp > largest), None)
    over = (f" At {first_over:.1f} Vpp it does not hold at "
            + ", ".join(corner for corner in found if not holds(found[corner][first_over], first_over)) + "."
            if first_over is not None else f" Every step up to {columns[-1]:.1f} Vpp holds.")
    worst = max(found, key=lambda corner: found[corner][largest]["thd_db"])
    lines += [
        "",
        f"The full scale is {declared:.1f} Vpp, the largest step that holds {LIMIT_DB:g} dB at the three corners with"
        f" every step under it, the worst {found[worst][largest]['thd_db']:.1f} dB at {worst}." + over + " The noise bench's"
        " dynamic range and the thd bench's full-scale figure take this level, and a goal holds the thd bench"
        " at it.",
        "",
    ]
    return lines


def cell(entry, vpp):
    text = f"{entry['thd_db']:.1f}"
    return text if level_held(entry["out_vpp"], vpp) else f"{text} at {entry['out_vpp']:.3f} Vpp"


# COMMAND

def main(argv=None):
    return opamp_ac.bench_or_table("thd", measure, "build/thd", argv, table_main, needs_corner=True)


def table_main(argv):
    args = opamp_ac.table_arguments("thd", "full-scale table", "build/thd_full_scale").parse_args(argv)
    command = f"python3 -m levsab.analysis.thd --table {args.table} --netlist {args.netlist}"
    try:
        rows = full_scale_table(args.netlist, args.workdir, args.jobs)
        table.write(args.table, f"Generated by levsab/analysis/thd.py ({command}); the thd bench on {args.netlist}"
                    f" in {STEP_VPP:g} Vpp steps of the output, seconds of one worker", TABLE_COLUMNS, rows)
        largest = full_scale(read_table(args.table))
    except (SimulationError, model_7a.ModelError, OSError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(Path(args.table).read_text(), end="")
    print(f"full scale: {largest:.1f} Vpp, the largest step that holds {LIMIT_DB:g} dB at "
          + ", ".join(TABLE_CORNERS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
