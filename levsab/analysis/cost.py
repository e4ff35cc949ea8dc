import argparse
import csv
import sys
import time
from pathlib import Path

from levsab.analysis import opamp_ac, spice, sweep
from levsab.analysis.spice import SimulationError

COLUMNS = ("netlist", "corner", "periods", "seconds", "ms_per_period")
PERIODS = 80


def timed_run(header, netlist, workdir, periods, vdd=1.5):
    """Wall time of one sweep deck of periods clock periods, on one thread."""
    ports = sweep.checked_ports(header, netlist)
    text = sweep.deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, periods,
                      sweep.input_source((12,), cycles=1, lead=0))
    opamp_ac.kit_init(workdir)
    begin = time.perf_counter()
    spice.run(text, workdir, f"cost_{periods}")
    return time.perf_counter() - begin


def measure(netlist, workdir, corner="tt", periods=PERIODS):
    """Cost of a sweep deck per clock period, the loading of models and netlist included."""
    workdir = Path(workdir)
    header = opamp_ac.corner_header(corner, workdir)
    seconds = timed_run(header, netlist, workdir, periods)
    return {"netlist": str(netlist), "corner": corner, "periods": periods, "seconds": round(seconds, 2),
            "ms_per_period": round(1e3 * seconds / periods, 1)}


def read(path):
    """The rows of a cost table, numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no cost table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for row in reader:
        try:
            rows.append({column: (row[column] if column in ("netlist", "corner") else float(row[column]))
                         for column in COLUMNS})
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
    if not rows:
        raise SimulationError(f"{path}: no rows")
    return rows


# CI BUDGET

ROOT = Path(__file__).resolve().parent.parent.parent
TABLE = ROOT / "doc" / "bench_cost.csv"

# (bench, runs, periods of each run, built, deck whose cost it takes); the planned rows use the counts of the
# architecture's CI budget
BENCHES = (
    ("sweep", 7, sweep.period_count(), True, "sweep"),
    ("sweep_methods", 1, None, True, "sweep"),
    ("dc_level", 3, None, True, "sweep"),
    ("parasitic, with the node-1 run at tt", 15, None, True, "sweep"),
    ("noise at 512 samples, both parts at tt, ss_cold and ff_hot, one run elsewhere", 10, None, True, "noise"),
    ("mismatch", 40, 100, False, "sweep"),
    ("d_large (7 sweeps)", 7, sweep.period_count(), True, "sweep"),
    ("pct_unequal (the parasitic bench at 7 corners)", 15, None, True, "sweep"),
)
CI_SAMPLES = 512                # the noise bench's record in signoff/biquad.toml
LAST_CI = ("b6e67a0", 45.9, 18.9)   # commit, minutes of .ci/run on two cores, minutes of its faults stage
REST_CORE_MINUTES = 3.0         # .ci/run at commit 53c590e: build, DRC, LVS, extraction, op-amp and PCT benches, faults, pytest
SPARE_MINUTES = 10
NOISE_TABLE = ROOT / "doc" / "noise_corners.csv"


def benches():
    from levsab.analysis import dc_level, noise, parasitic, sweep_methods

    periods = {"sweep_methods": sweep.period_count(sweep.PLAN, sweep_methods.cycles()),
               "dc_level": dc_level.PERIODS + 1}
    for name, *_ in BENCHES:
        if name.startswith(("parasitic", "pct_unequal")):
            periods[name] = sweep.period_count(parasitic.PLAN, parasitic.CYCLES)
        if name.startswith("noise"):
            periods[name] = noise.LEAD_PERIODS + CI_SAMPLES + 1
    return [(name, runs, count or periods[name], built, deck) for name, runs, count, built, deck in BENCHES]


def noise_cost(path=NOISE_TABLE, corner="tt"):
    """Seconds a period of the noise deck, from one worker's time at corner in
    the noise bench's corner table. The op-amp's .ac and .noise runs are counted in."""
    from levsab.analysis import noise

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no noise table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row.get("corner") != corner:
            continue
        try:
            seconds, samples = float(row["seconds"]), int(row["samples"])
        except (KeyError, TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
        runs = len(noise.PARTS) + (1 if corner in noise.ALL_CORNERS else 0)
        if seconds <= 0 or samples <= 0:
            raise SimulationError(f"{path}: row {corner} has no time or no samples")
        return seconds / (runs * (noise.LEAD_PERIODS + samples + 1))
    raise SimulationError(f"{path}: no row for {corner}")


def mosfets(cell=None):
    """MOSFETs of the biquad's schematic, or of one of its subcircuits."""
    from levsab.blocks import biquad

    count, current = {}, None
    for line in biquad.netlist(biquad.Biquad.from_design()).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif current and words and words[0][0] in "xXmM" and any("fet_" in word for word in words):
            count[current] = count.get(current, 0) + 1
    return count.get(cell, 0) if cell else sum(count.values())


