import math

import numpy as np
import pytest

from levsab import finite_gain, synthesis
from levsab.analysis import clocks, dc_level, fit, model_7a, opamp_ac, spice, sweep
from levsab.analysis.spice import Corner, SimulationError
from levsab.blocks import biquad, opamp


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


def printed_run(count=None, offset=0.0, idd=105e-6, counts=None):
    """What the sweep deck would print for the ideal band-pass of the design counts."""
    count = count or sweep.period_count()
    plan = fit.tone_plan(sweep.PLAN, sweep.CYCLES, sweep.AMPLITUDE_V)
    lead = count - 1 - sum(periods * sweep.CYCLES for periods in sweep.PLAN)
    inputs, outputs = fit.synthetic_run(counts or synthesis.design().counts, plan, lead_periods=lead, offset=offset)
    printed = {"y_0": sweep.VCM, "idd_a": idd}
    for index in range(1, count):
        printed[f"y_{index}"] = outputs[index - 1] + sweep.VCM
        printed[f"x_{index}"] = inputs[index - 1] + sweep.VCM
    return printed


# STIMULUS AND SAMPLE TIMES

def test_tones_back_to_back():
    found = sweep.tones()
    assert [periods for _, periods, _ in found] == list(sweep.PLAN)
    assert found[0][0] == sweep.LEAD_PERIODS
    for (first, _, length), (following, _, _) in zip(found, found[1:]):
        assert following == first + length
    assert sum(length for _, _, length in found) == 93
    assert sweep.period_count() == sweep.LEAD_PERIODS + 93 + 1 == 102
    assert sweep.period_count(sweep.LONG_PLAN, sweep.LONG_CYCLES) == 319


@pytest.mark.parametrize("plan", [(50, 3), (50, 4.5), (True,), ()])
def test_bad_tone_plan_fails(plan):
    with pytest.raises(SimulationError):
        sweep.tones(plan)


def test_shortest_tone_passes():
    sweep.tones((4,))


def test_input_source_tones():
    line = sweep.input_source()
    assert line.startswith("Bvin vin 0 V = 0.5 + ")
    for first, periods, length in sweep.tones():
        begin = (sweep.START_NS + first * clocks.PERIOD_NS) * 1e-9
        assert f"time >= {begin:.9e}" in line
        assert f"sin({2 * math.pi * sweep.FS / periods:.12e}" in line


def test_input_is_read_where_pct_g_lets_go():
    """x(n - 1/2) at the falling edge of the advanced o of the period before,
    5 ns before o ends; y(n) at the end of e."""
    count = 5
    inputs, outputs = sweep.input_times_ns(count), sweep.output_times_ns(count)
    assert len(inputs) == count - 1
    for period, (x_time, y_time) in enumerate(zip(inputs, outputs[1:]), start=1):
        o_fall = clocks.fall_ns("o", period - 1, start_ns=sweep.START_NS)
        assert o_fall - x_time == pytest.approx(clocks.ADVANCE_NS - clocks.EDGE_NS / 2)
        assert y_time == pytest.approx(sweep.START_NS + period * clocks.PERIOD_NS + clocks.EDGE_NS + clocks.PHASE_NS)
        assert y_time - x_time == pytest.approx(254.5)


def test_deck_measures_every_sample(netlist, no_models):
    ports = spice.subckt_ports(netlist.read_text(), sweep.CELL)
    text = sweep.deck(no_models, netlist, ports, 1.5, 12, sweep.input_source())
    assert text.count("meas tran y_") == 12
    assert text.count("meas tran x_") == 11
    assert "Vclk_e_reset" in text and "print idd_a" in text
    assert "Xdut vin vout v1 vcm ibias e e_b ea ea_b o o_b oa oa_b vdd vss biquad" in text


# READING THE RUN

def test_samples_against_vcm():
    inputs, outputs = sweep.samples({"y_0": 0.5, "y_1": 0.6, "y_2": 0.4, "x_1": 0.45, "x_2": 0.55}, 3)
    assert list(outputs) == pytest.approx([0.1, -0.1])
    assert list(inputs) == pytest.approx([-0.05, 0.05])


@pytest.mark.parametrize("missing", ["y_2", "x_1"])
def test_missing_sample_fails(missing):
    printed = {"y_0": 0.5, "y_1": 0.6, "y_2": 0.4, "x_1": 0.45, "x_2": 0.55}
    del printed[missing]
    with pytest.raises(SimulationError, match=missing):
        sweep.samples(printed, 3)


