import json

import pytest

from levsab.analysis import cost, opamp_ac
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad, opamp

HEADER = "netlist,corner,periods,seconds,ms_per_period\n"


def write(tmp_path, text):
    path = tmp_path / "cost.csv"
    path.write_text(text)
    return path


def test_table_reads_back(tmp_path):
    rows = cost.read(write(tmp_path, "# generated\n" + HEADER + "build/spice/biquad.spice,tt,80,24.0,300.0\n"))
    assert rows == [{"netlist": "build/spice/biquad.spice", "corner": "tt", "periods": 80.0, "seconds": 24.0,
                     "ms_per_period": 300.0}]


@pytest.mark.parametrize("text, message", [
    ("netlist,corner,periods,seconds\nx,tt,80,24\n", "no column ms_per_period"),
    (HEADER + "x,tt,80,fast,300\n", "garbled row"),
    (HEADER + "x,tt,80,24\n", "garbled row"),
    (HEADER, "no rows"),
])
def test_bad_table_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        cost.read(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no cost table"):
        cost.read(tmp_path / "none.csv")


def test_committed_table_reads():
    row = cost.read(cost.TABLE)[0]
    assert row["ms_per_period"] == pytest.approx(1e3 * row["seconds"] / row["periods"], rel=1e-2)


def test_mosfets_by_hand():
    amplifier = [device for device in opamp.OpAmp().devices() if "fet" in device[-3]]
    loop = biquad.Biquad.from_design()
    switches = sum(len(pair.halves) * (2 if pair.form == "tgate" else 1) for pair in loop.loop_pct.switches)
    assert cost.mosfets("opamp") == len(amplifier)
    assert cost.mosfets("pct_c") == switches
    assert cost.mosfets() == len(amplifier) + 2 * switches + len(loop.devices())


SCHEMATIC_ROW = "build/spice/biquad.spice,tt,80,24.0,300.0\n"
EXTRACTED_ROW = "build/extracted/biquad.spice,tt,80,32.0,400.0\n"


@pytest.mark.parametrize("body", [SCHEMATIC_ROW + EXTRACTED_ROW, EXTRACTED_ROW + SCHEMATIC_ROW])
def test_budget_uses_the_extracted_row_in_either_order(tmp_path, body):
    rows = cost.read(write(tmp_path, HEADER + body))
    assert cost.budget_row(rows)["ms_per_period"] == 400.0
    text = "\n".join(cost.record_lines(rows, hand_steps(tmp_path)))
    assert "300 ms a period for build/spice/biquad.spice" in text
    assert "400 ms a period for build/extracted/biquad.spice" in text
    # 3 runs of 350 periods at 0.4 s
    assert "| CSA channel bench at tt, ss_cold and ff_hot, 350 periods a run | 3 | 7.0 | 3.5 | planned |" in text
    assert not [line for line in text.splitlines() if line.startswith("| thd") and "planned" in line]
    assert not [line for line in text.splitlines() if line.startswith("| psrr") and "planned" in line]
    assert not [line for line in text.splitlines() if line.startswith("| mismatch") and "planned" in line]


def test_budget_without_an_extracted_row_uses_the_first(tmp_path):
    rows = cost.read(write(tmp_path, HEADER + SCHEMATIC_ROW + "build/spice/other.spice,tt,80,40.0,500.0\n"))
    assert cost.budget_row(rows)["ms_per_period"] == 300.0


def test_extracted_is_a_folder_not_a_word_in_a_name(tmp_path):
    rows = cost.read(write(tmp_path, HEADER + SCHEMATIC_ROW + "build/spice/not_extracted.spice,tt,80,40.0,500.0\n"))
    assert cost.budget_row(rows)["ms_per_period"] == 300.0


# CORNERS OF EACH BENCH

def plain(*corners):
    return tuple((corner, None) for corner in corners)


def sampled(corner, count):
    return tuple((corner, seed) for seed in range(1, count + 1))


def test_benches_of_the_configuration():
    found = cost.bench_runs()
    every = tuple(entry.name for entry in opamp_ac.corners())
    assert found["sweep"] == ("biquad", "python3 -m levsab.analysis.sweep", plain(*every))
    assert found["sweep_methods"][2] == plain("tt")
    assert found["dc_level"][2] == plain("tt", "ss_cold", "ff_hot")
    assert found["pct_cancel"][0] == "pct"
    assert found["noise"][2] == plain(*every)
    assert found["mismatch"] == ("biquad", "python3 -m levsab.analysis.mismatch", sampled("tt", 40))


CONFIG = """include = "signoff/limits.toml"
[[bench]]
name = "one"
command = "true"
cell = "biquad"
[[spec]]
name = "first"
figure = "one.a"
corners = {first}
[[spec]]
name = "second"
figure = "one.b"
corners = {second}
"""
LIMITS = """[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ff_hot"
"""


def config(tmp_path, text, limits=LIMITS):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "limits.toml").write_text(limits)
    path = tmp_path / "signoff" / "test.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("first, second", [('["ff_hot"]', '["tt", "ff_hot"]'), ('["tt", "ff_hot"]', '["ff_hot"]')])
