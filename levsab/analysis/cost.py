import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from levsab.analysis import configuration, opamp_ac, reduction, spice, sweep, table
from levsab.analysis.spice import SimulationError

COLUMNS = ("netlist", "corner", "periods", "seconds", "ms_per_period")
PERIODS = 80
REDUCED = " (reduced)"          # after the netlist's path in a row of its reduced copy


def timed_run(header, netlist, workdir, periods, vdd=1.5):
    """Wall time of one sweep deck of periods clock periods, on one thread."""
    ports = sweep.checked_ports(header, netlist)
    text = sweep.deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, periods,
                      sweep.input_source((12,), cycles=1, lead=0))
    opamp_ac.kit_init(workdir)
    begin = time.perf_counter()
    spice.run(text, workdir, f"cost_{periods}")
    return time.perf_counter() - begin


def measure(netlist, workdir, corner="tt", periods=PERIODS, reduce=False):
    """Cost of a sweep deck per clock period, the loading of models and netlist
    included. With reduce, the deck runs on the reduced copy that the benches
    simulate, and the row is named after the netlist with REDUCED after it."""
    workdir = Path(workdir)
    header = opamp_ac.corner_header(corner, workdir)
    simulated = reduction.reduced_copy(netlist, sweep.CELL, workdir) if reduce else netlist
    seconds = timed_run(header, simulated, workdir, periods)
    return {"netlist": f"{netlist}{REDUCED if reduce else ''}", "corner": corner, "periods": periods,
            "seconds": round(seconds, 2), "ms_per_period": round(1e3 * seconds / periods, 1)}


def read(path):
    """The rows of a cost table, numbers as floats."""
    rows = []
    for row in table.rows(path, COLUMNS, "cost table"):
        try:
            rows.append({column: (row[column] if column in ("netlist", "corner") else float(row[column]))
                         for column in COLUMNS})
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
    if not rows:
        raise SimulationError(f"{path}: no rows")
    return rows


# STEPS OF CI

ROOT = Path(__file__).resolve().parent.parent.parent
TABLE = ROOT / "doc" / "bench_cost.csv"
STEPS_TABLE = ROOT / "doc" / "ci_cost.csv"
CONFIG = configuration.CONFIG
REPORT = ROOT / "build" / "signoff" / "biquad" / "report.json"
STEP_COLUMNS = ("step", "corner", "seconds")
NO_CORNER = "-"
BUILD, CHECKS, PYTEST, FAULTS = "build", "checks", "pytest", "faults"
BUILD_COMMAND = "python3 -m levsab.build"
# DRC, LVS and extraction run several processes side by side, so their report.json seconds are not their cost
CHECKS_COMMAND = "signoff run signoff/biquad.toml --only drc,lvs,pex"
# The tests of the committed step table and design record are left out: both are made from this run, so they
# fail whenever a bench is added or the budget moves, and they take under a second.
MADE_HERE = ("tests/test_cost.py::test_committed_steps_cover_every_bench_at_its_corners",
             "tests/test_record.py::test_committed_record_is_current",
             "tests/test_record.py::test_command_line_writes_the_record")
PYTEST_COMMAND = "python3 -m pytest -q -p no:cacheprovider -p no:xdist tests " + " ".join(
    f"--deselect {test}" for test in MADE_HERE)
NETLISTS = ROOT / "build" / "extracted"        # signoff extract writes CELL.spice here


def typical_corner(corners):
    """The corner where signoff draws the samples of a row that names no
    corners: the first of typical process and passives, or else the first."""
    if not corners:
        raise SimulationError("the configuration lists no corner to draw mismatch samples at")
    for entry in corners:
        if (entry.get("process"), entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")) == (
                "tt", "typ", "typ", "typ"):
            return entry["name"]
    return corners[0]["name"]


def sample_count(row, bench):
    samples = row["samples"]
    if type(samples) is not int or samples < 2:
        raise SimulationError(f"the row {row.get('name')} of the bench {bench} gives samples = {samples!r},"
                              " where signoff takes a whole number from 2")
    return samples


