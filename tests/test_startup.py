import math
from pathlib import Path

import numpy as np
import pytest

from levsab import synthesis
from levsab.analysis import clocks, fit, opamp_ac, spice, startup, sweep, table
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "biquad_ideal.spice"
LATCHED = CASES / "startup_latched.csv"
VCM = startup.VCM
BAND = startup.BAND_V
STEADY = startup.STEADY_V
BURST = startup.BURST_PERIOD
END = startup.burst_end()
COUNT = startup.period_count()
FREE_FROM = 6                           # first period of the free response, input at vcm after the ramp


def trace(settle=12, recover=30, level=VCM, swing=0.3):
    """One probe's samples: outside the band of level before period settle and
    for recover periods after the burst, at level elsewhere, and moved by
    exactly swing at the burst's peaks."""
    values = np.full(COUNT, level)
    values[:settle] = level - 0.2
    values[BURST:END] = level + swing * np.cos(2 * np.pi * np.arange(END - BURST) / startup.BURST_TONE)
    values[END:END + recover] = level + 2 * BAND
    return values


def run(*values, **probes):
    outputs = {probe: trace() for probe in startup.PROBES}
    outputs.update(zip(startup.PROBES, values), **probes)
    return outputs


# PERIODS AND DECK

def test_period_count():
    assert END == 340 and COUNT == 560