def test_corners_are_the_union_of_the_rows_in_either_order(tmp_path, first, second):
    found = cost.bench_runs(config(tmp_path, CONFIG.format(first=first, second=second)))
    assert found["one"][2] == plain("tt", "ff_hot")


def test_row_without_corners_takes_every_corner(tmp_path):
    text = CONFIG.format(first='["ff_hot"]', second='["tt"]').replace('corners = ["tt"]\n', "")
    assert cost.bench_runs(config(tmp_path, text))["one"][2] == plain("tt", "ss_cold", "ff_hot")


SAMPLED = """include = "signoff/limits.toml"
[[bench]]
name = "one"
command = "true"
cell = "biquad"
[[spec]]
name = "first"
figure = "one.a"
{first}
[[spec]]
name = "second"
figure = "one.b"
{second}
"""


def sampled_runs(tmp_path, first, second, limits=LIMITS):
    return cost.bench_runs(config(tmp_path, SAMPLED.format(first=first, second=second), limits))["one"][2]


def test_samples_run_at_tt_with_seeds_from_one(tmp_path):
    assert sampled_runs(tmp_path, "samples = 40", "samples = 40") == sampled("tt", 40)


@pytest.mark.parametrize("first, second", [("samples = 30", "samples = 40"), ("samples = 40", "samples = 30")])
def test_more_samples_win_in_either_order(tmp_path, first, second):
    assert sampled_runs(tmp_path, first, second) == sampled("tt", 40)


def test_samples_at_the_corners_of_the_row(tmp_path):
    runs = sampled_runs(tmp_path, 'corners = ["ff_hot", "ss_cold"]\nsamples = 3', "samples = 2")
    assert runs == sampled("tt", 2) + sampled("ss_cold", 3) + sampled("ff_hot", 3)


def test_samples_beside_the_corners_of_plain_rows(tmp_path):
    runs = sampled_runs(tmp_path, "samples = 40", 'corners = ["tt", "ff_hot"]')
    assert runs == plain("tt", "ff_hot") + sampled("tt", 40)
    assert len({cost.run_name(*run) for run in runs}) == 42
    assert cost.run_name("tt", 40) == "tt sample 40" and cost.run_name("tt") == "tt"


def test_samples_go_to_the_typical_process_wherever_it_is_listed(tmp_path):
    limits = ('[[corner]]\nname = "ss_cold"\nprocess = "ss"\n'
              '[[corner]]\nname = "tt_hot"\nprocess = "tt"\nres = "high"\ncap = "high"\n'
              '[[corner]]\nname = "tt"\nprocess = "tt"\n')
    assert sampled_runs(tmp_path, "samples = 2", "samples = 2", limits) == sampled("tt", 2)


def test_two_samples_are_the_fewest(tmp_path):
    assert sampled_runs(tmp_path, "samples = 2", "samples = 2") == sampled("tt", 2)


@pytest.mark.parametrize("samples", ["1", "0", "-1", '"40"', "2.5", "true"])
def test_garbled_samples_fail(tmp_path, samples):
    with pytest.raises(SimulationError, match="the row first of the bench one gives samples"):
        sampled_runs(tmp_path, f"samples = {samples}", "samples = 40")


@pytest.mark.parametrize("first", ['corners = ["nokit_corner"]\nsamples = 40', 'corners = ["tt", "nokit_corner"]'])
def test_row_at_an_unknown_corner_fails(tmp_path, first):
    with pytest.raises(SimulationError, match="names the corner nokit_corner"):
        sampled_runs(tmp_path, first, "samples = 40")


def test_samples_without_any_corner_fail(tmp_path):
    with pytest.raises(SimulationError, match="lists no corner"):
        sampled_runs(tmp_path, "samples = 40", "samples = 40", limits="")