def bench_runs(config=CONFIG):
    """{bench: (cell, command, runs)} for every [[bench]] of the configuration,
    where runs are (corner, seed), seed None for a plain run. signoff runs a
    bench at every corner of a row that reads its figures, and once for each
    of the seeds 1 to N of a row with samples = N, at the row's corners or at
    the typical one."""
    entries, limits = configuration.load(config)
    known = limits.get("corner", []) + entries.get("corner", [])
    every = [entry["name"] for entry in known]
    rows = limits.get("spec", []) + entries.get("spec", [])
    found = {}
    for bench in entries.get("bench", []):
        corners, samples = set(), {}
        for row in rows:
            if row.get("figure", "").split(".")[0] != bench["name"]:
                continue
            unknown = [name for name in row.get("corners", []) if name not in every]
            if unknown:
                raise SimulationError(f"the row {row.get('name')} names the corner {', '.join(unknown)},"
                                      f" which {config} does not list")
            if "samples" not in row:
                corners.update(row.get("corners", every))
                continue
            count = sample_count(row, bench["name"])
            for name in row.get("corners") or [typical_corner(known)]:
                samples[name] = max(samples.get(name, 0), count)
        if not corners and not samples:
            raise SimulationError(f"no row reads the figures of the bench {bench['name']}")
        if "command" not in bench or "cell" not in bench:
            raise SimulationError(f"the bench {bench['name']} is not a command bench of one cell")
        runs = [(name, None) for name in every if name in corners]
        runs += [(name, seed) for name in every if name in samples for seed in range(1, samples[name] + 1)]
        found[bench["name"]] = (bench["cell"], bench["command"], tuple(runs))
    if not found:
        raise SimulationError(f"{config} has no [[bench]]")
    return found


def run_name(corner, seed=None):
    """A run as signoff names it in values.csv."""
    return corner if seed is None else f"{corner} sample {seed}"


def timed_command(command, workdir, environment=None):
    """CPU seconds of a shell command and the processes it waited for, run from
    the project's root. A failed command fails."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{command} exited with {result.returncode} (log in {workdir}/command.log)")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def timed_bench(job):
    """One run of a bench at one corner, or of one mismatch sample, in its own
    folder, as signoff runs it."""
    name, cell, command, corner, seed, workdir, netlists = job
    folder = Path(workdir) / name / (corner if seed is None else f"{corner}_sample_{seed}")
    shutil.rmtree(folder, ignore_errors=True)
    entry = opamp_ac.corner(corner)
    header = opamp_ac.corner_header(corner, folder, seed=seed)
    netlist = Path(netlists).resolve() / f"{cell}.spice"
    if not netlist.is_file():
        raise SimulationError(f"no extracted netlist at {netlist} (signoff extract)")
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=entry.process, SIGNOFF_VDD="1.5",
                       SIGNOFF_TEMP=f"{entry.temperature:g}", SIGNOFF_SEED="" if seed is None else str(seed),
                       SIGNOFF_HEADER=str(header.resolve()), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    seconds = timed_command(command, folder, environment)
    return {"step": name, "corner": run_name(corner, seed), "seconds": round(seconds, 1)}


def timed_pytest(workdir):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    seconds = timed_command(PYTEST_COMMAND, Path(workdir) / PYTEST, environment)
    return {"step": PYTEST, "corner": NO_CORNER, "seconds": round(seconds, 1)}


def faults_step(path=REPORT):
    """Seconds of signoff's faults stage, which plants one fault after another
    on one process, from report.json of a whole run."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no report of a whole signoff run at {path}")
    try:
        faults = json.loads(path.read_text())["checks"][FAULTS]
        seconds = float(faults["seconds"])
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path}: no seconds for the faults stage ({error})") from None
    if faults.get("status") != "pass":
        raise SimulationError(f"{path}: the faults stage did not pass, so its time is not a whole run's")
    return {"step": FAULTS, "corner": NO_CORNER, "seconds": seconds}


def measure_steps(workdir, config=CONFIG, report=REPORT, netlists=NETLISTS, jobs=1):
    """Every step of CI but signoff's own work around the spec stage's runs: the
    build, DRC, LVS and extraction, each bench at each of its corners and
    mismatch samples, pytest and the faults stage. The checks' run empties
    build/signoff/biquad, so the report is read first."""
    from concurrent.futures import ProcessPoolExecutor

    faults = faults_step(report)
    rows = [{"step": step, "corner": NO_CORNER, "seconds": round(timed_command(command, Path(workdir) / step), 1)}
            for step, command in ((BUILD, BUILD_COMMAND), (CHECKS, CHECKS_COMMAND))]
    rows.append(faults)
    work = [(name, cell, command, corner, seed, str(workdir), str(netlists))
            for name, (cell, command, runs) in bench_runs(config).items() for corner, seed in runs]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        tests = pool.submit(timed_pytest, str(workdir))
        rows += list(pool.map(timed_bench, work))
        rows.append(tests.result())
    return rows


def read_steps(path=STEPS_TABLE):
    rows = []
    for row in table.rows(path, STEP_COLUMNS, "table of the steps of CI"):
        try:
            seconds = float(row["seconds"])
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
        if not row["step"] or not row["corner"] or not seconds >= 0:
            raise SimulationError(f"{path}: garbled row {row}")
        rows.append({"step": row["step"], "corner": row["corner"], "seconds": seconds})
    seen = set()
    for row in rows:
        if (row["step"], row["corner"]) in seen:
            raise SimulationError(f"{path}: {row['step']} at {row['corner']} is listed twice")
        seen.add((row["step"], row["corner"]))
    needed = [step for step in (BUILD, CHECKS, PYTEST, FAULTS) if (step, NO_CORNER) not in seen]
    if needed:
        raise SimulationError(f"{path}: no row for {', '.join(needed)}")
    return rows


