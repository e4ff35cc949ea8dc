import argparse
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from levsab.analysis import fit, model_7a, noise, opamp_ac, reduction, sweep, table
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

ROOT = Path(__file__).resolve().parent.parent.parent
TABLE = ROOT / "doc" / "bench_netlists.csv"
CORNER = "tt"
NETLISTS = ("extracted", "reduced")
SWEEP_RELTOLS = ("1e-3", "1e-5")
NOISE_SAMPLES = noise.SAMPLES
NOISE_RELTOL = "1e-3"                   # the noise bench's own options, those of the sweep deck
OPAMP_RELTOL = "default"

# reduced against extracted, in %
SWEEP_BOUNDS_PCT = {"1e-3": (0.05, 0.1), "1e-5": (0.02, 0.05)}    # (f0, Q)
CURRENT_BOUND_PCT = 0.01
NOISE_BOUND_PCT = 5.0

COLUMNS = ("bench", "netlist", "reltol", "samples", "transistors", "mim_units", "seconds", "f0_khz", "q", "idd_ua",
           "vn_uvrms", "f0_diff_pct", "q_diff_pct", "idd_diff_pct", "vn_diff_pct")
FIGURES = ("f0_khz", "q", "idd_ua", "vn_uvrms")
DIFFERENCES = {"f0_khz": "f0_diff_pct", "q": "q_diff_pct", "idd_ua": "idd_diff_pct", "vn_uvrms": "vn_diff_pct"}
REQUIRED = {("sweep", "1e-3"): ("f0_khz", "q", "idd_ua"), ("sweep", "1e-5"): ("f0_khz", "q", "idd_ua"),
            ("noise", NOISE_RELTOL): ("vn_uvrms",), ("opamp_ac", OPAMP_RELTOL): ("idd_ua",)}


# RUNS

def sweep_options(reltol):
    return sweep.OPTIONS.replace("reltol=1e-3", f"reltol={reltol}")


def run(job):
    """One bench on the extracted or the reduced netlist, in its own folder."""
    bench, netlist_kind, reltol, netlist, opamp, workdir, samples = job
    folder = Path(workdir) / f"{bench}_{netlist_kind}_{reltol}"
    header = opamp_ac.corner_header(CORNER, folder)
    reduce = netlist_kind == "reduced"
    begin = time.perf_counter()
    if bench == "sweep":
        figures = sweep.measure(header, netlist, folder / "run", corner=CORNER, reduce=reduce,
                                options=sweep_options(reltol))
        found = {name: figures[name] for name in ("f0_khz", "q", "idd_ua")}
    elif bench == "noise":
        figures = noise.measure(header, netlist, folder / "run", corner=CORNER, samples=samples,
                                runs=noise.table_runs(CORNER), reduce=reduce)
        found = {"vn_uvrms": figures["vn_uvrms"]}
    elif bench == "opamp_ac":
        found = {"idd_ua": opamp_ac.measure(header, opamp, folder / "run", reduce=reduce)["idd_ua"]}
    else:
        raise SimulationError(f"no bench {bench}")
    cell = opamp_ac.CELL if bench == "opamp_ac" else biquad.CELL
    _, counts = reduction.reduce_cell(Path(opamp if bench == "opamp_ac" else netlist).read_text(), cell)
    sizes = ((counts.transistors, counts.mims) if not reduce else (counts.transistors_reduced, counts.mims_reduced))
    return {"bench": bench, "netlist": netlist_kind, "reltol": reltol,
            "samples": samples if bench == "noise" else "", "transistors": sizes[0], "mim_units": sizes[1],
            "seconds": round(time.perf_counter() - begin, 1), **found}


def jobs(netlist, opamp, workdir, samples=NOISE_SAMPLES):
    """The noise runs first, because they are the longest."""
    found = [("noise", kind, NOISE_RELTOL) for kind in NETLISTS]
    found += [("sweep", kind, reltol) for reltol in SWEEP_RELTOLS for kind in NETLISTS]
    found += [("opamp_ac", kind, OPAMP_RELTOL) for kind in NETLISTS]
    return [(bench, kind, reltol, str(netlist), str(opamp), str(workdir), samples) for bench, kind, reltol in found]