EXTRACTED = "extracted"          # a folder name in the path of an extracted netlist


def budget_row(rows):
    """The row that the budget uses: the extracted biquad's, which signoff
    simulates, where the table has one, or else the first."""
    for row in rows:
        if EXTRACTED in Path(row["netlist"]).parts:
            return row
    return rows[0]


def record_lines(rows, noise_seconds=None):
    row = budget_row(rows)
    cost = {"sweep": row["ms_per_period"] / 1e3, "noise": noise_cost() if noise_seconds is None else noise_seconds}
    measured = [f"{entry['ms_per_period']:.0f} ms a period for {entry['netlist']}" for entry in rows]
    lines = [
        "## Bench cost and CI budget",
        "",
        f"One sweep deck of {row['periods']:.0f} periods of the biquad at {row['corner']} on one thread, the"
        f" models loaded, cost {'; '.join(measured)} (doc/bench_cost.csv, `make cost`). The budget below uses"
        f" {row['ms_per_period']:.0f} ms, the cost of {row['netlist']}, for every deck but the noise bench's. The"
        f" noise deck, with its sources, cost {1e3 * cost['noise']:.0f} ms a period at tt in doc/noise_corners.csv"
        " (`make noise`). The stand-in deck that the architecture's CI budget assumed cost 25 ms a period with 47"
        f" MOSFETs and 58 ms with 94. The biquad's schematic holds {mosfets()} MOSFETs, of which"
        f" {mosfets('opamp')} are the op-amp's, one a finger.",
        "",
        "| bench | runs | periods each | core-minutes | state |",
        "|---|---|---|---|---|",
    ]
    total = REST_CORE_MINUTES
    for name, runs, periods, built, deck in benches():
        minutes = runs * periods * cost[deck] / 60
        if built:
            total += minutes
        lines.append(f"| {name} | {runs} | {periods} | {minutes:.1f} | {'in CI' if built else 'planned'} |")
    commit, minutes, faults = LAST_CI
    lines += [
        f"| the rest of CI | 1 | | {REST_CORE_MINUTES:.1f} | in CI, measured |",
        "",
        f"The benches in CI come to {total:.0f} core-minutes, about {total / 2:.0f} minutes on two cores with the"
        f" benches side by side, against 60 minutes with {SPARE_MINUTES} to spare. The rest of CI is the CPU time"
        " of .ci/run at commit 53c590e, before the biquad's benches. The count falls short of a real run:"
        f" .ci/run at commit {commit} took {minutes:.1f} minutes on two cores, {faults:.1f} of them in the faults"
        " stage, where each fault runs its rows on one process. The mismatch bench is still to come.",
        "",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.cost")
    parser.add_argument("--netlist", required=True, nargs="+", help="one or more netlists of the biquad")
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--workdir", default="build/cost")
    args = parser.parse_args(argv)
    try:
        rows = [measure(netlist, Path(args.workdir) / str(index)) for index, netlist in enumerate(args.netlist)]
    except (SimulationError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    command = f"python3 -m levsab.analysis.cost --table {args.table} --netlist {' '.join(args.netlist)}"
    with open(args.table, "w", newline="") as handle:
        handle.write(f"# Generated by levsab/analysis/cost.py ({command}); one sweep deck of {rows[0]['periods']}"
                     f" periods at {rows[0]['corner']} on one thread for each netlist\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(", ".join(f"{column}: {row[column]}" for column in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
