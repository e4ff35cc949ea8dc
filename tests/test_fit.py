import math

import numpy as np
import pytest

from levsab import synthesis
from levsab.analysis import fit
from levsab.analysis.fit import FitError

FS = 2e6
SETTLE_PERIODS = 200            # pole radius 0.837 per period, so 200 periods leave about 1e-15


@pytest.fixture(scope="module")
def record():
    return synthesis.design()


@pytest.fixture(scope="module")
def exact_poles(record):
    counts = record.counts
    a, b, c, d, f = (counts[key] for key in "ABCDF")
    roots = np.roots([d * (b + f), -(2 * d * b + d * f - a * c), d * b])
    s = FS * np.log(roots[np.argmax(roots.imag)])
    return abs(s) / (2 * math.pi), abs(s) / (2 * abs(s.real))


def errors_pct(result, exact_poles):
    f0, q = fit.pole_pair(result.a1, result.a2, FS)
    return 100 * (f0 / exact_poles[0] - 1), 100 * (q / exact_poles[1] - 1)


@pytest.fixture(scope="module")
def sweep(record):
    inputs, outputs = fit.synthetic_run(record.counts, fit.tone_plan())
    return fit.fit_difference_equation(inputs, outputs)


# SIX-TONE SWEEP

def test_sweep_length(record):
    inputs, outputs = fit.synthetic_run(record.counts, fit.tone_plan(), lead_periods=20)
    assert len(inputs) == len(outputs) == 20 + 2 * (50 + 32 + 25 + 20 + 16 + 12)


def test_fit_recovers_poles_of_counts(sweep, exact_poles):
    f0_error, q_error = errors_pct(sweep, exact_poles)
    assert exact_poles[0] == pytest.approx(80.069e3, rel=1e-5)
    assert abs(f0_error) < 0.01
    assert abs(q_error) < 0.05
    assert abs(sweep.b1 + sweep.b2) < 1e-9 * abs(sweep.b1)
    assert sweep.samples == 328
    assert sweep.residual_rms < 1e-12


def test_fit_recovers_added_offset(record, exact_poles):
    inputs, outputs = fit.synthetic_run(record.counts, fit.tone_plan(), offset=0.01)
    result = fit.fit_difference_equation(inputs, outputs)
    f0_error, q_error = errors_pct(result, exact_poles)
    assert result.offset == pytest.approx(0.01, rel=1e-6)
    assert abs(f0_error) < 0.01
    assert abs(q_error) < 0.05


def test_inputs_sampled_in_e_miss_q_by_more_than_005_pct(record, exact_poles):
    inputs, outputs = fit.synthetic_run(record.counts, fit.tone_plan(), sample_phase="e")
    _, q_error = errors_pct(fit.fit_difference_equation(inputs, outputs), exact_poles)
    assert abs(q_error) > 0.05


def test_input_read_5ns_late_misses_q_by_more_than_005_pct(record, exact_poles):
    inputs, outputs = fit.synthetic_run(record.counts, fit.tone_plan(), input_delay_s=5e-9)
    _, q_error = errors_pct(fit.fit_difference_equation(inputs, outputs), exact_poles)
    assert q_error > 0.05
    assert q_error == pytest.approx(0.52, abs=0.05)


# GAIN

def test_gain_at_f0_is_record_peak(sweep, record):
    assert record.peak_gain == pytest.approx(1.008, abs=5e-4)
    assert fit.gain(sweep, record.f0, FS) == pytest.approx(record.peak_gain, rel=0.01)


def test_dc_gain_of_bandpass_is_small(sweep):
    assert fit.dc_gain(sweep) < 0.05


def test_gain_takes_arrays(sweep):
    values = fit.gain(sweep, np.array([0.0, 80e3, 1e6]), FS)
    assert values.shape == (3,)
    assert values[0] == pytest.approx(fit.dc_gain(sweep), abs=1e-12)


def test_dc_gain_fails_on_pole_at_dc():
    result = fit.FitResult(a1=1.5, a2=-0.5, b1=1.0, b2=0.0, offset=0.0, residual_rms=0.0, samples=20)
    with pytest.raises(FitError):
        fit.dc_gain(result)


# SECOND METHOD

def settled_gains(counts, periods):
    gains = []
    for count in periods:
        settle_cycles = math.ceil(SETTLE_PERIODS / count)
        plan = fit.tone_plan(periods=(count,), cycles=settle_cycles + 4)
        inputs, outputs = fit.synthetic_run(counts, plan, lead_periods=0)
        start = settle_cycles * count
        gains.append(fit.tone_gain(inputs[start:], outputs[start:], count))
    return gains


