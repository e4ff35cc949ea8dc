import math
from pathlib import Path

import pytest

from levsab.analysis import crossings, mismatch, opamp_ac, pct_cancel, table
from levsab.analysis.crossings import Crossing
from levsab.analysis.spice import SimulationError

# include order of the header that signoff writes for its ff_hot corner (ff, 85 C, passives low)
SIGNOFF_FF_HOT = [
    "continuous/parameters_fet_ff.spice", "continuous/parameters_res_low.spice",
    "continuous/parameters_cap_low.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/ff.spice", "corners/ff/specialized_cells.spice",
    "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice",
]


def includes(text):
    return [line.split("combined/", 1)[1] for line in text.splitlines() if line.startswith(".include")]


def test_header_matches_signoff_corner():
    text = Crossing("ff_hot", "ff", 85, "low").header()
    assert includes(text) == SIGNOFF_FF_HOT
    assert ".temp 85" in text


def test_typical_passives_use_nominal_files():
    names = includes(Crossing("sf_cold", "sf", -40, "typical").header())
    assert "continuous/parameters_cap_nom.spice" in names
    assert "rescap/res_typical__cap_typical.spice" in names
    assert "continuous/parameters_fet_sf.spice" in names


@pytest.mark.parametrize("fields", [
    {"process": "xx"}, {"passives": "nominal"}, {"temperature": 86}, {"temperature": -41}])
def test_bad_crossing_fails(fields):
    values = {"name": "bad", "process": "ss", "temperature": 27, "passives": "low", **fields}
    with pytest.raises(ValueError):
        Crossing(**values)


