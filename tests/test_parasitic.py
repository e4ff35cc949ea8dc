import math

import pytest

from levsab import synthesis
from levsab.analysis import fit, model_7a, parasitic, spice, sweep
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

FF = 1e-15


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("biquad") / "biquad.spice"
    path.write_text(biquad.netlist(biquad.Biquad.from_design()))
    return path


@pytest.fixture
def no_models(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no models\n")
    return path


def printed_run(counts, voltage=0.49):
    """What one deck of the bench would print for the ideal band-pass of counts."""
    count = sweep.period_count(parasitic.PLAN, parasitic.CYCLES)
    plan = fit.tone_plan(parasitic.PLAN, parasitic.CYCLES, sweep.AMPLITUDE_V)
    lead = count - 1 - sum(periods * parasitic.CYCLES for periods in parasitic.PLAN)
    inputs, outputs = fit.synthetic_run(counts, plan, lead_periods=lead)
    printed = {"y_0": sweep.VCM}
    for index in range(1, count):
        printed[f"y_{index}"] = outputs[index - 1] + sweep.VCM
        printed[f"x_{index}"] = inputs[index - 1] + sweep.VCM
    for net in parasitic.NODES:
        printed.update({f"{net}_{index}": voltage for index in range(count)})
    return printed


# LOADED NETLIST

def test_loads_go_inside_the_block(netlist):
    text = parasitic.loaded(netlist.read_text(), {"c_n1": 50 * FF, "g_n2": 50 * FF})
    body = text[text.index(".subckt biquad"):]
    end = body.index(".ends biquad")
    assert "Cparasitic_c_n1 c_n1 vss 5e-14" in body[:end]
    assert "Cparasitic_g_n2 g_n2 vss 5e-14" in body[:end]
    assert text.count("Cparasitic_") == 2


def test_no_load_leaves_the_netlist(netlist):
    assert parasitic.loaded(netlist.read_text(), {}).strip() == netlist.read_text().strip()


def test_wrong_node_name_fails(netlist):
    # ngspice would make c_n9 a new node and read a shift of 0.000%
    with pytest.raises(SimulationError, match="c_n9 not in biquad"):
        parasitic.loaded(netlist.read_text(), {"c_n9": 50 * FF})


def test_node_of_a_subcell_is_not_a_node_of_the_block(netlist):
    # n1 is the PCT cell's own name of the node, which the block calls c_n1
    with pytest.raises(SimulationError, match="n1 not in biquad"):
        parasitic.loaded(netlist.read_text(), {"n1": 50 * FF})


def test_missing_ground_fails(netlist):
    with pytest.raises(SimulationError, match="gnd not in biquad"):
        parasitic.loaded(netlist.read_text(), {"c_n1": 50 * FF}, ground="gnd")


@pytest.mark.parametrize("farads", [0.0, -50 * FF, math.nan, 50])
def test_bad_load_fails(netlist, farads):
    with pytest.raises(SimulationError, match="positive capacitance"):
        parasitic.loaded(netlist.read_text(), {"c_n1": farads})


def test_netlist_without_the_block_fails():
    with pytest.raises(SimulationError, match="biquad"):
        parasitic.loaded(".subckt other a b\nR1 a b 1k\n.ends other\n", {"a": 50 * FF})


def test_block_without_ends_fails():
    with pytest.raises(SimulationError, match="no .ends|no .subckt"):
        spice.subckt_span([".subckt biquad a b", "R1 a b 1k"], "biquad")


def test_ends_of_another_cell_fails():
    with pytest.raises(SimulationError, match="closes"):
        spice.subckt_span([".subckt biquad a b", "R1 a b 1k", ".ends pct_c"], "biquad")


def test_span_skips_cells_before_the_block():
    lines = [".subckt pct_c a b", ".ends pct_c", ".subckt biquad a b", "R1 a b 1k", ".ends biquad"]
    assert spice.subckt_span(lines, "biquad") == (2, 4)


def test_ngspice_sees_the_load_and_the_probe(tmp_path):
    """1 kohm into c_n1 with 1 nF added: 63% of the step after one time constant."""
    text = ".subckt biquad vin vss\nR1 vin c_n1 1k\nR2 c_n1 vss 1e9\n.ends biquad\n"
    path = tmp_path / "loaded.spice"
    path.write_text(parasitic.loaded(text, {"c_n1": 1e-9}))
    deck = "\n".join([
        "* load test", f".include {path}", "Vin vin 0 PULSE(0 1 0 1p 1p 1 2)", "Xdut vin 0 biquad",
        ".control", "set num_threads=1", "tran 10n 2u",
        "meas tran level find v(xdut.c_n1) at=1u", "print level", ".endc", ".end"])
    printed = spice.run(deck + "\n", tmp_path, "load")
    assert printed["level"] == pytest.approx(1 - math.exp(-1), rel=0.01)


# RUNS AND NODE VOLTAGES

def test_node1_run_at_tt_only():
    assert [name for name, _ in parasitic.runs("tt")] == ["base", "both", "node1"]
    assert [name for name, _ in parasitic.runs("ff_hot")] == ["base", "both"]


def test_runs_load_the_nodes_named_by_the_block():
    loads = dict(parasitic.runs("tt"))
    assert loads["base"] == {}
    assert loads["both"] == {net: 50 * FF for net in ("c_n1", "c_n2", "g_n1", "g_n2")}
    assert loads["node1"] == {net: 50 * FF for net in ("c_n1", "g_n1")}


def test_node_voltages_leave_out_the_lead():
    count = 20
    printed = {f"c_n1_{index}": (0.0 if index < sweep.LEAD_PERIODS else 0.4 + 0.01 * (index % 2))
               for index in range(count)}
    voltages = parasitic.node_voltages(printed, count, probes=("c_n1",))
    assert voltages["c_n1"] == pytest.approx(0.405)


def test_missing_node_sample_fails():
    with pytest.raises(SimulationError, match="c_n1_"):
        parasitic.node_voltages({}, 20, probes=("c_n1",))


@pytest.mark.parametrize("first, second", [(0.2, 0.49), (0.49, 0.2)])
def test_least_node_voltage_in_both_orders(first, second):
    assert parasitic.least({"c_n1": first, "g_n1": second}) == 0.2


def test_least_of_nothing_fails():
    with pytest.raises(SimulationError):
        parasitic.least({})


# FIGURES

def test_shift_sense():
    figures = parasitic.shifts({"f0_khz": 80.0, "q": 0.70}, {"f0_khz": 80.4, "q": 0.693})
    assert figures["f0_shift_pct"] == pytest.approx(0.5)
    assert figures["q_shift_pct"] == pytest.approx(-1.0)


def test_node1_prediction_by_hand(netlist):
    """Schematic nodes carry only their 400 fF (two 200 fF units): eq. (3)
    moves C by 800/850, and f0 of (7a) goes nearly as the root of C."""
    predicted = parasitic.node1_prediction(netlist.read_text(), "typical")
    hand = 100 * (math.sqrt(800 / 850) - 1)
    assert predicted == pytest.approx(hand, rel=0.05)
    assert predicted < 0


def test_fault_shift_by_hand():
    """The architecture's case: 100 fF more on node 1 moves the loop gain by
    (450/1000) / (400/900) = 1.0125 between the two runs, f0 by about 0.62%."""
    values = model_7a.biquad_values(
        biquad.netlist(biquad.Biquad.from_design()), "biquad", biquad.MODEL_GROUPS)
    shift = parasitic.fault_shift(values, 400 * FF, 400 * FF, 100 * FF)
    assert shift == pytest.approx(100 * (math.sqrt(1.0125) - 1), rel=0.05)


def test_equal_nodes_without_fault_do_not_move():
    values = model_7a.biquad_values(
        biquad.netlist(biquad.Biquad.from_design()), "biquad", biquad.MODEL_GROUPS)
    assert parasitic.fault_shift(values, 420 * FF, 420 * FF, 0.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("node1, node2", [(410, 400), (400, 410)])
def test_unequal_nodes_in_both_orders(node1, node2):
    """10 fF of imbalance: the share of eq. (3) goes from n2/(n1 + n2) to
    (n2 + 50)/(n1 + n2 + 100), up where node 1 carries more."""
    values = model_7a.biquad_values(
        biquad.netlist(biquad.Biquad.from_design()), "biquad", biquad.MODEL_GROUPS)
    shift = parasitic.fault_shift(values, node1 * FF, node2 * FF, 0.0)
    ratio = ((node2 + 50) / (node1 + node2 + 100)) / (node2 / (node1 + node2))
    assert shift == pytest.approx(100 * (math.sqrt(ratio) - 1), rel=0.05)
    assert (shift > 0) == (node1 > node2)


def test_measure_on_printed_runs(monkeypatch, tmp_path, no_models, netlist):
    """A loaded run whose C is 1% larger reads the f0 shift of the model."""
    counts = dict(synthesis.design().counts)
    larger = dict(counts, C=counts["C"] * 1.01)
    smaller = dict(counts, C=counts["C"] * 0.97)
    printed = {"base": printed_run(counts), "both": printed_run(larger, 0.48), "node1": printed_run(smaller)}
    monkeypatch.setattr(spice, "run", lambda text, workdir, name: printed[name])
    figures = parasitic.measure(no_models, netlist, tmp_path, corner="tt")

    values = {key: float(value) for key, value in counts.items()}
    expected = 100 * (model_7a.model(dict(values, C=values["C"] * 1.01), 2e6)[0]
                      / model_7a.model(values, 2e6)[0] - 1)
    assert figures["f0_shift_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["f0_shift_pct"] > 0
    assert figures["node_v_least"] == pytest.approx(0.48)
    assert figures["c_n1_v"] == pytest.approx(0.48)
    assert figures["node1_f0_shift_pct"] < 0
    assert figures["node1_ratio"] == pytest.approx(
        figures["node1_f0_shift_pct"] / figures["node1_predicted_pct"])
    for name in ("base", "both", "node1"):
        assert (tmp_path / f"{name}.spice").is_file()
    assert "Cparasitic_c_n2" in (tmp_path / "both.spice").read_text()
    assert "Cparasitic_c_n2" not in (tmp_path / "node1.spice").read_text()


def test_measure_away_from_tt_has_no_node1_figures(monkeypatch, tmp_path, no_models, netlist):
    counts = synthesis.design().counts
    monkeypatch.setattr(spice, "run", lambda text, workdir, name: printed_run(counts))
    figures = parasitic.measure(no_models, netlist, tmp_path, corner="ff_hot")
    assert figures["f0_shift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert not any(name.startswith("node1") for name in figures)


def test_measure_without_a_node_probe_fails(monkeypatch, tmp_path, no_models, netlist):
    counts = synthesis.design().counts

    def run(text, workdir, name):
        printed = printed_run(counts)
        return {key: value for key, value in printed.items() if not key.startswith("g_n2_")}

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SimulationError, match="g_n2_"):
        parasitic.measure(no_models, netlist, tmp_path, corner="tt")


def test_measure_without_a_corner_fails(monkeypatch, tmp_path, no_models, netlist):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SimulationError, match="no corner"):
        parasitic.measure(no_models, netlist, tmp_path)


def test_deck_probes_every_node(monkeypatch, tmp_path, no_models, netlist):
    decks = {}

    def run(text, workdir, name):
        decks[name] = text
        return printed_run(synthesis.design().counts)

    monkeypatch.setattr(spice, "run", run)
    parasitic.measure(no_models, netlist, tmp_path, corner="tt")
    count = sweep.period_count(parasitic.PLAN, parasitic.CYCLES)
    for net in parasitic.NODES:
        assert f"meas tran {net}_{count - 1} find v(xdut.{net})" in decks["both"]
    assert f".include {(tmp_path / 'both.spice').resolve()}" in decks["both"]


# COMMAND

def test_command_without_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert parasitic.main([]) == 2


def test_command_without_corner_fails(monkeypatch, netlist):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert parasitic.main(["--netlist", str(netlist)]) == 2


def test_command_fails_on_a_value_that_is_not_a_number(monkeypatch, no_models, netlist, tmp_path, capsys):
    monkeypatch.setattr(parasitic, "measure", lambda *args: {"f0_shift_pct": math.nan})
    assert parasitic.main(["--header", str(no_models), "--netlist", str(netlist), "--corner", "tt",
                           "--workdir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_fails_on_a_wrong_node(monkeypatch, no_models, netlist, tmp_path, capsys):
    monkeypatch.setattr(parasitic, "NODES", ("c_n1", "c_nx"))
    assert parasitic.main(["--header", str(no_models), "--netlist", str(netlist), "--corner", "ff_hot",
                           "--workdir", str(tmp_path)]) == 1
    assert "c_nx not in biquad" in capsys.readouterr().err


# NODE TABLE

def test_node_table_of_the_schematic(netlist, tmp_path):
    path = tmp_path / "nodes.csv"
    assert parasitic.main(["--netlist", str(netlist), "--table", str(path)]) == 0
    assert path.read_text().startswith("# Generated by levsab/analysis/parasitic.py")
    found = parasitic.read_nodes(path)
    assert len(found) == 3 * 4
    # two units on each node of C, six on each node of G
    unit = synthesis.mim_unit_ff(synthesis.mim_side_um(200.0)) * FF
    assert found[("c_n1", "typical")] == pytest.approx(2 * unit, rel=1e-3)
    assert found[("g_n2", "typical")] == pytest.approx(6 * unit, rel=1e-3)
    assert found[("c_n1", "high")] > found[("c_n1", "typical")] > found[("c_n1", "low")]


def test_node_table_of_a_netlist_without_a_node_fails(netlist, tmp_path, capsys):
    text = netlist.read_text().replace(" g_n2 ", " g_nx ")
    path = tmp_path / "renamed.spice"
    path.write_text(text)
    assert parasitic.main(["--netlist", str(path), "--table", str(tmp_path / "nodes.csv")]) == 1
    assert "g_n2" in capsys.readouterr().err


# DESIGN RECORD

def write_nodes(path, total_ff=430.0, drop=None, value=None):
    rows = ["# test table", "net,mim_corner,total_ff"]
    for corner in parasitic.MIM_CORNERS:
        for net in parasitic.NODES:
            if (net, corner) == drop:
                continue
            rows.append(f"{net},{corner},{value if value is not None and net == 'c_n1' else total_ff}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_committed_node_table_reads():
    found = parasitic.read_nodes(parasitic.NODE_TABLE)
    assert len(found) == 12
    assert all(value > 100 * FF for value in found.values())


def test_missing_node_row_fails(tmp_path):
    path = write_nodes(tmp_path / "nodes.csv", drop=("g_n2", "low"))
    with pytest.raises(SimulationError, match="g_n2 at low"):
        parasitic.read_nodes(path)


@pytest.mark.parametrize("value", ["abc", "-5", "nan", ""])
def test_garbled_node_value_fails(tmp_path, value):
    path = write_nodes(tmp_path / "nodes.csv", value=value)
    with pytest.raises(SimulationError):
        parasitic.read_nodes(path)


def test_node_table_without_a_column_fails(tmp_path):
    path = tmp_path / "nodes.csv"
    path.write_text("net,total_ff\nc_n1,400\n")
    with pytest.raises(SimulationError, match="mim_corner"):
        parasitic.read_nodes(path)


def test_missing_node_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no node table"):
        parasitic.read_nodes(tmp_path / "none.csv")


def test_fault_mim_follows_the_corner(tmp_path):
    rows = parasitic.fault_rows(synthesis.design(), parasitic.read_nodes(write_nodes(tmp_path / "nodes.csv")))
    extra = {corner: value for corner, _, _, value, _, _ in rows}
    assert extra["typical"] == pytest.approx(100 * FF, rel=1e-3)
    assert extra["low"] < extra["typical"] < extra["high"]


def test_record_names_the_corners_that_break_the_row(tmp_path):
    lines = parasitic.record_lines(synthesis.design(), write_nodes(tmp_path / "nodes.csv", total_ff=430.0))
    assert "| tt, tt_cold, tt_hot | typical | 430.0 fF | 430.0 fF | 100.0 fF | +0.0000% |" in "\n".join(lines)
    assert any(line.startswith("The fault breaks the row at tt") for line in lines)


def test_record_says_when_no_corner_breaks_the_row(tmp_path):
    # 2 pF on each node: the fault's 100 fF moves f0 by about 0.1%
    lines = parasitic.record_lines(synthesis.design(), write_nodes(tmp_path / "nodes.csv", total_ff=2000.0))
    assert "The fault breaks the row at no corner, so signoff's faults check cannot catch it." in lines
