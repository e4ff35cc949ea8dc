import math
from pathlib import Path

import numpy as np
import pytest

from levsab.analysis import opamp_ac, opamp_step, spice
from levsab.analysis.spice import Corner, SimulationError
from levsab.blocks import opamp

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("opamp")
    header = folder / "header.spice"
    header.write_text(Corner("tt", "tt", 27).header())
    netlist = folder / "opamp.spice"
    netlist.write_text(opamp.netlist(opamp.OpAmp()))
    return header, netlist, folder


@pytest.fixture
def no_models(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no models\n")
    return path


def printed_levels(start_up=0.3, final_up=0.7, sample_up=0.7008, start_down=0.7, final_down=0.3,
                   sample_down=0.2996, drift_up=0.0005, drift_down=-0.0001):
    return {
        "start_up": start_up, "final_up": final_up, "at0_up": sample_up,
        "dead_start_up": sample_up, "dead_end_up": sample_up + drift_up,
        "start_down": start_down, "final_down": final_down, "at0_down": sample_down,
        "dead_start_down": sample_down, "dead_end_down": sample_down + drift_down,
    }


# SETTLING AGAINST exp(-2 pi beta f_u t) AT TT

def test_small_step_against_one_pole_loop(schematic):
    """A 40 mV step keeps the pair linear. beta counts the op-amp's own input
    capacitance and f_u is the open-loop crossing with the loop load, both
    from opamp_ac on the same netlist."""
    header, netlist, folder = schematic
    open_loop = opamp_ac.measure(header, netlist, folder / "ac")
    beta = opamp_step.feedback_factor(open_loop["cin_ff"] * 1e-15)
    tau_ns = 1e9 / (2 * math.pi * beta * open_loop["gbw_mhz"] * 1e6)
    early, late = 20.0, 60.0
    results = opamp_step.run_steps(header, netlist, folder / "step", step_v=0.04, at_ns=(early, late))
    for name, result in results.items():
        first, second = (abs(error) for error in result["errors"])
        measured_ns = (late - early) / math.log(first / second)
        # The second pole and the nulling doublet slow the loop; nothing makes it much faster.
        assert 0.8 <= measured_ns / tau_ns <= 1.6, name
        assert 0.7 <= first / math.exp(-early / tau_ns) <= 1.5, name


# DEAD-ZONE DRIFT AGAINST THE INTEGRATOR BY HAND

def test_dead_drift_against_an_integrator(tmp_path, no_models):
    """With an integrator op-amp and no input capacitance, inn sits
    beta (final - out) below vcm in e. Once the summing switch opens, X and Y
    tie inn to out, which moves on by beta times the remaining error with a
    time constant of 1 / (2 pi f_u)."""
    unity_hz = 8e6
    results = opamp_step.run_steps(no_models, CASES / "opamp_integrator.spice", tmp_path)
    beta = opamp_step.feedback_factor()
    tau_e = 1e9 / (2 * math.pi * beta * unity_hz)
    tau_d = 1e9 / (2 * math.pi * unity_hz)
    start, sample, dead_start, dead_end, end = opamp_step.timeline()
    open_ns = sample + opamp_step.EDGE_NS * (1.5 - 0.55) / 1.5        # e through vt - vh of phase_switch
    for name, result in results.items():
        assert result["errors"][0] == pytest.approx(-math.exp(-opamp_step.PHASE_NS / tau_e), rel=0.05), name
        remaining = -result["errors"][0] * result["step"] * math.exp(-(open_ns - sample) / tau_e)
        hand = beta * remaining * (math.exp(-(dead_start - open_ns) / tau_d) - math.exp(-(dead_end - open_ns) / tau_d))
        assert result["drift"] == pytest.approx(hand, rel=0.05), name
        assert result["drift"] * result["step"] > 0, name


# POST-PROCESSING

def test_errors_from_levels():
    results = opamp_step.step_errors(printed_levels())
    assert results["up"]["step"] == pytest.approx(0.4)
    assert results["up"]["errors"] == [pytest.approx(0.002)]
    assert results["down"]["errors"] == [pytest.approx(0.001)]
    assert results["up"]["drift"] == pytest.approx(0.0005)
    assert results["down"]["drift"] == pytest.approx(-0.0001)


@pytest.mark.parametrize("up, down", [(0.7008, 0.2996), (0.7002, 0.2992)])
def test_worst_direction_in_both_orders(monkeypatch, tmp_path, no_models, schematic, up, down):
    monkeypatch.setattr(spice, "run", lambda *args: printed_levels(sample_up=up, sample_down=down,
                                                                   drift_up=-0.0003, drift_down=0.0007))
    figures = opamp_step.measure(no_models, schematic[1], tmp_path)
    errors = {"up": 100 * abs(up - 0.7) / 0.4, "down": 100 * abs(down - 0.3) / 0.4}
    assert figures["settle_error_up_pct"] == pytest.approx(errors["up"])
    assert figures["settle_error_down_pct"] == pytest.approx(errors["down"])
    assert figures["settle_error_pct"] == pytest.approx(max(errors.values()))
    assert figures["dead_drift_mv"] == pytest.approx(0.7)
    assert figures["dead_drift_up_mv"] == pytest.approx(0.3)
    assert figures["settle_error_large_pct"] == pytest.approx(max(errors.values()))
    assert figures["dead_drift_large_down_mv"] == pytest.approx(0.7)


def test_worst_drift_in_both_orders():
    assert opamp_step.worst({"up": -0.3, "down": 0.2}) == 0.3
    assert opamp_step.worst({"up": 0.2, "down": -0.3}) == 0.3
    with pytest.raises(SimulationError):
        opamp_step.worst({})


def test_step_size_limits():
    low = opamp_step.STEP_V * (1 - opamp_step.STEP_TOLERANCE)
    high = opamp_step.STEP_V * (1 + opamp_step.STEP_TOLERANCE)
    for size in (low + 1e-6, high - 1e-6):
        opamp_step.step_errors(printed_levels(final_up=0.3 + size, sample_up=0.3 + size))
    for size in (low - 1e-6, high + 1e-6):
        with pytest.raises(SimulationError, match="up step"):
            opamp_step.step_errors(printed_levels(final_up=0.3 + size, sample_up=0.3 + size))


def test_step_the_wrong_way_fails():
    with pytest.raises(SimulationError, match="down step"):
        opamp_step.step_errors(printed_levels(start_down=0.3, final_down=0.7, sample_down=0.7))


def test_missing_level_fails():
    levels = printed_levels()
    del levels["dead_end_down"]
    with pytest.raises(SimulationError, match="dead_end_down"):
        opamp_step.step_errors(levels)


# LOOP AND TIMING

def test_loop_load_and_feedback_factor():
    feedback, dump, back, hold, fixed = opamp_step.loop_capacitors()
    summing = dump + back + hold
    assert feedback == pytest.approx(2e-12)
    assert summing == pytest.approx(3.2e-12)
    assert fixed + feedback * summing / (feedback + summing) + hold == pytest.approx(opamp_step.LOAD_F)
    assert opamp_step.feedback_factor() == pytest.approx(0.3846, abs=1e-4)
    assert opamp_step.feedback_factor(260e-15) == pytest.approx(2 / 5.46, abs=1e-4)


def pwl(text):
    words = text.removeprefix("PWL(").removesuffix(")").split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    return lambda time: np.interp(time, times, levels)


def test_phase_and_dead_zones():
    start, sample, dead_start, dead_end, end = opamp_step.timeline()
    assert sample - start == pytest.approx(229.0)
    assert dead_end - dead_start == pytest.approx(opamp_step.DEAD_NS)
    control = pwl(opamp_step.phase_control(1.5))
    for time in (start - opamp_step.DEAD_NS - opamp_step.EDGE_NS - 1, start + opamp_step.EDGE_NS, sample,
                 dead_end + opamp_step.EDGE_NS, end):
        assert control(time) == pytest.approx(1.5), time
    for time in (start - opamp_step.DEAD_NS, start - 0.001, dead_start, dead_end - 0.001):
        assert control(time) == pytest.approx(0.0), time


def test_plate_falls_to_raise_the_output():
    start = opamp_step.START_NS
    swing = opamp_step.STEP_V * opamp_step.FEEDBACK_UNITS / opamp_step.DUMP_UNITS
    for name, sign in opamp_step.DIRECTIONS:
        plate = pwl(opamp_step.plate_source(sign, opamp_step.STEP_V))
        assert plate(0) == pytest.approx(opamp_step.VCM)
        assert plate(start) - plate(0) == pytest.approx(sign * swing / 2)
        assert plate(start + opamp_step.EDGE_NS) - plate(start) == pytest.approx(-sign * swing)


# BAD INPUTS

def test_missing_header_fails(tmp_path, schematic):
    with pytest.raises(SimulationError, match="no model header"):
        opamp_step.measure(tmp_path / "absent.spice", schematic[1], tmp_path / "run")


def test_missing_netlist_fails(tmp_path, no_models):
    with pytest.raises(SimulationError, match="no netlist"):
        opamp_step.measure(no_models, tmp_path / "absent.spice", tmp_path / "run")


def test_missing_port_fails(tmp_path, no_models):
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(opamp.netlist(opamp.OpAmp()).replace(" inn out", " inm out", 1))
    with pytest.raises(SimulationError, match="inn"):
        opamp_step.measure(no_models, netlist, tmp_path / "run")


def test_command_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert opamp_step.main([]) == 2


def test_command_fails_on_bad_netlist(tmp_path, no_models, capsys):
    netlist = tmp_path / "opamp.spice"
    netlist.write_text("* empty\n")
    assert opamp_step.main(["--header", str(no_models), "--netlist", str(netlist),
                            "--workdir", str(tmp_path / "run")]) == 1
    assert "no .subckt opamp" in capsys.readouterr().err