def test_unknown_kit_fails():
    with pytest.raises(SimulationError, match="nokit"):
        crossings.CROSSINGS[0].header(kit="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        crossings.CROSSINGS[0].header()


def test_crossings_pair_transistors_against_passives():
    by_name = {crossing.name: crossing for crossing in crossings.CROSSINGS}
    assert by_name["ss_cold_passives_low"].passives == "low"
    assert by_name["ff_hot_passives_high"].passives == "high"
    assert {crossing.process for crossing in crossings.CROSSINGS} >= {"sf", "fs"}


# STAND-IN BENCHES

MET = {
    "pct_cancel": {"charge_error_pct": 0.01, "shift_both_pct": 0.0, "shift_node1_ratio": 1.0, "cp_mismatch_ff": 0.5},
    "opamp_ac": {"dc_gain_db": 70.0, "gbw_mhz": 20.0, "pm_deg": 70.0, "idd_ua": 90.0, "dc_gain_low_db": 65.0,
                 "dc_gain_high_db": 65.0, "flicker_corner_khz": 10.0, "noise_white_nv": 12.0},
    "mismatch": {"f0_khz": 80.0, "q": 0.7071, "offset_mv": 1.0, "vout_dc_mv": 2.0, "idd_ua": 120.0},
}


@pytest.fixture
def benches(monkeypatch):
    """Stand-ins for the three benches that record what each was given and
    return MET, changed by figures[bench]. The header names its crossing."""
    calls, figures = [], {}

    def stand_in(bench):
        def measure(header, netlist, workdir, vdd=1.5):
            calls.append({"bench": bench, "header": Path(header), "header_text": Path(header).read_text(),
                          "netlist": netlist, "workdir": Path(workdir), "vdd": vdd})
            return {**MET[bench], **figures.get(bench, {})}
        return measure

    monkeypatch.setattr(Crossing, "header", lambda self, vdd=1.5, kit="sky130A": f"* {self.name}\n")
    monkeypatch.setattr(pct_cancel, "measure", stand_in("pct_cancel"))
    monkeypatch.setattr(opamp_ac, "measure", stand_in("opamp_ac"))
    monkeypatch.setattr(mismatch, "measure", stand_in("mismatch"))
    return calls, figures


def test_every_bench_runs_in_its_own_folder_under_its_crossing(tmp_path, benches):
    calls, _ = benches
    results, errors = crossings.run_crossings(tmp_path)
    assert errors == []
    assert len(calls) == len(crossings.CROSSINGS) * len(crossings.BENCHES)
    expected = {(crossing.name, label) for crossing in crossings.CROSSINGS for label in crossings.BENCHES}
    found = set()
    for call in calls:
        crossing, label = call["workdir"].relative_to(tmp_path).parts
        found.add((crossing, label))
        assert call["header"] == tmp_path / crossing / "header.spice"
        assert call["header_text"] == f"* {crossing}\n"
        assert call["bench"] == crossings.BENCHES[label][0].__name__.rsplit(".", 1)[1]
        assert call["vdd"] == crossings.VDD
    assert found == expected


def test_netlists_go_to_their_benches(tmp_path, benches):
    calls, _ = benches
    crossings.run_crossings(tmp_path)
    netlists = {(call["bench"], call["netlist"]) for call in calls}
    assert netlists == {("pct_cancel", "build/extracted/pct.spice"), ("pct_cancel", "build/spice/pct.spice"),
                        ("opamp_ac", "build/extracted/opamp.spice"), ("mismatch", "build/extracted/biquad.spice")}


def test_rows_in_a_fixed_order(tmp_path, benches):
    results, _ = crossings.run_crossings(tmp_path)
    names = [row for _, (_, _, rows) in crossings.BENCHES.items() for row in rows]
    assert [(row["crossing"], row["row"]) for row in results] == [
        (crossing.name, name) for crossing in crossings.CROSSINGS for name in names]
    assert all(row["met"] for row in results)


def test_side_by_side_keeps_the_order(tmp_path, benches):
    one, _ = crossings.run_crossings(tmp_path / "one")
    three, _ = crossings.run_crossings(tmp_path / "three", jobs=3)
    assert three == one


def test_supply_current_reads_the_mismatch_bench(tmp_path, benches):
    _, figures = benches
    figures["mismatch"] = {"idd_ua": 151.0}
    figures["opamp_ac"] = {"idd_ua": 100.0}
    results, _ = crossings.run_crossings(tmp_path, crossings=crossings.CROSSINGS[:1])
    rows = {(row["bench"], row["row"]): row for row in results}
    assert rows["biquad", "supply_current"]["value"] == 151.0
    assert not rows["biquad", "supply_current"]["met"]
    assert rows["opamp", "opamp_current"]["met"]


def test_missed_row_exits_1(tmp_path, benches, capsys):
    _, figures = benches
    figures["mismatch"] = {"f0_khz": 82.0}
    assert crossings.main(["--workdir", str(tmp_path)]) == 1
    assert "| ss_cold_passives_low | biquad | f0_khz | 82 | 78.4 to 81.6 | NO |" in capsys.readouterr().out


def test_all_met_exits_0_and_writes_the_table(tmp_path, benches):
    path = tmp_path / "crossings.csv"
    assert crossings.main(["--workdir", str(tmp_path / "work"), "--table", str(path)]) == 0
    first = path.read_text().splitlines()[0]
    assert first.startswith("# Generated by levsab/analysis/crossings.py (python3 -m levsab.analysis.crossings"
                            f" --workdir {tmp_path / 'work'} --table {path})")
    rows = table.rows(path, crossings.COLUMNS, "crossing table")
    assert len(rows) == len(crossings.CROSSINGS) * (2 * 4 + 7 + 3)
    assert rows[0] == {"crossing": "ss_cold_passives_low", "bench": "pct_extracted", "row": "pct_charge",
                       "figure": "charge_error_pct", "value": "0.01", "min": "-0.2", "max": "0.2", "met": "yes"}


# LIMITS FROM SIGNOFF/BIQUAD.TOML

def real_limit(name):
    return crossings.limit(crossings.spec_rows(), name)


def test_node_match_limit_from_the_configuration():
    figure, low, high = real_limit("pct_node_match")
    assert figure == "cp_mismatch_ff"
    assert crossings.met(-1.5, low, high)
    assert not crossings.met(-2.05, low, high)


def test_rows_of_both_files_are_read():
    assert real_limit("f0_mismatch") == ("f0_khz", 78.4, 81.6)
    assert real_limit("supply_current") == ("idd_ua", -math.inf, 150.0)
    assert real_limit("opamp_gain") == ("dc_gain_db", 60.0, math.inf)


@pytest.mark.parametrize("name, value, expected", [
    ("f0_mismatch", 78.4, True),
    ("f0_mismatch", math.nextafter(78.4, 0), False),
    ("f0_mismatch", 81.6, True),
    ("f0_mismatch", math.nextafter(81.6, 100), False),
    ("opamp_gain", 60.0, True),
    ("opamp_gain", math.nextafter(60.0, 0), False),
    ("opamp_gain", 1e9, True),
    ("opamp_current", 110.0, True),
    ("opamp_current", math.nextafter(110.0, 200), False),
    ("opamp_current", -1e9, True),
])
def test_limits_hold_at_both_edges(name, value, expected):
    figure, low, high = real_limit(name)
    assert crossings.met(value, low, high) is expected
    row = crossings.judged("sf_hot", "bench", {figure: value}, [(name, figure, low, high)])[0]
    assert row["met"] is expected


def test_row_without_bounds_fails():
    with pytest.raises(SimulationError, match="neither min nor max"):
        real_limit("f0_model")


def test_missing_row_fails():
    with pytest.raises(SimulationError, match="no row nosuchrow"):
        real_limit("nosuchrow")


def configuration(tmp_path, text, limits=None):
    folder = tmp_path / "signoff"
    folder.mkdir()
    if limits is not None:
        (folder / "test.limits.toml").write_text(limits)
    path = folder / "test.toml"
    path.write_text(text)
    return path


ROW = '[[spec]]\nname = "{name}"\nfigure = "bench.{figure}"\n{bounds}\n'


def test_one_sided_rows_of_a_configuration(tmp_path):
    path = configuration(tmp_path, 'include = "signoff/test.limits.toml"\n'
                         + ROW.format(name="ceiling", figure="b", bounds="max = 5"),
                         ROW.format(name="floor", figure="a", bounds="min = 2"))
    rows = crossings.spec_rows(path)
    assert crossings.limit(rows, "floor") == ("a", 2.0, math.inf)
    assert crossings.limit(rows, "ceiling") == ("b", -math.inf, 5.0)


@pytest.mark.parametrize("text, limits, message", [
    ('include = "signoff/none.limits.toml"\n', None, "none.limits.toml, which is not there"),
    ("[[spec]\nname = ", None, "test.toml"),
    ('include = "signoff/test.limits.toml"\n', "[[spec]]\nname = \n", "test.limits.toml"),
])
def test_bad_configuration_fails(tmp_path, text, limits, message):
    with pytest.raises(SimulationError, match=message):
        crossings.spec_rows(configuration(tmp_path, text, limits))


@pytest.mark.parametrize("bounds, message", [
    ("", "neither min nor max"), ('min = "low"', "not a number"), ("min = 3\nmax = 1", "over max")])
def test_bad_row_fails(tmp_path, bounds, message):
    rows = crossings.spec_rows(configuration(tmp_path, ROW.format(name="row", figure="a", bounds=bounds)))
    with pytest.raises(SimulationError, match=message):
        crossings.limit(rows, "row")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SimulationError, match="no configuration"):
        crossings.spec_rows(tmp_path / "none.toml")


