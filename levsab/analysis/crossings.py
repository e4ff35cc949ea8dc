import argparse
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from levsab.analysis import mismatch, opamp_ac, pct_cancel, table
from levsab.analysis.configuration import CONFIG, spec_rows
from levsab.analysis.spice import Corner, SimulationError

VDD = 1.5       # the specification gives no supply range

Crossing = Corner


# Transistors against passives, and the two skewed processes at both ends
CROSSINGS = (
    Crossing("ss_cold_passives_low", "ss", -40, "low"),
    Crossing("ff_hot_passives_high", "ff", 85, "high"),
    Crossing("sf_cold", "sf", -40, "typical"),
    Crossing("sf_hot", "sf", 85, "typical"),
    Crossing("fs_cold", "fs", -40, "typical"),
    Crossing("fs_hot", "fs", 85, "typical"),
)


# BENCHES
# The schematic rows pct_*_schematic hold the same limits as the extracted ones, so both netlists are judged
# by the extracted rows. supply_current names sweep.idd_ua, which the mismatch bench prints too. Crossing.header
# sets MC_MM_SWITCH=0, so the mismatch bench draws no mismatch here.
PCT_ROWS = ("pct_charge", "pct_both_nodes", "pct_node1", "pct_node_match")
OPAMP_ROWS = ("opamp_gain", "opamp_gbw", "opamp_pm", "opamp_current", "opamp_gain_low", "opamp_gain_high",
              "opamp_flicker_corner")
BIQUAD_ROWS = ("f0_mismatch", "q_mismatch", "supply_current")

# label: (bench module, netlist, rows)
BENCHES = {
    "pct_extracted": (pct_cancel, "build/extracted/pct.spice", PCT_ROWS),
    "pct_schematic": (pct_cancel, "build/spice/pct.spice", PCT_ROWS),
    "opamp": (opamp_ac, "build/extracted/opamp.spice", OPAMP_ROWS),
    "biquad": (mismatch, "build/extracted/biquad.spice", BIQUAD_ROWS),
}

# fit and model errors are ValueErrors; spice.run raises TimeoutExpired past its time-out
BENCH_ERRORS = (SimulationError, OSError, ValueError, subprocess.TimeoutExpired)

COLUMNS = ("crossing", "bench", "row", "figure", "value", "min", "max", "met")


# LIMITS

def limit(rows, name):
    """(printed figure, low, high) of a named row, a missing side unbounded."""
    if name not in rows:
        raise SimulationError(f"no row {name} in the configuration")
    row = rows[name]
    bench, dot, figure = str(row.get("figure", "")).partition(".")
    if not bench or not dot or not figure:
        raise SimulationError(f"the row {name} names no bench.figure")
    if "min" not in row and "max" not in row:
        raise SimulationError(f"the row {name} has neither min nor max")
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    for side in (low, high):
        if isinstance(side, bool) or not isinstance(side, (int, float)):
            raise SimulationError(f"the row {name} has a limit that is not a number: {side!r}")
    if low > high:
        raise SimulationError(f"the row {name} has min {low} over max {high}")
    return figure, float(low), float(high)


def bench_limits(config=CONFIG, benches=BENCHES):
    """{label: [(row, figure, low, high)]} of every bench."""
    rows = spec_rows(config)
    return {label: [(name, *limit(rows, name)) for name in names] for label, (_, _, names) in benches.items()}


def met(value, low, high):
    return low <= value <= high


def judged(crossing, label, figures, limits):
    """Rows of the table for the figures of one run."""
    found = []
    for name, figure, low, high in limits:
        if figure not in figures:
            raise SimulationError(f"{label} at {crossing} printed no {figure} for the row {name}")
        value = float(figures[figure])
        if not math.isfinite(value):
            raise SimulationError(f"{label} at {crossing}: {figure} is not a number")
        found.append({"crossing": crossing, "bench": label, "row": name, "figure": figure, "value": value,
                      "min": low, "max": high, "met": met(value, low, high)})
    return found


# RUNS

