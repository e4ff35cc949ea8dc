import math
from pathlib import Path

import pytest

from levsab.analysis import clocks, pct_cancel, spice
from levsab.analysis.spice import SimulationError

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "pct_ideal.spice"


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no models\n")
    return path


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("ideal")
    header = workdir / "header.spice"
    header.write_text("* no models\n")
    return pct_cancel.measure(header, IDEAL, workdir)


# IDEAL PCT AGAINST EQ. (3)

def eq3(ca, cb, cp1, cp2):
    return ca * (cb + cp2) / (ca + cb + cp1 + cp2)


def test_capacitances_read_back(ideal):
    assert ideal["ca_ff"] == pytest.approx(400, rel=1e-4)
    assert ideal["cb_ff"] == pytest.approx(400, rel=1e-4)
    assert ideal["cp1_ff"] == pytest.approx(20, abs=0.01)
    assert ideal["cp2_ff"] == pytest.approx(26, abs=0.01)
    assert ideal["cp_mismatch_ff"] == pytest.approx(-6, abs=0.01)


def test_charge_against_hand_calculation(ideal):
    expected = 100 * (eq3(400, 400, 20, 26) / 200 - 1)
    assert expected == pytest.approx(0.7092, abs=1e-4)
    assert ideal["charge_error_pct"] == pytest.approx(expected, abs=0.005)


def test_both_nodes_loaded(ideal):
    expected = 100 * (eq3(400, 400, 70, 76) / eq3(400, 400, 20, 26) - 1)
    assert ideal["shift_both_pct"] == pytest.approx(expected, abs=0.005)


def test_node1_loaded_against_prediction(ideal):
    expected = 100 * (eq3(400, 400, 120, 26) / eq3(400, 400, 20, 26) - 1)
    assert ideal["shift_node1_predicted_pct"] == pytest.approx(expected, abs=1e-3)
    assert ideal["shift_node1_pct"] == pytest.approx(expected, abs=0.01)
    assert ideal["shift_node1_ratio"] == pytest.approx(1.0, abs=0.002)


def test_offset_near_zero_with_ideal_switches(ideal):
    assert abs(ideal["offset_fc"]) < 0.01


def test_wiring_sums(ideal):
    assert ideal["cp1_wiring_ff"] == pytest.approx(420)
    assert ideal["cp2_wiring_ff"] == pytest.approx(426)


# BAD INPUTS

def test_missing_net_fails(tmp_path, header):
    broken = tmp_path / "pct.spice"
    broken.write_text(IDEAL.read_text().replace(" n2 sum", " node2 sum", 1))
    with pytest.raises(SimulationError, match="n2"):
        pct_cancel.measure(header, broken, tmp_path / "run")


def test_missing_cell_fails(tmp_path, header):
    broken = tmp_path / "pct.spice"
    broken.write_text(IDEAL.read_text().replace(".subckt pct", ".subckt other"))
    with pytest.raises(SimulationError, match="no .subckt pct"):
        pct_cancel.measure(header, broken, tmp_path / "run")


def test_garbled_capacitor_fails(tmp_path, header):
    broken = tmp_path / "pct.spice"
    broken.write_text(IDEAL.read_text().replace("Cp1 n1 vss 20f", "Cp1 n1 vss twenty"))
    with pytest.raises(SimulationError):
        pct_cancel.measure(header, broken, tmp_path / "run")


def test_missing_netlist_fails(tmp_path, header):
    with pytest.raises(SimulationError, match="no netlist"):
        pct_cancel.measure(header, tmp_path / "absent.spice", tmp_path / "run")


def test_missing_header_fails(tmp_path):
    with pytest.raises(SimulationError, match="no model header"):
        pct_cancel.measure(tmp_path / "absent.spice", IDEAL, tmp_path / "run")


def test_relative_header_is_found(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* no models\n")
    monkeypatch.chdir(tmp_path)
    figures = pct_cancel.measure("header.spice", IDEAL, tmp_path / "run")
    assert figures["ca_ff"] == pytest.approx(400, rel=1e-4)


def test_command_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert pct_cancel.main([]) == 2


def test_command_fails_on_bad_netlist(tmp_path, header, capsys):
    broken = tmp_path / "pct.spice"
    broken.write_text("* empty\n")
    assert pct_cancel.main(["--header", str(header), "--netlist", str(broken),
                            "--workdir", str(tmp_path / "run")]) == 1
    assert "no .subckt pct" in capsys.readouterr().err


# PARTS

def test_charges_from_integrator_levels():
    # output falls 20 mV a period: 40 fC into the summing node with 2 pF
    figures = {f"{name}_{k}": 0.5 - 0.02 * k for name, *_ in pct_cancel.CASES
               for k in range(pct_cancel.PERIODS)}
    charges = pct_cancel.charges_per_period(figures)
    assert charges["base_up"] == pytest.approx(40e-15)


def test_charges_need_every_level():
    with pytest.raises(SimulationError, match="base_up_0"):
        pct_cancel.charges_per_period({})


def test_sample_times_fall_in_the_dead_zone():
    for period, time in enumerate(pct_cancel.sample_times_ns()):
        dump_end = clocks.fall_ns("o", period, start_ns=pct_cancel.SAMPLE_AT_NS) + clocks.EDGE_NS
        next_sample = clocks.rise_ns("e", pct_cancel.SAMPLE_AT_NS) + (period + 1) * clocks.PERIOD_NS
        assert dump_end <= time <= next_sample


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.3p", 3e-13), ("c=4f", 4e-15)])
def test_spice_values(text, value):
    assert pct_cancel.spice_value(text) == pytest.approx(value)


def test_instance_by_port_name():
    line = spice.instance("a", "pct", ["x", "y"], {"y": "net_y", "x": "net_x"})
    assert line == "Xa net_x net_y pct"
    with pytest.raises(SimulationError, match="no port z"):
        spice.instance("a", "pct", ["x"], {"x": "1", "z": "2"})
    with pytest.raises(SimulationError, match="no net given"):
        spice.instance("a", "pct", ["x", "y"], {"x": "1"})


def test_ports_with_continuation():
    text = ".subckt pct a b\n+ c d\n.ends\n"
    assert spice.subckt_ports(text, "pct") == ["a", "b", "c", "d"]


def test_join_opens_before_the_input_switch():
    sources = {line.split()[0]: line for line in pct_cancel.clock_sources(1.5)}

    def falls_at(name):
        words = sources[name].replace("PULSE(", "").replace(")", "").split()
        delay, rise, width = (float(words[index].rstrip("n")) for index in (5, 6, 8))
        return delay + rise + width

    assert falls_at("Vclk_join") + clocks.ADVANCE_NS == pytest.approx(falls_at("Vclk_sample"))
    assert falls_at("Vclk_join_b") + clocks.ADVANCE_NS == pytest.approx(falls_at("Vclk_sample_b"))
    assert falls_at("Vclk_join") < falls_at("Vclk_sample")