def write_steps(path, rows, command):
    table.write(path, f"Generated by levsab/analysis/cost.py ({command}); CPU seconds of the build, of DRC, LVS"
                " and extraction, of each bench run at each corner and mismatch sample where signoff runs it and of"
                " pytest on one process, and the seconds of the faults stage from report.json of a whole signoff run",
                STEP_COLUMNS, rows)


# CI BUDGET

CI_MINUTES = 60
SPARE_MINUTES = 10
LINE_MINUTES = CI_MINUTES - SPARE_MINUTES
# benches of the biquad still to come: (name, runs, periods of each run), at the counts of the architecture's CI budget
PLANNED = (
    ("CSA channel bench at tt, ss_cold and ff_hot", 3, 350),
    ("extracted sweep at tt beside the Verilog-A model", 1, 102),
)
# phase-2 blocks: (name, spec stage, faults, build with checks and pytest), minutes on two cores in the
# architecture's CI budget, whose spec stage it counts at PHASE_TWO_MS a period of the single-ended biquad
PHASE_TWO = (
    ("fd_biquad, noise at 256 samples, startup at 200 periods, 40 mismatch samples reduced", 14.2, 5.0, 1.0),
    ("leapfrog, likewise", 14.2, 5.0, 1.0),
    ("csa", 1.0, 1.0, 0.5),
)
PHASE_TWO_MS = 67.0
LAST_CI = ("e5797f4", 12.8)             # commit, minutes of .ci/run on a clean clone on two cores


def budget(steps, seconds_per_period, planned=PLANNED):
    """(step, runs, core-minutes, minutes on two cores, state) of every step of
    the biquad's CI. The build and the faults run on one process and count at
    full length. DRC, LVS and extraction, the benches and pytest, which runs
    beside signoff from the start, share both cores."""
    single = {row["step"]: row["seconds"] / 60 for row in steps if row["corner"] == NO_CORNER}
    benches = {}
    for row in steps:
        if row["corner"] != NO_CORNER:
            runs, minutes = benches.get(row["step"], (0, 0.0))
            benches[row["step"]] = (runs + 1, minutes + row["seconds"] / 60)
    found = [
        ("build of every cell (one process)", 1, single[BUILD], single[BUILD], "measured"),
        ("DRC, LVS and extraction, side by side", 1, single[CHECKS], single[CHECKS] / 2, "measured"),
        ("pytest over both cores, beside signoff", 1, single[PYTEST], single[PYTEST] / 2, "measured"),
    ]
    for name, (runs, minutes) in benches.items():
        found.append((name, runs, minutes, minutes / 2, "measured"))
    for name, runs, periods in planned:
        minutes = runs * periods * seconds_per_period / 60
        found.append((f"{name}, {periods} periods a run", runs, minutes, minutes / 2, "planned"))
    found.append(("faults, one after another (one process)", None, single[FAULTS], single[FAULTS], "measured"))
    return found


def phase_two(seconds_per_period, blocks=PHASE_TWO):
    """(block, minutes on two cores, state) of each phase-2 block, with its spec
    stage scaled from the architecture's cost a period to the measured one."""
    scale = 1e3 * seconds_per_period / PHASE_TWO_MS
    return [(name, spec * scale + faults + other, "planned") for name, spec, faults, other in blocks]


def line_verdict(minutes):
    """Minutes on two cores against the line that keeps SPARE_MINUTES and against the limit."""
    if minutes <= LINE_MINUTES:
        return f"which holds the {LINE_MINUTES}-minute line with {LINE_MINUTES - minutes:.1f} minutes to spare"
    if minutes <= CI_MINUTES:
        return (f"{minutes - LINE_MINUTES:.1f} minutes over the {LINE_MINUTES}-minute line and"
                f" {CI_MINUTES - minutes:.1f} under the {CI_MINUTES}-minute limit")
    return f"{minutes - CI_MINUTES:.1f} minutes over the {CI_MINUTES}-minute limit"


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
    """The row that the budget uses: the reduced copy of the extracted biquad,
    which the benches simulate, or else the extracted biquad, or else the first."""
    extracted = [row for row in rows if EXTRACTED in Path(row["netlist"]).parts]
    reduced = [row for row in extracted if row["netlist"].endswith(REDUCED)]
    return (reduced or extracted or rows)[0]