def plan(workdir, netlists, crossings=CROSSINGS, vdd=VDD):
    """Every run as (crossing, bench, header, netlist, folder, vdd), in the
    order of the table. The header of each crossing is written here, before
    any of its runs."""
    runs = []
    for crossing in crossings:
        folder = Path(workdir) / crossing.name
        folder.mkdir(parents=True, exist_ok=True)
        header_file = folder / "header.spice"
        header_file.write_text(crossing.header(vdd))
        for label in netlists:
            runs.append((crossing.name, label, str(header_file), str(netlists[label]), str(folder / label), vdd))
    return runs


def outcome(run):
    """(figures, None) of one run, or (None, the error that stopped it)."""
    crossing, label, header, netlist, folder, vdd = run
    module = BENCHES[label][0]
    try:
        return module.measure(header, netlist, folder, vdd), None
    except BENCH_ERRORS as error:
        return None, f"{label} at {crossing}: {error}"


def run_crossings(workdir, netlists=None, jobs=1, config=CONFIG, crossings=CROSSINGS):
    """Judged rows of every bench at every crossing, in a fixed order, and
    the errors of the runs that could not be judged. The limits are read
    before anything runs."""
    limits = bench_limits(config)
    unknown = sorted(set(netlists or {}) - set(BENCHES))
    if unknown:
        raise SimulationError(f"no bench {', '.join(unknown)}")
    netlists = {label: netlist for label, (_, netlist, _) in BENCHES.items()} | (netlists or {})
    runs = plan(workdir, netlists, crossings)
    if jobs == 1:
        outcomes = [outcome(run) for run in runs]
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(outcome, runs))

    results, errors = [], []
    for run, (figures, error) in zip(runs, outcomes):
        crossing, label = run[:2]
        if error is not None:
            errors.append(error)
            continue
        try:
            results += judged(crossing, label, figures, limits[label])
        except SimulationError as failure:
            errors.append(str(failure))
    return results, errors


# OUTPUT

def limit_text(low, high):
    if math.isinf(low):
        return f"<= {high:g}"
    if math.isinf(high):
        return f">= {low:g}"
    return f"{low:g} to {high:g}"


def markdown(results):
    lines = ["| crossing | bench | figure | value | limit | met |", "|---|---|---|---|---|---|"]
    for row in results:
        lines.append(f"| {row['crossing']} | {row['bench']} | {row['figure']} | {row['value']:.4g} |"
                     f" {limit_text(row['min'], row['max'])} | {'yes' if row['met'] else 'NO'} |")
    return lines


def csv_rows(results):
    return [{**row, "value": f"{row['value']:.6g}", "min": "" if math.isinf(row["min"]) else f"{row['min']:g}",
             "max": "" if math.isinf(row["max"]) else f"{row['max']:g}", "met": "yes" if row["met"] else "NO"}
            for row in results]


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.crossings")
    parser.add_argument("--extracted", default=BENCHES["pct_extracted"][1], help="extracted PCT")
    parser.add_argument("--schematic", default=BENCHES["pct_schematic"][1], help="schematic PCT")
    parser.add_argument("--opamp", default=BENCHES["opamp"][1], help="extracted op-amp")
    parser.add_argument("--biquad", default=BENCHES["biquad"][1], help="extracted biquad")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--workdir", default="build/crossings")
    parser.add_argument("--table", type=Path, help="also write the rows to this CSV file")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    netlists = {"pct_extracted": args.extracted, "pct_schematic": args.schematic, "opamp": args.opamp,
                "biquad": args.biquad}
    try:
        results, errors = run_crossings(args.workdir, netlists, args.jobs, args.config)
    except (SimulationError, OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print("\n".join(markdown(results)))
    for error in errors:
        print(f"crossings: {error}", file=sys.stderr)

    # A table with runs missing would read as whole, so none is written then.
    if args.table and errors:
        print(f"crossings: {len(errors)} run(s) failed, so {args.table} is not written", file=sys.stderr)
    elif args.table:
        command = " ".join(["python3 -m levsab.analysis.crossings", *argv])
        table.write(args.table, f"Generated by levsab/analysis/crossings.py ({command}); the shortest bench of the"
                    f" PCT, the op-amp and the biquad at {len(CROSSINGS)} crossings of process, temperature and"
                    " passives, judged by the rows of signoff/biquad.toml", COLUMNS, csv_rows(results))
    return 0 if results and not errors and all(row["met"] for row in results) else 1


if __name__ == "__main__":
    sys.exit(main())