def differences(rows):
    """Each reduced row's figures against the extracted row of the same bench
    and options, in %. An extracted row reads 0."""
    extracted = {}
    for row in rows:
        if row["netlist"] == "extracted":
            key = (row["bench"], row["reltol"])
            if key in extracted:
                raise SimulationError(f"two extracted rows of {row['bench']} at reltol {row['reltol']}")
            extracted[key] = row
    found = []
    for row in rows:
        reference = extracted.get((row["bench"], row["reltol"]))
        if reference is None:
            raise SimulationError(f"no extracted row of {row['bench']} at reltol {row['reltol']}")
        entry = dict(row)
        for figure, column in DIFFERENCES.items():
            if row.get(figure) is None:
                entry[column] = None
                continue
            if not reference.get(figure):
                raise SimulationError(f"the extracted row of {row['bench']} has no {figure} to compare with")
            entry[column] = 100 * (row[figure] / reference[figure] - 1)
        found.append(entry)
    return found


# TABLE

def read(path=TABLE):
    """Rows of the table, figures as numbers and None where a bench has no such figure."""
    rows = []
    for row in table.rows(path, COLUMNS, "bench netlist table"):
        try:
            entry = {"bench": row["bench"], "netlist": row["netlist"], "reltol": row["reltol"],
                     "transistors": int(row["transistors"]), "mim_units": int(row["mim_units"]),
                     "seconds": float(row["seconds"])}
            for column in FIGURES + tuple(DIFFERENCES.values()):
                entry[column] = float(row[column]) if row[column] else None
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
        if entry["netlist"] not in NETLISTS or not all(
                math.isfinite(value) for value in entry.values() if isinstance(value, float)):
            raise SimulationError(f"{path}: garbled row {row}")
        rows.append(entry)
    if not rows:
        raise SimulationError(f"{path}: no rows")
    return rows


def misses(rows):
    """Every bound of the table that a reduced row misses, and every row or
    figure that is absent, as messages. An empty list holds the table."""
    found = []
    for (bench, reltol), figures in REQUIRED.items():
        for kind in NETLISTS:
            matches = [row for row in rows if (row["bench"], row["reltol"], row["netlist"]) == (bench, reltol, kind)]
            if len(matches) != 1:
                found.append(f"{len(matches)} {kind} rows of {bench} at reltol {reltol}, not one")
                continue
            absent = [figure for figure in figures if matches[0][figure] is None
                      or matches[0][DIFFERENCES[figure]] is None]
            if absent:
                found.append(f"the {kind} row of {bench} at reltol {reltol} has no {', '.join(absent)}")
    for row in rows:
        if row["netlist"] != "reduced":
            continue
        bounds = {"idd_diff_pct": CURRENT_BOUND_PCT, "vn_diff_pct": NOISE_BOUND_PCT}
        if row["bench"] == "sweep":
            if row["reltol"] not in SWEEP_BOUNDS_PCT:
                found.append(f"a sweep row at reltol {row['reltol']}, which has no bounds")
                continue
            bounds["f0_diff_pct"], bounds["q_diff_pct"] = SWEEP_BOUNDS_PCT[row["reltol"]]
        for column, bound in bounds.items():
            value = row[column]
            if value is not None and abs(value) > bound:
                found.append(f"{row['bench']} at reltol {row['reltol']}: {column} {value:+.4f}% is past"
                             f" {bound:g}%")
    return found


def row_of(rows, bench, reltol, netlist):
    for row in rows:
        if (row["bench"], row["reltol"], row["netlist"]) == (bench, reltol, netlist):
            return row
    raise SimulationError(f"no {netlist} row of {bench} at reltol {reltol}")


