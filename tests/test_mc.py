import math

import pytest

from levsab.analysis import mc
from levsab.analysis.spice import SimulationError

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, body, header=HEADER):
    path = tmp_path / "values.csv"
    path.write_text(header + body)
    return path


# VALUES OF A SIGNOFF RUN

def test_values_read_back(tmp_path):
    path = values_file(tmp_path, "f0_mismatch,tt sample 2,79.9,kHz,layout\nf0_mismatch,tt sample 1,79.8,kHz,layout\n"
                       "q,tt,0.7,,layout\nmismatch_offset,tt sample 1,-2.5,mV,layout\n")
    found = mc.read_values(path)
    assert found["f0_mismatch"] == {1: 79.8, 2: 79.9}
    assert found["mismatch_offset"] == {1: -2.5}
    assert found["q_mismatch"] == {}


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no values table"):
        mc.read_values(tmp_path / "none.csv")


@pytest.mark.parametrize("header, body, message", [
    ("row,value\n", "f0_mismatch,79.8\n", "no row, where and value"),
    (HEADER, "f0_mismatch,tt sample 1,fast,kHz,layout\n", "garbled value"),
    (HEADER, "f0_mismatch,tt sample 1,nan,kHz,layout\n", "garbled line"),
    (HEADER, "f0_mismatch,ss_cold sample 1,79.8,kHz,layout\n", "garbled line"),
    (HEADER, "f0_mismatch,tt,79.8,kHz,layout\n", "garbled line"),
    (HEADER, "f0_mismatch,tt sample 1,79.8,kHz,layout\nf0_mismatch,tt sample 1,79.9,kHz,layout\n", "twice"),
])
def test_garbled_values_fail(tmp_path, header, body, message):
    with pytest.raises(SimulationError, match=message):
        mc.read_values(values_file(tmp_path, body, header))


# SUMMARY

def test_summary_by_hand():
    found = mc.summary({1: 80.0, 2: 80.2, 3: 79.9, 4: 80.1}, 4, 78.4, 81.6)
    assert found["mean"] == pytest.approx(80.05)
    assert found["sigma"] == pytest.approx(math.sqrt((0.05 ** 2 + 0.15 ** 2 + 0.15 ** 2 + 0.05 ** 2) / 3))
    assert found["yield"] == 1.0 and found["values"] == 4


@pytest.mark.parametrize("values, seed", [
    ({1: 78.5, 2: 81.0, 3: 80.0}, 1),           # nearest the low limit
    ({1: 79.0, 2: 81.5, 3: 80.0}, 2),           # nearest the high limit
])
def test_worst_is_nearest_a_limit_either_side(values, seed):
    assert mc.summary(values, 3, 78.4, 81.6)["worst_seed"] == seed


@pytest.mark.parametrize("values, seed", [({1: 1.0, 2: -3.0, 3: 0.0}, 2), ({1: 3.0, 2: -1.0, 3: 0.0}, 1)])
def test_worst_without_a_limit_is_farthest_from_the_mean(values, seed):
    found = mc.summary(values, 3)
    assert found["worst_seed"] == seed and found["yield"] is None


def test_values_at_the_limits_are_met_and_just_past_are_not():
    assert mc.summary({1: 78.4, 2: 81.6}, 2, 78.4, 81.6)["yield"] == 1.0
    assert mc.summary({1: 78.4 - 1e-9, 2: 81.6}, 2, 78.4, 81.6)["yield"] == 0.5
    assert mc.summary({1: 78.4, 2: 81.6 + 1e-9}, 2, 78.4, 81.6)["yield"] == 0.5


def test_a_sample_without_a_value_fails_the_yield():
    found = mc.summary({1: 80.0, 2: 80.1, 4: 79.9}, 4, 78.4, 81.6)
    assert found["yield"] == 0.75 and found["values"] == 3


@pytest.mark.parametrize("values, samples", [({1: 80.0}, 4), ({}, 4), ({1: 80.0, 5: 80.1}, 4)])
def test_too_few_or_unknown_samples_fail(values, samples):
    with pytest.raises(SimulationError):
        mc.summary(values, samples, 78.4, 81.6)


# SPREAD AGAINST THE HAND FIGURE

@pytest.mark.parametrize("measured", [1.5, 1 / 1.5, 1.0])
def test_ratio_within_the_bound_passes(measured):
    assert mc.ratio_check("f0", measured * 2e-4, 2e-4) == pytest.approx(measured)


@pytest.mark.parametrize("measured", [1.5001, 1 / 1.5001, 2.0, 0.5])
def test_ratio_past_the_bound_fails(measured):
    with pytest.raises(SimulationError, match="outside"):
        mc.ratio_check("f0", measured * 2e-4, 2e-4)


@pytest.mark.parametrize("measured, expected", [(0.0, 2e-4), (2e-4, 0.0), (math.nan, 2e-4)])
def test_ratio_that_cannot_be_taken_fails(measured, expected):
    with pytest.raises(SimulationError, match="cannot be compared"):
        mc.ratio_check("f0", measured, expected)


# REPORT

def test_report_names_its_run_and_the_ratios():
    rows = [
        ("f0_mismatch", "kHz", 78.4, 81.6, mc.summary({1: 80.0, 2: 80.04}, 2, 78.4, 81.6)),
        ("q_mismatch", "", 0.67175, 0.74246, mc.summary({1: 0.70, 2: 0.7007}, 2, 0.67175, 0.74246)),
        ("mismatch_offset", "mV", -math.inf, math.inf, mc.summary({1: -2.0, 2: -3.0}, 2)),
    ]
    text = "\n".join(mc.report_lines("python3 -m levsab.analysis.mc --samples 2", "abc1234", rows,
                                     (40, 2e-4, 3e-4), (1e-4, 3e-4), (0.707, 0.707)))
    assert "(python3 -m levsab.analysis.mc --samples 2) at abc1234" in text
    assert "| f0_mismatch | 78.4 to 81.6 kHz | 2 of 2 |" in text
    assert "| q_mismatch | 0.67175 to 0.74246 | 2 of 2 |" in text
    assert "| mismatch_offset | none | 2 of 2 |" in text
    assert "first-order hand figure 0.0100% | 2.00 |" in text
    assert "first-order hand figure 0.0300% | 1.00 |" in text
    assert "0.707 mV | 1.00 |" in text