def record_lines(rows, steps):
    row = budget_row(rows)
    measured = [f"{entry['ms_per_period']:.0f} ms a period for {entry['netlist']}" for entry in rows]
    found = budget(steps, row["ms_per_period"] / 1e3)
    lines = [
        "## Bench cost and CI budget",
        "",
        f"One sweep deck of {row['periods']:.0f} periods of the biquad at {row['corner']} on one thread, the"
        f" models loaded, cost {'; '.join(measured)} (doc/bench_cost.csv, `make cost`). The stand-in deck that the"
        " architecture's CI budget assumed cost 25 ms a period with 47 MOSFETs and 58 ms with 94. The biquad's"
        f" schematic holds {mosfets()} MOSFETs, of which {mosfets('opamp')} are the op-amp's, one a finger.",
        "",
        "`make cost` also takes the CPU time of the build, of DRC, LVS and extraction, of every bench of"
        " signoff/biquad.toml at each corner and mismatch sample where signoff runs it on the extracted netlists,"
        " and of pytest on one process, and reads the time of the faults stage, which plants one fault after"
        " another on one process, from report.json of a whole `signoff run` (doc/ci_cost.csv). The benches still"
        f" to come are counted at the architecture's run and period counts at {row['ms_per_period']:.0f} ms a"
        " period. On two cores the build and the faults count at full length. DRC, LVS and extraction, the benches"
        " and pytest, which runs over both cores beside signoff from the start, share both cores.",
        "",
        "| step | runs | core-minutes | minutes on two cores | state |",
        "|---|---|---|---|---|",
    ]
    for name, runs, minutes, two_cores, state in found:
        lines.append(f"| {name} | {'' if runs is None else runs} | {minutes:.1f} | {two_cores:.1f} | {state} |")
    total = sum(entry[3] for entry in found)
    planned = sum(entry[3] for entry in found if entry[4] == "planned")
    pytest_minutes = next(entry for entry in found if entry[0].startswith("pytest"))
    alone = total - pytest_minutes[3] + pytest_minutes[2]
    commit, minutes = LAST_CI
    lines += [
        "",
        f"The biquad's CI comes to {total:.1f} minutes on two cores by this count, {planned:.1f} of them for the"
        f" benches still to come. With pytest on one process after signoff it would be {alone:.1f} minutes. The"
        " count leaves out signoff's own work around the runs of the spec stage and the installation of packages."
        f" .ci/run on a clean clone of commit {commit} took {minutes:.1f} minutes on two cores, where this count"
        f" gives {total - planned:.1f} minutes for the steps in CI.",
        "",
    ]
    blocks = phase_two(row["ms_per_period"] / 1e3)
    every = total + sum(entry[1] for entry in blocks)
    lines += [
        f"The phase-2 blocks are counted at the architecture's CI budget, whose spec stage for each block assumed"
        f" {PHASE_TWO_MS:.0f} ms a period of the single-ended biquad, scaled here to the"
        f" {row['ms_per_period']:.0f} ms measured. Their faults and their build, checks and pytest keep the"
        " architecture's minutes.",
        "",
        "| block | minutes on two cores | state |",
        "|---|---|---|",
        f"| biquad, as above | {total:.1f} | measured and planned |",
    ]
    lines += [f"| {name} | {minutes:.1f} | {state} |" for name, minutes, state in blocks]
    lines += [
        "",
        f"Both phases come to {every:.1f} minutes on two cores, {line_verdict(every)}. Each phase-2 block"
        " measures its own cost a period before its benches are written and shortens them by count until this"
        f" budget holds {LINE_MINUTES} minutes.",
        "",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.cost")
    parser.add_argument("--netlist", required=True, nargs="+", help="one or more netlists of the biquad")
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--steps", type=Path, help="also time every step of CI into this table")
    parser.add_argument("--report", type=Path, default=REPORT, help="report.json of the last whole signoff run")
    parser.add_argument("--workdir", default="build/cost")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        rows = []
        for index, netlist in enumerate(args.netlist):
            rows.append(measure(netlist, Path(args.workdir) / str(index)))
            if EXTRACTED in Path(netlist).parts:
                rows.append(measure(netlist, Path(args.workdir) / f"{index}_reduced", reduce=True))
        steps = measure_steps(Path(args.workdir) / "steps", report=args.report, jobs=args.jobs) if args.steps else None
    except (SimulationError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    command = f"python3 -m levsab.analysis.cost --table {args.table} --netlist {' '.join(args.netlist)}"
    table.write(args.table, f"Generated by levsab/analysis/cost.py ({command}); one sweep deck of {rows[0]['periods']}"
                f" periods at {rows[0]['corner']} on one thread for each netlist", COLUMNS, rows)
    for row in rows:
        print(", ".join(f"{column}: {row[column]}" for column in COLUMNS))
    if steps is not None:
        write_steps(args.steps, steps, f"python3 -m levsab.analysis.cost --steps {args.steps} --jobs {args.jobs}")
        for row in steps:
            print(f"{row['step']} {row['corner']}: {row['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