def test_bench_that_no_row_reads_fails(tmp_path):
    text = CONFIG.format(first='["tt"]', second='["tt"]').replace('"one.a"', '"other.a"').replace('"one.b"', '"other.b"')
    with pytest.raises(SimulationError, match="no row reads the figures of the bench one"):
        cost.bench_runs(config(tmp_path, text))


def test_missing_configuration_or_include_fails(tmp_path):
    with pytest.raises(SimulationError, match="no configuration"):
        cost.bench_runs(tmp_path / "none.toml")
    path = config(tmp_path, CONFIG.format(first='["tt"]', second='["tt"]'))
    (tmp_path / "signoff" / "limits.toml").unlink()
    with pytest.raises(SimulationError, match="includes signoff/limits.toml"):
        cost.bench_runs(path)


def test_garbled_configuration_fails(tmp_path):
    with pytest.raises(SimulationError, match="test.toml"):
        cost.bench_runs(config(tmp_path, "[[bench]\nname = 'one'\n"))


# TIMED RUNS

def test_failed_command_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 3"):
        cost.timed_command("exit 3", tmp_path)


def test_cpu_time_of_a_busy_command_against_its_wall_time(tmp_path):
    # a loop of about 0.3 s of CPU on one core: CPU and wall time agree, a sleep adds wall time only
    seconds = cost.timed_command("python3 -c 'import time; end = time.process_time() + 0.3\n"
                                 "while time.process_time() < end: pass'; sleep 0.3", tmp_path)
    assert 0.25 < seconds < 0.5


def test_bench_runs_with_the_corner_of_signoff(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "biquad.spice").write_text("* stand-in\n")
    command = ("test \"$SIGNOFF_CORNER\" = ss_cold && test \"$SIGNOFF_TEMP\" = -40 && test \"$SIGNOFF_PROCESS\" = ss"
               " && test -f \"$SIGNOFF_HEADER\" && test -f \"$SIGNOFF_NETLIST\" && test -d \"$SIGNOFF_DIR\"")
    row = cost.timed_bench(("one", "biquad", command + ' && test -z "$SIGNOFF_SEED"', "ss_cold", None,
                            str(tmp_path / "work"), str(tmp_path / "netlists")))
    assert row["step"] == "one" and row["corner"] == "ss_cold" and row["seconds"] >= 0
    assert "MC_MM_SWITCH=0" in (tmp_path / "work" / "one" / "ss_cold" / "header.spice").read_text()


def test_bench_runs_in_an_empty_folder(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "biquad.spice").write_text("* stand-in\n")
    stale = tmp_path / "work" / "one" / "tt" / "all.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text("* left by an earlier run\n")
    cost.timed_bench(("one", "biquad", "test ! -e \"$SIGNOFF_DIR/all.spice\"", "tt", None, str(tmp_path / "work"),
                      str(tmp_path / "netlists")))
    assert not stale.exists()


def test_sample_runs_with_the_header_of_signoff(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "biquad.spice").write_text("* stand-in\n")
    command = ("test \"$SIGNOFF_CORNER\" = tt && test \"$SIGNOFF_SEED\" = 7"
               " && test \"$SIGNOFF_DIR\" = \"$(dirname \"$SIGNOFF_HEADER\")\"")
    row = cost.timed_bench(("one", "biquad", command, "tt", 7, str(tmp_path / "work"), str(tmp_path / "netlists")))
    assert row["step"] == "one" and row["corner"] == "tt sample 7" and row["seconds"] >= 0
    lines = (tmp_path / "work" / "one" / "tt_sample_7" / "header.spice").read_text().splitlines()
    assert lines[:2] == ["* tt sample 7", ".param MC_MM_SWITCH=1"] and ".option seed=7" in lines


def test_bench_without_its_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="no extracted netlist"):
        cost.timed_bench(("one", "biquad", "true", "tt", None, str(tmp_path / "work"), str(tmp_path)))


def test_bench_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="no corner nokit_corner"):
        cost.timed_bench(("one", "biquad", "true", "nokit_corner", None, str(tmp_path / "work"), str(tmp_path)))


@pytest.mark.parametrize("seed", [0, -1, True, 2.0, "7"])
def test_sample_with_a_garbled_seed_fails(tmp_path, seed):
    with pytest.raises((ValueError, SimulationError), match="seed"):
        cost.timed_bench(("one", "biquad", "true", "tt", seed, str(tmp_path / "work"), str(tmp_path)))


# REPORT OF A WHOLE SIGNOFF RUN

def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


CHECKS = {"drc": {"seconds": 23.6}, "faults": {"seconds": 285.5, "status": "pass"}}