def test_fit_of_the_ideal_run():
    inputs, outputs = sweep.samples(printed_run(), sweep.period_count())
    figures = sweep.fitted_figures(inputs, outputs)
    f0, q = model_7a.model({key: float(value) for key, value in synthesis.design().counts.items()}, sweep.FS)
    assert figures["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-4)
    assert figures["q"] == pytest.approx(q, rel=5e-4)
    assert figures["gain_f0"] == pytest.approx(1.008, abs=0.001)
    assert figures["gain_dc"] < 1e-6


def test_offset_gives_the_dc_level():
    inputs, outputs = sweep.samples(printed_run(offset=1e-3), sweep.period_count())
    figures = sweep.fitted_figures(inputs, outputs)
    a1, a2, *_ = fit.coefficients(synthesis.design().counts)
    assert figures["v2_dc_mv"] == pytest.approx(1.0 / (1 - a1 - a2), rel=1e-6)


# OUTPUT RANGE OF THE FIT'S WINDOW

def railed(index, value):
    """The ideal run with Vout at value in sample index of sweep.samples."""
    inputs, outputs = sweep.samples(printed_run(), sweep.period_count())
    outputs = outputs.copy()
    outputs[index] = value - sweep.VCM
    return inputs, outputs


def test_one_rail_sample_in_the_window_fails():
    # the positive rail in the last period of the window
    with pytest.raises(fit.FitError, match="1.4960 V .* period"):
        sweep.fitted_figures(*railed(-1, 1.496))


@pytest.mark.parametrize("value", [0.1 - 1e-4, 0.9 + 1e-4, math.nan])
def test_just_past_either_end_of_the_range_fails(value):
    with pytest.raises(fit.FitError, match="outside the 0.1 to 0.9 V"):
        sweep.fitted_figures(*railed(sweep.SKIP_PERIODS + 10, value))


@pytest.mark.parametrize("value", [0.1, 0.9])
def test_either_end_of_the_range_passes(value):
    sweep.check_range(railed(sweep.SKIP_PERIODS + 10, value)[1])


def test_rail_sample_before_the_window_is_left_out():
    # the reset's own transient, in the periods that the fit skips
    figures = sweep.fitted_figures(*railed(sweep.SKIP_PERIODS - 1, 1.496))
    ideal = sweep.fitted_figures(*sweep.samples(printed_run(), sweep.period_count()))
    assert figures["f0_khz"] == ideal["f0_khz"]


def test_period_of_the_rail_sample_is_named():
    # outputs[n] is y(n + 1), so sample SKIP_PERIODS + 4 is period SKIP_PERIODS + 5
    with pytest.raises(fit.FitError, match=f"in period {sweep.SKIP_PERIODS + 5},"):
        sweep.check_range(railed(sweep.SKIP_PERIODS + 4, 0.0)[1])


def test_garbled_outputs_fail_the_range_check():
    with pytest.raises(fit.FitError, match="not a sequence of numbers"):
        sweep.check_range(["0.1", "rail", "0.2", "0.3", "0.4"])


def test_too_few_samples_fail():
    count = sweep.SKIP_PERIODS + fit.UNKNOWNS * fit.ROWS_PER_UNKNOWN + fit.FIRST_ROW
    inputs, outputs = sweep.samples(printed_run(), sweep.period_count())
    sweep.fitted_figures(inputs[:count], outputs[:count])
    with pytest.raises(fit.FitError):
        sweep.fitted_figures(inputs[:count - 1], outputs[:count - 1])


# MODEL AND FINITE GAIN

def test_model_on_the_design_netlist_gives_the_record(netlist):
    figures = sweep.model_figures(netlist.read_text())
    result = synthesis.design()
    assert figures["f0_model_khz"] == pytest.approx(result.f0 / 1e3, rel=1e-6)
    assert figures["q_model"] == pytest.approx(result.q, rel=1e-6)


def test_model_fails_on_a_missing_group_net(netlist):
    text = netlist.read_text().replace(" f_out ", " f_far ")
    with pytest.raises(model_7a.ModelError, match="f_out"):
        sweep.model_figures(text)


def test_finite_gain_prediction_of_each_corner():
    for corner, opamp in finite_gain.read_corners(finite_gain.CORNERS_CSV):
        figures = sweep.finite_gain_figures(corner)
        prediction = finite_gain.predict(synthesis.design(), opamp)
        assert figures["f0_finite_gain_khz"] == pytest.approx(prediction.f0 / 1e3)
        assert figures["q_finite_gain"] == pytest.approx(prediction.q)
    first, second = sweep.finite_gain_figures("tt"), sweep.finite_gain_figures("ff_hot")
    assert first["q_finite_gain"] != second["q_finite_gain"]


def test_finite_gain_of_an_unknown_corner_fails():
    with pytest.raises(finite_gain.ModelError, match="nokit_corner"):
        sweep.finite_gain_figures("nokit_corner")


@pytest.mark.parametrize("corner, passives", [("tt", "typical"), ("ss_cold", "high"), ("ff_hot", "low")])
def test_mim_corner_follows_the_passives(corner, passives):
    assert sweep.mim_corner(corner) == passives


def test_unknown_mim_corner_fails():
    with pytest.raises(SimulationError, match="no corner"):
        sweep.mim_corner("slow")


# MEASUREMENT WITH A STAND-IN FOR NGSPICE

def test_measure_on_a_printed_run(monkeypatch, tmp_path, no_models, netlist):
    monkeypatch.setattr(spice, "run", lambda *args: printed_run())
    figures = sweep.measure(no_models, netlist, tmp_path, corner="tt")
    assert figures["idd_ua"] == pytest.approx(105)
    assert figures["f0_khz"] == pytest.approx(figures["f0_model_khz"], rel=1e-4)
    assert set(figures) >= {"f0_khz", "q", "idd_ua", "gain_dc", "gain_f0", "f0_model_khz", "q_model",
                            "f0_finite_gain_khz", "q_finite_gain"}


def test_measure_without_supply_current_fails(monkeypatch, tmp_path, no_models, netlist):
    printed = printed_run()
    del printed["idd_a"]
    monkeypatch.setattr(spice, "run", lambda *args: printed)
    with pytest.raises(SimulationError, match="idd_a"):
        sweep.measure(no_models, netlist, tmp_path, corner="tt")


def test_measure_without_a_corner_fails(monkeypatch, tmp_path, no_models, netlist):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SimulationError, match="no corner"):
        sweep.measure(no_models, netlist, tmp_path)