def test_missing_row_fails_before_any_run(tmp_path, benches):
    calls, _ = benches
    path = configuration(tmp_path, ROW.format(name="pct_charge", figure="charge_error_pct", bounds="max = 1"))
    with pytest.raises(SimulationError, match="no row pct_both_nodes"):
        crossings.run_crossings(tmp_path / "work", config=path)
    assert calls == []
    assert crossings.main(["--workdir", str(tmp_path / "work"), "--config", str(path)]) == 1


# FIGURES THE BENCH DID NOT PRINT

def test_figure_not_printed_fails():
    with pytest.raises(SimulationError, match="printed no idd_ua for the row supply_current"):
        crossings.judged("sf_hot", "biquad", {"f0_khz": 80.0}, [("supply_current", "idd_ua", -math.inf, 150.0)])


def test_figure_not_a_number_fails():
    with pytest.raises(SimulationError, match="not a number"):
        crossings.judged("sf_hot", "biquad", {"q": math.nan}, [("q_mismatch", "q", 0.6, 0.8)])


def test_figure_not_printed_exits_1_without_a_table(tmp_path, monkeypatch, benches, capsys):
    def short(header, netlist, workdir, vdd=1.5):
        return {"f0_khz": 80.0, "q": 0.7071}

    monkeypatch.setattr(mismatch, "measure", short)
    results, errors = crossings.run_crossings(tmp_path / "work")
    assert len(errors) == len(crossings.CROSSINGS)
    assert "biquad at sf_cold printed no idd_ua" in errors[2]
    path = tmp_path / "crossings.csv"
    assert crossings.main(["--workdir", str(tmp_path / "work"), "--table", str(path)]) == 1
    assert not path.exists()
    assert "printed no idd_ua" in capsys.readouterr().err


def test_failed_run_exits_1(tmp_path, monkeypatch, benches, capsys):
    def failed(header, netlist, workdir, vdd=1.5):
        raise SimulationError("ngspice failed")

    monkeypatch.setattr(opamp_ac, "measure", failed)
    assert crossings.main(["--workdir", str(tmp_path)]) == 1
    assert "opamp at fs_hot: ngspice failed" in capsys.readouterr().err


def test_crossing_header_draws_no_mismatch():
    assert ".param MC_MM_SWITCH=0" in crossings.CROSSINGS[0].header(crossings.VDD).splitlines()