def test_deck_ramps_from_zero_without_a_reset(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    ports = spice.subckt_ports(IDEAL.read_text(), biquad.CELL)
    text = startup.deck(header, IDEAL, ports, 1.5, 12, startup.burst_source())
    assert "Vdd vdd 0 PWL(0 0 2000n 1.5)" in text and "Vcm vcm 0 PWL(0 0 2000n 0.5)" in text
    assert "Ibias vdd ibias PWL(0 0 2000n 5e-06)" in text
    assert "_reset" not in text
    assert [line for line in text.splitlines() if line.startswith("tran ")][0].endswith(" uic")
    assert text.count("meas tran vout_") == 12 and text.count("find v(v1) ") == 12


def test_burst_spans_its_periods():
    line = startup.burst_source()
    begin = (sweep.START_NS + BURST * clocks.PERIOD_NS) * 1e-9
    end = (sweep.START_NS + END * clocks.PERIOD_NS) * 1e-9
    assert line.startswith("Bvin vin 0 V = v(vcm) + ")
    assert f"time >= {begin:.9e} && time < {end:.9e}" in line
    assert f"0.5 * sin({2 * math.pi * sweep.FS / 25:.12e}" in line


def test_missing_printed_sample_fails():
    with pytest.raises(SimulationError, match="printed no v1_1"):
        startup.read_outputs({"vout_0": 0.5, "vout_1": 0.5, "v1_0": 0.5}, 2)


# COUNTS

def test_counts_come_out_exactly():
    found = startup.figures(run())
    assert found["startup_periods"] == 12 and found["recover_periods"] == 30
    assert found["burst_swing_v"] == pytest.approx(0.3)


def test_run_inside_the_band_throughout_counts_nothing():
    found = startup.figures(run(trace(0, 0), trace(0, 0)))
    assert found["startup_periods"] == 0 and found["recover_periods"] == 0


@pytest.mark.parametrize("offset, periods", [(1.001 * BAND, 101), (-1.001 * BAND, 101),
                                             (0.999 * BAND, 12), (-0.999 * BAND, 12)])
def test_startup_band_just_past_and_just_inside(offset, periods):
    values = trace()
    values[100] = VCM + offset
    assert startup.figures(run(v1=values))["startup_periods"] == periods


@pytest.mark.parametrize("offset, periods", [(1.001 * BAND, 61), (-1.001 * BAND, 61),
                                             (0.999 * BAND, 30), (-0.999 * BAND, 30)])
def test_recovery_band_just_past_and_just_inside(offset, periods):
    values = trace()
    values[END + 60] = VCM + offset
    assert startup.figures(run(vout=values))["recover_periods"] == periods


@pytest.mark.parametrize("vout_periods, v1_periods", [(12, 17), (17, 12)])
def test_startup_is_the_worse_probe_in_either_order(vout_periods, v1_periods):
    found = startup.figures(run(trace(settle=vout_periods), trace(settle=v1_periods)))
    assert found["startup_periods"] == 17


@pytest.mark.parametrize("vout_periods, v1_periods", [(30, 45), (45, 30)])
def test_recovery_is_the_worse_probe_in_either_order(vout_periods, v1_periods):
    found = startup.figures(run(trace(recover=vout_periods), trace(recover=v1_periods)))
    assert found["recover_periods"] == 45


def test_last_period_that_recovers_passes_and_one_more_fails():
    last = COUNT - END - 1
    assert startup.figures(run(v1=trace(recover=last)))["recover_periods"] == last
    with pytest.raises(SimulationError, match="end of the run"):
        startup.figures(run(v1=trace(recover=last + 1)))


# BASELINE

@pytest.mark.parametrize("probe", startup.PROBES)
def test_baseline_steady_just_past_fails(probe):
    values = trace()
    values[BURST - 5] = VCM + 1.01 * STEADY
    with pytest.raises(SimulationError, match=f"^{probe} before the burst moves by 0.1010 mV"):
        startup.figures(run(**{probe: values}))


@pytest.mark.parametrize("probe", startup.PROBES)
def test_baseline_steady_just_inside_passes(probe):
    values = trace()
    values[BURST - 5] = VCM - 0.99 * STEADY
    assert startup.figures(run(**{probe: values}))["baseline_spread_uv"] == pytest.approx(99.0)


def test_baseline_is_the_last_twenty_periods():
    values = trace()
    values[BURST - startup.BASELINE_PERIODS - 1] = VCM + 0.5 * BAND
    assert startup.figures(run(values))["baseline_spread_uv"] == 0.0
    values[BURST - startup.BASELINE_PERIODS] = VCM + 0.5 * BAND
    with pytest.raises(SimulationError, match="moves by 0.5000 mV"):
        startup.figures(run(values))


@pytest.mark.parametrize("vout_spread, v1_spread", [(40e-6, 70e-6), (70e-6, 40e-6)])
def test_spread_is_the_worse_probe_in_either_order(vout_spread, v1_spread):
    vout, v1 = trace(), trace()
    vout[BURST - 3] += vout_spread
    v1[BURST - 3] += v1_spread
    assert startup.figures(run(vout, v1))["baseline_spread_uv"] == pytest.approx(70.0)


@pytest.mark.parametrize("probe", startup.PROBES)
@pytest.mark.parametrize("sign", [1, -1])
def test_baseline_just_past_50_mv_from_vcm_fails(probe, sign):
    with pytest.raises(SimulationError, match=f"^{probe} before the burst settles .* more than 50 mV from vcm"):
        startup.figures(run(**{probe: trace(level=VCM + sign * 0.0501)}))


@pytest.mark.parametrize("sign", [1, -1])
def test_baseline_just_inside_50_mv_from_vcm_passes(sign):
    found = startup.figures(run(trace(level=VCM + sign * 0.0499), trace(level=VCM - sign * 0.0201)))
    assert found["baseline_vout_mv"] == pytest.approx(sign * 49.9)
    assert found["baseline_v1_mv"] == pytest.approx(-sign * 20.1)


# BURST SWING

@pytest.mark.parametrize("swing", [0.2001, -0.2001])
def test_swing_just_past_the_least_passes(swing):
    assert startup.figures(run(trace(swing=swing)))["burst_swing_v"] == pytest.approx(0.2001)


@pytest.mark.parametrize("swing", [0.1999, -0.1999])
def test_swing_just_short_of_the_least_fails(swing):
    with pytest.raises(SimulationError, match="the burst did not arrive"):
        startup.figures(run(trace(swing=swing)))


# MISSING AND GARBLED RUNS

GARBLED = {
    "short": lambda values: values[:END],
    "nan": lambda values: np.where(np.arange(COUNT) == 50, math.nan, values),
    "text": lambda values: [*values[:50], "rail", *values[51:]],
    "empty": lambda values: [],
    "none": lambda values: None,
}


@pytest.mark.parametrize("probe", startup.PROBES)
def test_missing_probe_fails(probe):
    outputs = run()
    del outputs[probe]
    with pytest.raises(SimulationError, match=f"no samples of {probe}$"):
        startup.figures(outputs)


@pytest.mark.parametrize("probe", startup.PROBES)
@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_probe_fails(probe, garble):
    with pytest.raises(SimulationError, match=f"^{probe}[ :]"):
        startup.figures(run(**{probe: garble(trace())}))


@pytest.mark.parametrize("probe", startup.PROBES)
def test_run_that_ends_outside_the_band_fails(probe):
    values = trace()
    values[-1] = VCM - 1.001 * BAND
    with pytest.raises(SimulationError, match=f"^{probe} after the burst is 0.4990 V at the end of the run"):
        startup.figures(run(**{probe: values}))


def test_latched_run_fails():
    # The record must be there: a missing file fails here rather than skipping the case.
    rows = table.rows(LATCHED, ("period", "vout", "v1"), "latched start-up record")
    assert [int(row["period"]) for row in rows] == list(range(len(rows)))
    outputs = {probe: np.array([float(row[probe]) for row in rows]) for probe in startup.PROBES}
    assert len(rows) > END
    assert all(np.all(values > 1.4) for values in outputs.values())
    with pytest.raises(SimulationError, match="more than 50 mV from vcm"):
        startup.figures(outputs)


# IDEAL BIQUAD AGAINST THE RECURSION

@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup_ideal")
    header = opamp_ac.corner_header("tt", folder)
    ports = sweep.checked_ports(header, IDEAL)
    text = startup.deck(header.resolve(), IDEAL.resolve(), ports, 1.5, COUNT, startup.burst_source())
    opamp_ac.kit_init(folder)
    outputs = startup.read_outputs(spice.run(text, folder, "startup"), COUNT)
    return outputs, startup.figures(outputs)


def burst_samples():
    """The burst against vcm half a period before the end of e of each period."""
    begin = sweep.START_NS + BURST * clocks.PERIOD_NS
    times = np.array(sweep.output_times_ns(COUNT)) - clocks.PERIOD_NS / 2 - begin
    inside = (times >= 0) & (times < (END - BURST) * clocks.PERIOD_NS)
    tone = startup.BURST_TONE * clocks.PERIOD_NS
    return np.where(inside, startup.BURST_AMPLITUDE_V * np.sin(2 * np.pi * times / tone), 0.0)


def band_pass(inputs):
    a1, a2, b1, b2 = fit.coefficients(synthesis.design().counts)
    outputs = np.zeros(len(inputs))
    for n in range(len(inputs)):
        outputs[n] = b1 * inputs[n]
        if n >= 1:
            outputs[n] += a1 * outputs[n - 1] + b2 * inputs[n - 1]
        if n >= 2:
            outputs[n] += a2 * outputs[n - 2]
    return outputs


def free_response(first, second, count):
    a1, a2, _, _ = fit.coefficients(synthesis.design().counts)
    values = [first, second]
    while len(values) < count:
        values.append(a1 * values[-1] + a2 * values[-2])
    return np.array(values)


def test_ideal_biquad_settles_at_vcm(ideal_run):
    _, found = ideal_run
    assert abs(found["baseline_vout_mv"]) < 0.1 and abs(found["baseline_v1_mv"]) < 0.1


def test_ideal_recovery_against_the_recursion(ideal_run):
    outputs, found = ideal_run
    hand = band_pass(burst_samples())
    assert abs(found["recover_periods"] - startup.settle_count(hand[END:], 0.0, "the recursion")) <= 1

    # Compare the samples as well: a factor of 2 moves the count by one period and a swapped sense not at all.
    level = VCM + found["baseline_vout_mv"] / 1e3
    assert np.max(np.abs(outputs["vout"][BURST:] - level - hand[BURST:])) < 5e-3
    assert found["burst_swing_v"] == pytest.approx(np.max(np.abs(hand[BURST:END])), rel=0.01)


def test_ideal_startup_against_the_free_response(ideal_run):
    outputs, found = ideal_run
    level = VCM + found["baseline_vout_mv"] / 1e3
    simulated = outputs["vout"][FREE_FROM:BURST] - level
    hand = free_response(simulated[0], simulated[1], BURST - FREE_FROM)
    counted = FREE_FROM + startup.settle_count(hand, 0.0, "the free response")
    assert abs(found["startup_periods"] - counted) <= 1
    assert np.max(np.abs(simulated - hand)) < STEADY


# START-UP TABLE

TABLE = Path(__file__).parent.parent / "doc" / "startup_table.csv"


def table_rows(**changes):
    rows = [{"corner": corner, "case": case, "settled": "yes", "periods": "40", "vout_v": "0.5038",
             "v1_v": "0.4999", "sum_v": "0.4977", "sum_o_v": "0.4889", "seconds": "10.0"}
            for corner in startup.TABLE_CORNERS for case in startup.CASES]
    rows[-3].update(changes)
    return rows


def write_table(path, rows):
    table.write(path, "test table", startup.TABLE_COLUMNS, rows)
    return path


def test_committed_table_holds_every_case():
    found = startup.read_table(TABLE)
    assert set(found) == {(corner, case) for corner in startup.TABLE_CORNERS for case in startup.CASES}


def test_table_reads_a_latched_row(tmp_path):
    rows = table_rows(settled="no", periods="", vout_v="1.4961", sum_v="0.1939")
    found = startup.read_table(write_table(tmp_path / "table.csv", rows))
    assert found[("ff_hot", "operating_point")]["settled"] == "no"


@pytest.mark.parametrize("changes", [{"settled": "no"}, {"settled": "yes", "periods": ""}, {"settled": "maybe"},
                                     {"periods": "forty"}, {"sum_o_v": "rail"}, {"corner": "nokit_corner"},
                                     {"case": "vin_middle"}])
def test_garbled_table_row_fails(tmp_path, changes):
    with pytest.raises(SimulationError):
        startup.read_table(write_table(tmp_path / "table.csv", table_rows(**changes)))


def test_table_without_a_case_fails(tmp_path):
    with pytest.raises(SimulationError, match="no row for ff_hot operating_point"):
        startup.read_table(write_table(tmp_path / "table.csv", table_rows()[:-3] + table_rows()[-2:]))


def test_table_with_a_row_twice_fails(tmp_path):
    rows = table_rows()
    with pytest.raises(SimulationError, match="there twice"):
        startup.read_table(write_table(tmp_path / "table.csv", rows + rows[-1:]))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no start-up table"):
        startup.read_table(tmp_path / "absent.csv")


# CASES OF THE TABLE

def case_outputs(vout, v1, count=100, sum_level=0.4977):
    return {"vout": np.asarray(vout, dtype=float), "v1": np.asarray(v1, dtype=float), "sum": np.full(count, sum_level)}


def test_case_that_settles_counts_from_its_first_period():
    vout = np.full(100, 0.5038)
    vout[:60] = 0.9
    found = startup.case_figures(case_outputs(vout, np.full(100, 0.4999)), 48)
    assert found["settled"] == "yes" and found["periods"] == 12
    assert found["vout"] == pytest.approx(0.5038) and found["sum"] == pytest.approx(0.4977)


@pytest.mark.parametrize("late", ["vout", "v1"])
def test_case_count_is_the_later_probe_either_way(late):
    levels = {"vout": np.full(100, 0.5038), "v1": np.full(100, 0.4999)}
    levels["vout"][:55] = 0.9
    levels["v1"][:55] = 0.1
    levels[late][:70] = 0.9
    found = startup.case_figures(case_outputs(levels["vout"], levels["v1"]), 48)
    assert found["periods"] == 22


def test_case_at_the_rail_is_not_settled():
    found = startup.case_figures(case_outputs(np.full(100, 1.4961), np.full(100, 1.496), sum_level=0.1939), 0)
    assert found["settled"] == "no" and found["periods"] is None and found["vout"] == pytest.approx(1.4961)


def test_case_that_still_moves_is_not_settled():
    vout = np.full(100, 0.5038)
    vout[-1] += 1.01 * STEADY
    assert startup.case_figures(case_outputs(vout, np.full(100, 0.4999)), 0)["settled"] == "no"


def test_unknown_case_fails():
    with pytest.raises(SimulationError, match="unknown start-up case"):
        startup.case_run("vin_middle")


def test_rail_steps_hold_vin_for_their_periods():
    count, source, reset_ns, first = startup.case_run("vin_high")
    assert count == startup.STEP_LEAD + startup.STEP_PERIODS + startup.STEP_AFTER
    assert first == startup.STEP_LEAD + startup.STEP_PERIODS and reset_ns == sweep.RESET_NS
    begin = (sweep.START_NS + startup.STEP_LEAD * clocks.PERIOD_NS) * 1e-9
    end = begin + startup.STEP_PERIODS * clocks.PERIOD_NS * 1e-9
    assert f"(time >= {begin:.9e} && time < {end:.9e}) ? 1.5 : v(vcm)" in source
    assert "? 0 : v(vcm)" in startup.case_run("vin_low")[1]
    assert startup.case_run("operating_point")[2] is None