def test_faults_step(tmp_path):
    assert cost.faults_step(report(tmp_path, CHECKS)) == {"step": "faults", "corner": "-", "seconds": 285.5}


@pytest.mark.parametrize("checks, message", [
    ({"drc": {"seconds": 23.6}}, "no seconds"),
    (dict(CHECKS, faults={"status": "pass"}), "no seconds"),
    (dict(CHECKS, faults={"seconds": "slow", "status": "pass"}), "no seconds"),
    (dict(CHECKS, faults={"seconds": 10.0, "status": "fail"}), "did not pass"),
])
def test_bad_report_fails(tmp_path, checks, message):
    with pytest.raises(SimulationError, match=message):
        cost.faults_step(report(tmp_path, checks))


def test_missing_report_fails(tmp_path):
    with pytest.raises(SimulationError, match="no report"):
        cost.faults_step(tmp_path / "report.json")


# STEPS TABLE

STEPS_HEADER = "step,corner,seconds\n"
SINGLE = "build,-,60\nchecks,-,180\npytest,-,600\nfaults,-,300\n"


def hand_steps(tmp_path):
    """build 1, checks 3, pytest 10 and faults 5 core-minutes, and a sweep of 1 minute at two corners."""
    path = tmp_path / "hand_steps.csv"
    path.write_text(STEPS_HEADER + SINGLE + "sweep,tt,60\nsweep,ss_cold,60\n")
    return cost.read_steps(path)


def test_steps_read_back(tmp_path):
    rows = hand_steps(tmp_path)
    path = tmp_path / "steps.csv"
    cost.write_steps(path, rows, "test")
    assert path.read_text().startswith("# Generated by levsab/analysis/cost.py (test)")
    assert cost.read_steps(path) == rows


@pytest.mark.parametrize("body, message", [
    ("step,seconds\nbuild,60\n", "no column corner"),
    (STEPS_HEADER + SINGLE + "sweep,tt,slow\n", "garbled row"),
    (STEPS_HEADER + SINGLE + "sweep,tt,-1\n", "garbled row"),
    (STEPS_HEADER + SINGLE + "sweep,,60\n", "garbled row"),
    (STEPS_HEADER + SINGLE + "sweep,tt,60\nsweep,tt,61\n", "listed twice"),
    (STEPS_HEADER + SINGLE + "mismatch,tt sample 1,60\nmismatch,tt sample 1,61\n", "listed twice"),
    (STEPS_HEADER + SINGLE.replace("faults,-,300\n", ""), "no row for faults"),
    (STEPS_HEADER + SINGLE.replace("pytest,-,600\n", ""), "no row for pytest"),
    (STEPS_HEADER + SINGLE.replace("checks,-,180\n", ""), "no row for checks"),
])
def test_bad_steps_table_fails(tmp_path, body, message):
    with pytest.raises(SimulationError, match=message):
        cost.read_steps(write(tmp_path, body))


def test_missing_steps_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no table of the steps"):
        cost.read_steps(tmp_path / "none.csv")


def test_committed_steps_cover_every_bench_at_its_corners():
    rows = cost.read_steps(cost.STEPS_TABLE)
    runs = {(row["step"], row["corner"]) for row in rows if row["corner"] != cost.NO_CORNER}
    expected = {(name, cost.run_name(*run)) for name, (_, _, found) in cost.bench_runs().items() for run in found}
    assert runs == expected


# BUDGET BY HAND

def test_budget_by_hand(tmp_path):
    found = {entry[0]: entry for entry in cost.budget(hand_steps(tmp_path), 0.3, planned=(("mismatch", 40, 100),))}
    # the build and the faults on one process count at full length, the rest shares both cores
    assert found["build of every cell (one process)"][2:4] == (pytest.approx(1.0), pytest.approx(1.0))
    assert found["faults, one after another (one process)"][2:4] == (pytest.approx(5.0), pytest.approx(5.0))
    assert found["DRC, LVS and extraction, side by side"][2:4] == (pytest.approx(3.0), pytest.approx(1.5))
    assert found["pytest over both cores, beside signoff"][2:4] == (pytest.approx(10.0), pytest.approx(5.0))
    assert found["sweep"][1:4] == (2, pytest.approx(2.0), pytest.approx(1.0))
    # 40 runs of 100 periods at 0.3 s: 20 core-minutes, 10 on two cores
    assert found["mismatch, 100 periods a run"][2:4] == (pytest.approx(20.0), pytest.approx(10.0))
    assert sum(entry[3] for entry in found.values()) == pytest.approx(1 + 1.5 + 5 + 1 + 10 + 5)