def test_missing_port_fails(tmp_path, no_models, netlist):
    text = netlist.read_text().replace(".subckt biquad vin vout v1", ".subckt biquad vin vout")
    path = tmp_path / "short.spice"
    path.write_text(text)
    with pytest.raises(SimulationError, match="v1"):
        sweep.checked_ports(no_models, path)


def test_missing_netlist_fails(tmp_path, no_models):
    with pytest.raises(SimulationError, match="no netlist"):
        sweep.checked_ports(no_models, tmp_path / "none.spice")


def test_command_fails_on_a_value_that_is_not_a_number(monkeypatch, no_models, netlist, tmp_path, capsys):
    monkeypatch.setattr(sweep, "measure", lambda *args: {"f0_khz": math.nan})
    assert sweep.main(["--header", str(no_models), "--netlist", str(netlist), "--workdir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_without_inputs_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sweep.main([]) == 2


# DC LEVELS

def test_dc_levels_average_the_last_periods():
    printed = {}
    for index in range(dc_level.PERIODS - dc_level.AVERAGED, dc_level.PERIODS):
        printed[f"y_{index}"] = 0.52 + (0.002 if index % 2 else -0.002)
        printed[f"v1_{index}"] = 0.47
    v1, v2 = dc_level.levels(printed)
    assert v1 == pytest.approx(-0.03)
    assert v2 == pytest.approx(0.02)


def test_dc_level_missing_sample_fails():
    with pytest.raises(SimulationError, match="y_"):
        dc_level.levels({})


def test_dc_deck_reads_v1_at_the_end_of_o(netlist, no_models):
    ports = spice.subckt_ports(netlist.read_text(), sweep.CELL)
    text = dc_level.deck(no_models, netlist, ports, 1.5)
    last = dc_level.PERIODS - 1
    time = clocks.fall_ns("o", last, start_ns=sweep.START_NS) * 1e-9
    assert f"meas tran v1_{last} find v(vout) at={time:.9e}" in text
    assert "Vin vin 0 0.5" in text
    assert text.index(f"meas tran v1_{last}") < text.index(".endc")


# SECOND SIMULATIONS AT TT

def test_short_run_against_the_op_amp_and_the_dc_bench(netlist, tmp_path, monkeypatch):
    """The supply current is the op-amp's own with the 5 uA reference, and
    the DC level that the fit's offset gives is the one that the DC bench reads."""
    header = tmp_path / "header.spice"
    header.write_text(Corner("tt", "tt", 27).header())
    opamp_netlist = tmp_path / "opamp.spice"
    opamp_netlist.write_text(opamp.netlist(opamp.OpAmp()))
    alone = opamp_ac.measure(header, opamp_netlist, tmp_path / "opamp")

    monkeypatch.setattr(sweep, "PLAN", (25, 16, 12))
    monkeypatch.setattr(sweep, "CYCLES", 1)
    monkeypatch.setattr(sweep, "finite_gain_figures", lambda corner: {})
    figures = sweep.measure(header, netlist, tmp_path / "sweep", corner="tt")
    levels = dc_level.measure(header, netlist, tmp_path / "dc")

    assert figures["idd_ua"] == pytest.approx(alone["idd_ua"], rel=0.01)
    assert figures["v2_dc_mv"] == pytest.approx(levels["v2_offset_mv"], abs=0.5)


def test_model_errors_by_hand():
    # 79.2 kHz against 80.0 is -1.0%; Q 0.69 against 0.70 is -1.43%
    found = sweep.model_errors({"f0_khz": 79.2, "f0_model_khz": 80.0, "q": 0.69, "q_model": 0.70})
    assert found["f0_model_error_pct"] == pytest.approx(-1.0)
    assert found["q_model_error_pct"] == pytest.approx(-1.0 / 0.70)


def test_model_errors_keep_their_sense():
    # a fit above the model reads positive, below it negative, for both figures
    high = sweep.model_errors({"f0_khz": 81.0, "f0_model_khz": 80.0, "q": 0.60, "q_model": 0.70})
    assert high["f0_model_error_pct"] > 0 > high["q_model_error_pct"]


def test_model_errors_need_both_figures():
    with pytest.raises(KeyError):
        sweep.model_errors({"f0_khz": 79.2, "q": 0.69, "q_model": 0.70})
