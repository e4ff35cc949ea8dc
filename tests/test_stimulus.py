import pytest

from levsab.analysis import stimulus, sweep
from levsab.analysis.spice import SimulationError

HEADER = ",".join(stimulus.COLUMNS) + "\n"


def write(tmp_path, text):
    path = tmp_path / "stimulus.csv"
    path.write_text(text)
    return path


def row(corner, name, plan, cycles, f0_diff=0.0, q_diff=0.0):
    periods = sweep.period_count(plan, cycles)
    return {"corner": corner, "stimulus": name, "plan": tuple(plan), "cycles": cycles, "periods": periods,
            "f0_khz": 80.0, "q": 0.7, "f0_diff_pct": f0_diff, "q_diff_pct": q_diff, "seconds": 1.0}


def every_corner(name, plan, cycles, f0_diff=0.0, q_diff=0.0):
    return [row(corner, name, plan, cycles, f0_diff, q_diff) for corner in stimulus.CORNERS]


# COMMITTED TABLE

def test_committed_table_holds_the_sweep_plan():
    rows = [entry for entry in stimulus.read(stimulus.TABLE)
            if entry["plan"] == sweep.PLAN and entry["cycles"] == sweep.CYCLES]
    assert sorted(entry["corner"] for entry in rows) == sorted(stimulus.CORNERS)
    for entry in rows:
        assert abs(entry["f0_diff_pct"]) <= stimulus.F0_BOUND_PCT
        assert abs(entry["q_diff_pct"]) <= stimulus.Q_BOUND_PCT
        assert entry["periods"] == sweep.period_count()


def test_sweep_plan_is_the_shortest_that_holds():
    assert stimulus.shortest(stimulus.read(stimulus.TABLE)) == (sweep.PLAN, sweep.CYCLES, sweep.period_count())


def test_committed_table_has_the_long_sweep_at_every_corner():
    rows = stimulus.read(stimulus.TABLE)
    long = {entry["corner"]: entry for entry in rows if entry["stimulus"] == stimulus.LONG}
    assert set(long) == set(stimulus.CORNERS)
    for entry in long.values():
        assert (entry["plan"], entry["cycles"], entry["periods"]) == (sweep.LONG_PLAN, sweep.LONG_CYCLES, 319)
        assert entry["f0_diff_pct"] == 0 and entry["q_diff_pct"] == 0


def test_committed_differences_follow_the_figures():
    rows = stimulus.read(stimulus.TABLE)
    long = {entry["corner"]: entry for entry in rows if entry["stimulus"] == stimulus.LONG}
    for entry in rows:
        reference = long[entry["corner"]]
        assert entry["f0_diff_pct"] == pytest.approx(100 * (entry["f0_khz"] / reference["f0_khz"] - 1), abs=2e-4)
        assert entry["q_diff_pct"] == pytest.approx(100 * (entry["q"] / reference["q"] - 1), abs=2e-3)


# BOUNDS AND CHOICE

@pytest.mark.parametrize("f0_diff, q_diff, expected", [
    (0.05, 0.2, True), (-0.05, -0.2, True),
    (0.0501, 0.0, False), (-0.0501, 0.0, False),
    (0.0, 0.2001, False), (0.0, -0.2001, False),
])
def test_bounds_at_and_just_past_each_limit(f0_diff, q_diff, expected):
    assert stimulus.holds({"f0_diff_pct": f0_diff, "q_diff_pct": q_diff}) is expected


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_of_two_that_hold_in_either_order(order):
    four = every_corner("four", (40, 25, 16, 12), 1, 0.02, 0.01)
    six = every_corner("six", (50, 32, 25, 20, 16, 12), 1, 0.01, 0.05)
    rows = (four + six)[::order]
    assert stimulus.shortest(rows) == ((40, 25, 16, 12), 1, 102)


def test_shorter_stimulus_past_a_bound_at_one_corner_is_passed_over():
    three = every_corner("three", (25, 16, 12), 1)
    three[-1]["f0_diff_pct"] = 0.0634
    four = every_corner("four", (40, 25, 16, 12), 1)
    assert stimulus.shortest(three + four) == ((40, 25, 16, 12), 1, 102)


def test_stimulus_without_a_corner_is_passed_over():
    three = every_corner("three", (25, 16, 12), 1)[:-1]
    four = every_corner("four", (40, 25, 16, 12), 1)
    assert stimulus.shortest(three + four)[2] == 102