def test_budget_counts_each_sample_as_a_run(tmp_path):
    path = tmp_path / "steps.csv"
    path.write_text(STEPS_HEADER + SINGLE + "mismatch,tt,30\n"
                    + "".join(f"mismatch,tt sample {seed},30\n" for seed in range(1, 41)))
    found = {entry[0]: entry for entry in cost.budget(cost.read_steps(path), 0.3, planned=())}
    assert found["mismatch"][1:4] == (41, pytest.approx(20.5), pytest.approx(10.25))


def test_record_gives_the_room_left(tmp_path):
    rows = cost.read(write(tmp_path, HEADER + "x,tt,100,30.0,300.0\n"))
    text = "\n".join(cost.record_lines(rows, hand_steps(tmp_path)))
    planned = sum(runs * periods * 0.3 / 60 / 2 for _, runs, periods in cost.PLANNED)
    total = 1 + 1.5 + 5 + 1 + 5 + planned
    assert f"The biquad's CI comes to {total:.1f} minutes on two cores by this count, {planned:.1f} of them" in text
    # each phase-2 spec stage at 300 ms a period against the architecture's 67 ms
    blocks = sum(spec * 300 / 67 + faults + other for _, spec, faults, other in cost.PHASE_TWO)
    assert f"| biquad, as above | {total:.1f} | measured and planned |" in text
    verdict = cost.line_verdict(total + blocks)
    assert f"Both phases come to {total + blocks:.1f} minutes on two cores, {verdict}." in text
    assert f"With pytest on one process after signoff it would be {total - 5 + 10:.1f} minutes" in text
    assert "| pytest over both cores, beside signoff | 1 | 10.0 | 5.0 | measured |" in text
    assert "| faults, one after another (one process) |  | 5.0 | 5.0 | measured |" in text
    assert f"took {cost.LAST_CI[1]:.1f} minutes on two cores, where this count gives {total - planned:.1f} minutes" in text


# READING OF THE REDUCED ROW AND THE PHASE-2 BLOCKS

REDUCED_ROW = "build/extracted/biquad.spice (reduced),tt,80,8.0,100.0\n"


@pytest.mark.parametrize("body", [SCHEMATIC_ROW + EXTRACTED_ROW + REDUCED_ROW,
                                  REDUCED_ROW + EXTRACTED_ROW + SCHEMATIC_ROW])
def test_budget_uses_the_reduced_row_in_either_order(tmp_path, body):
    rows = cost.read(write(tmp_path, HEADER + body))
    assert cost.budget_row(rows)["ms_per_period"] == 100.0
    text = "\n".join(cost.record_lines(rows, hand_steps(tmp_path)))
    assert "100 ms a period for build/extracted/biquad.spice (reduced)" in text


def test_reduced_row_of_another_folder_is_not_the_budget_row(tmp_path):
    other = "build/spice/biquad.spice (reduced),tt,80,8.0,100.0\n"
    rows = cost.read(write(tmp_path, HEADER + EXTRACTED_ROW + other))
    assert cost.budget_row(rows)["ms_per_period"] == 400.0


def test_phase_two_blocks_by_hand():
    # at 134 ms a period the spec stage doubles: 14.2 * 2 + 5 + 1
    found = cost.phase_two(0.134, blocks=(("fd", 14.2, 5.0, 1.0), ("csa", 1.0, 1.0, 0.5)))
    assert found[0][0] == "fd" and found[0][1] == pytest.approx(34.4)
    assert found[1][1] == pytest.approx(2 + 1 + 0.5)


@pytest.mark.parametrize("minutes, words", [
    (50.0, "holds the 50-minute line with 0.0 minutes to spare"),
    (50.1, "0.1 minutes over the 50-minute line and 9.9 under the 60-minute limit"),
    (60.0, "10.0 minutes over the 50-minute line and 0.0 under the 60-minute limit"),
    (60.1, "0.1 minutes over the 60-minute limit"),
])
def test_line_verdict_at_and_just_past_each_line(minutes, words):
    assert words in cost.line_verdict(minutes)


def test_tests_left_out_of_the_pytest_step_exist():
    import ast

    for test in cost.MADE_HERE:
        path, name = test.split("::")
        tree = ast.parse((cost.ROOT / path).read_text())
        assert name in {node.name for node in tree.body if isinstance(node, ast.FunctionDef)}, test
        assert f"--deselect {test}" in cost.PYTEST_COMMAND