def test_second_method_agrees_with_difference_equation(record, sweep):
    periods = (50, 32, 25, 20, 16, 12)
    levy = fit.fit_complex_gains([FS / count for count in periods], settled_gains(record.counts, periods), FS)
    f0_sweep, q_sweep = fit.pole_pair(sweep.a1, sweep.a2, FS)
    f0_levy, q_levy = fit.pole_pair(levy.a1, levy.a2, FS)
    assert f0_levy == pytest.approx(f0_sweep, rel=0.005)
    assert q_levy == pytest.approx(q_sweep, rel=0.005)
    assert levy.offset == 0.0
    assert levy.samples == 12


def test_tone_gain_against_fitted_response(record, sweep):
    measured = settled_gains(record.counts, (25,))[0]
    assert abs(measured) == pytest.approx(fit.gain(sweep, FS / 25, FS), rel=1e-6)


def test_levy_fit_of_three_tones_is_exact():
    truth = fit.FitResult(a1=1.6, a2=-0.7, b1=-0.3, b2=0.3, offset=0.0, residual_rms=0.0, samples=0)
    frequencies = np.array([50e3, 80e3, 125e3])
    inverse = np.exp(-2j * np.pi * frequencies / FS)
    gains = (truth.b1 + truth.b2 * inverse) / (1 - truth.a1 * inverse - truth.a2 * inverse ** 2)
    result = fit.fit_complex_gains(frequencies, gains, FS)
    assert (result.a1, result.a2, result.b1, result.b2) == pytest.approx((1.6, -0.7, -0.3, 0.3), abs=1e-9)


# POLE PAIR

def test_pole_pair_hand_case():
    # roots +-j exp(-pi/2), so s T = -pi/2 + j pi/2
    f0, q = fit.pole_pair(0.0, -math.exp(-math.pi), FS)
    assert f0 == pytest.approx(FS / (2 * math.sqrt(2)), rel=1e-12)
    assert q == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_pole_pair_of_mapped_target():
    s = 2 * math.pi * 80e3 * complex(-1 / (2 * 0.7071), math.sqrt(1 - 1 / (4 * 0.7071 ** 2)))
    root = np.exp(s / FS)
    f0, q = fit.pole_pair(2 * root.real, -abs(root) ** 2, FS)
    assert f0 == pytest.approx(80e3, rel=1e-9)
    assert q == pytest.approx(0.7071, rel=1e-9)


def test_pole_pair_just_complex_passes_and_double_root_fails():
    a1 = 1.6
    _, q = fit.pole_pair(a1, -a1 ** 2 / 4 - 1e-6, FS)
    assert 0.5 < q < 0.51
    with pytest.raises(FitError, match="real"):
        fit.pole_pair(a1, -a1 ** 2 / 4, FS)


def test_pole_pair_real_roots_fail():
    with pytest.raises(FitError, match="real"):
        fit.pole_pair(1.5, -0.5, FS)
    with pytest.raises(FitError, match="real"):
        fit.pole_pair(0.2, 0.3, FS)


def test_pole_pair_on_unit_circle_fails_and_just_inside_passes():
    fit.pole_pair(1.6, -(1 - 1e-6), FS)
    with pytest.raises(FitError, match="unit circle"):
        fit.pole_pair(1.6, -1.0, FS)
    with pytest.raises(FitError, match="unit circle"):
        fit.pole_pair(1.6, -1.01, FS)


def test_pole_pair_garbled_arguments_fail():
    for arguments in ((float("nan"), -0.7, FS), (1.6, -0.7, 0.0), (1.6, "-0.7", FS)):
        with pytest.raises(FitError):
            fit.pole_pair(*arguments)


# DIFFERENCE-EQUATION FAILURES

@pytest.fixture(scope="module")
def short_run(record):
    return fit.synthetic_run(record.counts, fit.tone_plan(), lead_periods=0)


def test_fit_at_row_limit_passes_and_below_fails(short_run, exact_poles):
    inputs, outputs = short_run
    result = fit.fit_difference_equation(inputs[:22], outputs[:22])
    assert result.samples == 20
    assert abs(errors_pct(result, exact_poles)[1]) < 0.05
    with pytest.raises(FitError, match="rows"):
        fit.fit_difference_equation(inputs[:21], outputs[:21])


def test_fit_fails_on_nan(short_run):
    inputs, outputs = (np.array(values) for values in short_run)
    inputs[100] = np.nan
    with pytest.raises(FitError, match=r"inputs\[100\]"):
        fit.fit_difference_equation(inputs, outputs)
    inputs, outputs = (np.array(values) for values in short_run)
    outputs[7] = np.inf
    with pytest.raises(FitError, match=r"outputs\[7\]"):
        fit.fit_difference_equation(inputs, outputs)