def record_lines(rows):
    """The design record's section on the bench netlists, from the table. A
    table that misses a bound or a row fails."""
    found = misses(rows)
    if found:
        raise SimulationError(f"the bench netlist table does not hold: {found[0]}")
    cells = (("biquad", "sweep", "1e-3"), ("opamp", "opamp_ac", OPAMP_RELTOL))
    lines = [
        "## Bench netlists",
        "",
        "Every bench but the mismatch bench simulates a reduced copy of the extracted netlist"
        " (levsab/analysis/reduction.py). Exactly parallel fingers become one kit instance with m = N and the mean"
        " of their diffusion areas and perimeters, transistors and MiM units whose terminals are all one net are"
        " left out, and the wiring capacitance stays as extracted. The counts and figures below come from"
        " doc/bench_netlists.csv (`make reduction`), at tt on one thread a run.",
        "",
        "| cell | transistors as extracted | reduced | MiM units as extracted | reduced |",
        "|---|---|---|---|---|",
    ]
    for cell, bench, reltol in cells:
        extracted, reduced = (row_of(rows, bench, reltol, kind) for kind in NETLISTS)
        lines.append(f"| {cell} | {extracted['transistors']} | {reduced['transistors']} | {extracted['mim_units']} |"
                     f" {reduced['mim_units']} |")
    lines += ["", "| run | seconds as extracted | reduced | f0 | Q | supply current | noise |",
              "|---|---|---|---|---|---|---|"]
    runs = (("sweep", "1e-3", "sweep deck, reltol 1e-3"), ("sweep", "1e-5", "sweep deck, reltol 1e-5"),
            ("noise", NOISE_RELTOL, "noise bench's tt row"), ("opamp_ac", OPAMP_RELTOL, "opamp_ac"))
    for bench, reltol, name in runs:
        extracted, reduced = (row_of(rows, bench, reltol, kind) for kind in NETLISTS)
        figures = ["" if reduced[column] is None else f"{reduced[column]:+.3f}%"
                   for column in ("f0_diff_pct", "q_diff_pct", "idd_diff_pct", "vn_diff_pct")]
        lines.append(f"| {name} | {extracted['seconds']:.1f} | {reduced['seconds']:.1f} | " + " | ".join(figures)
                     + " |")
    bounds = ", ".join(f"{f0:g}% on f0 and {q:g}% on Q at reltol {reltol}"
                       for reltol, (f0, q) in SWEEP_BOUNDS_PCT.items())
    lines += [
        "",
        f"Each figure is the reduced netlist's against the extracted one's. The table must hold {bounds}, the"
        f" supply current within {CURRENT_BOUND_PCT:g}% and the noise within {NOISE_BOUND_PCT:g}%. The noise"
        " sources draw from ngspice's one random stream after the kit's mismatch call of every transistor"
        " instance, so the two netlists carry other realizations of the same noise, and their difference is the"
        " estimate's own scatter.",
        "",
    ]
    return lines


def write(path, rows, command):
    def text(value, digits):
        return "" if value is None else f"{value:.{digits}g}"

    table.write(path, f"Generated by levsab/analysis/reduction_check.py ({command}); each bench at {CORNER} on"
                " the extracted netlist and on its reduced copy, one thread a run, seconds of one worker", COLUMNS,
                [{**row, "f0_khz": text(row.get("f0_khz"), 8), "q": text(row.get("q"), 7),
                  "idd_ua": text(row.get("idd_ua"), 8), "vn_uvrms": text(row.get("vn_uvrms"), 5),
                  **{column: "" if row[column] is None else f"{row[column]:+.4f}" for column in DIFFERENCES.values()}}
                 for row in rows])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.reduction_check")
    parser.add_argument("--netlist", required=True, help="the extracted biquad")
    parser.add_argument("--opamp", required=True, help="the extracted op-amp")
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--samples", type=int, default=NOISE_SAMPLES)
    parser.add_argument("--workdir", default="build/reduction_check")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    command = (f"python3 -m levsab.analysis.reduction_check --table {args.table} --netlist {args.netlist}"
               f" --opamp {args.opamp} --samples {args.samples}")
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            rows = differences(list(pool.map(run, jobs(args.netlist, args.opamp, args.workdir, args.samples))))
        write(args.table, rows, command)
        found = misses(read(args.table))
    except (SimulationError, fit.FitError, model_7a.ModelError, OSError, ValueError) as error:
        print(f"reduction_check: {error}", file=sys.stderr)
        return 1
    print(Path(args.table).read_text(), end="")
    for message in found:
        print(f"reduction_check: {message}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