def test_long_sweep_is_never_chosen():
    rows = every_corner(stimulus.LONG, sweep.LONG_PLAN, sweep.LONG_CYCLES)
    with pytest.raises(SimulationError, match="no stimulus holds"):
        stimulus.shortest(rows)


def test_no_stimulus_that_holds_fails():
    with pytest.raises(SimulationError, match="no stimulus holds"):
        stimulus.shortest(every_corner("four", (40, 25, 16, 12), 1, q_diff=0.3))


# DIFFERENCES BY HAND

def test_differences_by_hand():
    long = dict(row("tt", stimulus.LONG, sweep.LONG_PLAN, 2), f0_khz=80.0, q=0.70)
    short = dict(row("tt", "four", (40, 25, 16, 12), 1), f0_khz=79.96, q=0.7014)
    found = stimulus.differences([short, long])
    # 79.96 against 80 is -0.05%; 0.7014 against 0.70 is +0.2%
    assert found[0]["f0_diff_pct"] == pytest.approx(-0.05)
    assert found[0]["q_diff_pct"] == pytest.approx(0.2)
    assert found[1]["f0_diff_pct"] == 0 and found[1]["q_diff_pct"] == 0


def test_differences_without_a_long_sweep_fail():
    with pytest.raises(SimulationError, match="no long sweep at ss_cold"):
        stimulus.differences([row("ss_cold", "four", (40, 25, 16, 12), 1)])


def test_two_long_sweeps_at_a_corner_fail():
    long = row("tt", stimulus.LONG, sweep.LONG_PLAN, 2)
    with pytest.raises(SimulationError, match="two long sweeps"):
        stimulus.differences([long, dict(long)])


# TABLE FILE

def test_table_reads_back(tmp_path):
    rows = stimulus.differences([dict(row("tt", stimulus.LONG, sweep.LONG_PLAN, 2), f0_khz=79.8309, q=0.69985),
                                 dict(row("tt", "four_one", (40, 25, 16, 12), 1), f0_khz=79.8103, q=0.69976)])
    path = tmp_path / "table.csv"
    stimulus.write(path, rows, "test")
    assert path.read_text().startswith("# Generated by levsab/analysis/stimulus.py (test)")
    found = stimulus.read(path)
    assert found[1]["plan"] == (40, 25, 16, 12) and found[1]["periods"] == 102
    assert found[1]["f0_diff_pct"] == pytest.approx(-0.0258, abs=1e-4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no stimulus table"):
        stimulus.read(tmp_path / "none.csv")


@pytest.mark.parametrize("text, message", [
    ("corner,stimulus,plan\ntt,long,50\n", "no column"),
    (HEADER + "tt,four_one,40 25 x 12,1,102,79.81,0.6998,-0.0258,-0.0119,26.2\n", "garbled row"),
    (HEADER + "tt,four_one,40 25 16 12,1,102,79.81,0.6998,,-0.0119,26.2\n", "garbled row"),
    (HEADER + "tt,four_one,40 25 16 12,1,102,79.81\n", "garbled row"),
    (HEADER + "tt,four_one,,1,102,79.81,0.6998,-0.0258,-0.0119,26.2\n", "garbled row"),
    (HEADER, "no rows"),
])
def test_bad_table_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        stimulus.read(write(tmp_path, text))


# RUN WITH A STAND-IN FOR THE SWEEP

def test_run_passes_the_plan_to_the_sweep(monkeypatch, tmp_path):
    seen = {}

    def stand_in(header, netlist, workdir, corner=None, plan=None, cycles=None):
        seen.update(header=header, workdir=workdir, corner=corner, plan=plan, cycles=cycles)
        return {"f0_khz": 79.81, "q": 0.6998}

    monkeypatch.setattr(sweep, "measure", stand_in)
    found = stimulus.run(("ss_cold", "four_one", (40, 25, 16, 12), 1, "biquad.spice", str(tmp_path)))
    assert seen["corner"] == "ss_cold" and seen["plan"] == (40, 25, 16, 12) and seen["cycles"] == 1
    assert seen["workdir"] == tmp_path / "ss_cold" / "four_one"
    assert seen["header"].read_text().startswith("* ss_cold")
    assert found["periods"] == 102 and found["plan"] == (40, 25, 16, 12) and found["f0_khz"] == 79.81