def test_fit_fails_on_unequal_lengths_either_way(short_run):
    inputs, outputs = short_run
    with pytest.raises(FitError, match="values"):
        fit.fit_difference_equation(inputs[:-1], outputs)
    with pytest.raises(FitError, match="values"):
        fit.fit_difference_equation(inputs, outputs[:-1])


def test_fit_fails_on_constant_input(short_run):
    _, outputs = short_run
    for level in (0.5, 0.0):
        with pytest.raises(FitError, match="rank"):
            fit.fit_difference_equation(np.full(len(outputs), level), outputs)


def test_fit_fails_on_garbled_input():
    with pytest.raises(FitError):
        fit.fit_difference_equation(["0.1"] * 10 + ["x"] * 20, np.zeros(30))
    with pytest.raises(FitError):
        fit.fit_difference_equation(np.zeros((30, 2)), np.zeros((30, 2)))


# SECOND-METHOD FAILURES

@pytest.fixture(scope="module")
def settled_tone(record):
    plan = fit.tone_plan(periods=(20,), cycles=14)
    inputs, outputs = fit.synthetic_run(record.counts, plan, lead_periods=0)
    return inputs[SETTLE_PERIODS:], outputs[SETTLE_PERIODS:]


def test_tone_gain_at_one_cycle_passes_and_below_fails(settled_tone):
    inputs, outputs = settled_tone
    full = fit.tone_gain(inputs, outputs, 20)
    assert fit.tone_gain(inputs[:20], outputs[:20], 20) == pytest.approx(full, rel=1e-9)
    with pytest.raises(FitError, match="samples"):
        fit.tone_gain(inputs[:19], outputs[:19], 20)


def test_tone_gain_fails_on_garbled_input(settled_tone):
    inputs, outputs = (np.array(values) for values in settled_tone)
    with pytest.raises(FitError, match="values"):
        fit.tone_gain(inputs[:-1], outputs, 20)
    with pytest.raises(FitError, match="values"):
        fit.tone_gain(inputs, outputs[:-1], 20)
    with pytest.raises(FitError, match="no tone"):
        fit.tone_gain(np.full(len(outputs), 0.5), outputs, 20)
    with pytest.raises(FitError, match="above 2"):
        fit.tone_gain(inputs, outputs, 2)
    outputs[3] = np.nan
    with pytest.raises(FitError, match=r"outputs\[3\]"):
        fit.tone_gain(inputs, outputs, 20)


def test_levy_fit_at_three_tones_passes_and_two_fail(record):
    gains = settled_gains(record.counts, (32, 25, 20))
    frequencies = [FS / 32, FS / 25, FS / 20]
    fit.fit_complex_gains(frequencies, gains, FS)
    with pytest.raises(FitError, match="tones"):
        fit.fit_complex_gains(frequencies[:2], gains[:2], FS)


def test_levy_fit_fails_on_garbled_input(record):
    gains = settled_gains(record.counts, (32, 25, 20))
    frequencies = [FS / 32, FS / 25, FS / 20]
    with pytest.raises(FitError, match="values"):
        fit.fit_complex_gains(frequencies[:2], gains, FS)
    with pytest.raises(FitError, match="values"):
        fit.fit_complex_gains(frequencies, gains[:2], FS)
    with pytest.raises(FitError, match="rank"):
        fit.fit_complex_gains([FS / 25] * 3, [gains[1]] * 3, FS)
    with pytest.raises(FitError, match=r"gains\[1\]"):
        fit.fit_complex_gains(frequencies, [gains[0], complex("nan"), gains[2]], FS)
    for outside in (0.0, FS / 2):
        with pytest.raises(FitError, match="fs/2"):
            fit.fit_complex_gains([outside] + frequencies[1:], gains, FS)


# GENERATOR

def test_generator_refuses_unknown_phase(record):
    with pytest.raises(ValueError, match="sample_phase"):
        fit.synthetic_run(record.counts, fit.tone_plan(), sample_phase="x")


def test_generator_inputs_at_o_are_what_the_circuit_captured(record):
    inputs, outputs = fit.synthetic_run(record.counts, fit.tone_plan(), lead_periods=3)
    assert not inputs[:4].any()
    assert inputs[4] == pytest.approx(0.05 * math.sin(2 * math.pi * 0.5 / 50))
    a1, a2, b1, b2 = fit.coefficients(record.counts)
    n = 60
    assert outputs[n] == pytest.approx(a1 * outputs[n - 1] + a2 * outputs[n - 2] + b1 * inputs[n] + b2 * inputs[n - 1],
                                       abs=1e-15)


def test_tone_plan_refuses_fractional_periods():
    with pytest.raises(ValueError):
        fit.tone_plan(periods=(12.5,))
