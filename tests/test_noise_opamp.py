import math

import pytest

from levsab.analysis import noise, noise_opamp, noise_sources
from levsab.analysis.spice import SimulationError

HEADER = ",".join(noise_opamp.COLUMNS) + "\n"


def write(path, parts):
    """A source table with the op-amp part of each (corner, source) at two seeds."""
    lines = ["# test table", HEADER.strip()]
    for (corner, source), values in parts.items():
        for seed, value in enumerate(values, start=1):
            lines.append(f"{corner},{source},,{seed},512,{value},15,21,1.0")
    path.write_text("\n".join(lines) + "\n")
    return path


def table(path, held=(180, 184), fine=(240, 236), continuous=(245, 241)):
    parts = {}
    for corner in noise_opamp.CORNERS:
        parts[(corner, "held")] = held
        parts[(corner, "fine")] = fine
        parts[(corner, "continuous")] = continuous
    return write(path, parts)


# THE COMMITTED TABLE

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the bench's held op-amp source, sized for a one-pole loop at beta 0.35, reads the op-amp"
                          " part 0.72 to 0.82 times the continuous source")
def test_bench_source_agrees_with_the_continuous_one():
    corner, ratio, within = noise_opamp.farthest(noise_opamp.ratios(noise_opamp.read_sources()))
    assert within, f"{noise.BENCH_WHITE} reads {ratio:.3f} times the continuous source at {corner}"


def test_committed_table_shows_the_held_source_low():
    result = noise_opamp.ratios(noise_opamp.read_sources(), "held")
    assert all(ratio < 1 - noise_opamp.TOLERANCE for ratio in result.values()), result


# THE CHECK

def test_bench_source_within_the_tolerance(tmp_path):
    found = noise_opamp.read_sources(table(tmp_path / "t.csv"))
    corner, ratio, within = noise_opamp.farthest(noise_opamp.ratios(found, "fine"))
    assert within and ratio == pytest.approx(238 / 243)


def test_a_source_a_factor_of_1p5_low_fails(tmp_path):
    found = noise_opamp.read_sources(table(tmp_path / "t.csv", fine=(160, 160), continuous=(240, 240)))
    corner, ratio, within = noise_opamp.farthest(noise_opamp.ratios(found, "fine"))
    assert not within and ratio == pytest.approx(1 / 1.5)


@pytest.mark.parametrize("fine, within", [(0.849, False), (0.851, True), (1.149, True), (1.151, False)])
def test_just_inside_and_past_the_tolerance(tmp_path, fine, within):
    found = noise_opamp.read_sources(table(tmp_path / "t.csv", fine=(fine * 1000, fine * 1000),
                                           continuous=(1000, 1000)))
    assert noise_opamp.farthest(noise_opamp.ratios(found, "fine"))[2] is within


@pytest.mark.parametrize("low, high", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_farthest_corner_in_either_order(tmp_path, low, high):
    parts = {(corner, source): (200, 200) for corner in noise_opamp.CORNERS for source in noise.WHITE_SOURCES}
    parts[(low, "fine")] = (150, 150)
    parts[(high, "fine")] = (190, 190)
    found = noise_opamp.read_sources(write(tmp_path / "t.csv", parts))
    assert noise_opamp.farthest(noise_opamp.ratios(found, "fine"))[:2] == (low, pytest.approx(0.75))


@pytest.mark.parametrize("result, expected", [({"tt": 0.8, "ff_hot": 1.3}, "ff_hot"), ({"tt": 1.3, "ff_hot": 0.8}, "tt"),
                                              ({"tt": 0.8, "ff_hot": 1.2}, "tt"), ({"tt": 1.2, "ff_hot": 0.8}, "ff_hot")])
def test_farthest_weighs_low_and_high_as_ratios(result, expected):
    """1.3 is farther from 1 than 0.8, and 0.8 farther than 1.2."""
    assert noise_opamp.farthest(result)[0] == expected


def test_seeds_are_averaged(tmp_path):
    found = noise_opamp.read_sources(table(tmp_path / "t.csv", fine=(150, 250), continuous=(200, 200)))
    assert noise_opamp.ratios(found, "fine")["tt"] == pytest.approx(1.0)


# MISSING AND GARBLED TABLES

def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no op-amp source table"):
        noise_opamp.read_sources(tmp_path / "none.csv")


def test_missing_source_at_a_corner_fails(tmp_path):
    parts = {(corner, source): (200, 200) for corner in noise_opamp.CORNERS for source in noise.WHITE_SOURCES}
    del parts[("ff_hot", "continuous")]
    with pytest.raises(SimulationError, match="no continuous row at ff_hot"):
        noise_opamp.read_sources(write(tmp_path / "t.csv", parts))


@pytest.mark.parametrize("value", ["", "abc", "nan", "0", "-5"])
def test_garbled_value_fails(tmp_path, value):
    path = table(tmp_path / "t.csv")
    path.write_text(path.read_text().replace(",240,", f",{value},", 1))
    with pytest.raises(SimulationError):
        noise_opamp.read_sources(path)


def test_unknown_source_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    path.write_text(path.read_text().replace(",held,", ",nokit,", 1))
    with pytest.raises(SimulationError, match="unknown source 'nokit'"):
        noise_opamp.read_sources(path)


def test_missing_column_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    path.write_text(path.read_text().replace("opamp_uvrms", "opamp"))
    with pytest.raises(SimulationError, match="no column opamp_uvrms"):
        noise_opamp.read_sources(path)


def test_no_corner_to_judge_fails():
    with pytest.raises(SimulationError, match="no corner"):
        noise_opamp.farthest({})


# THE SOURCES

def test_stepped_source_carries_the_density():
    """A draw every T of rms s has density 2 s^2 T: 15 nV/rtHz at 0.5 ns is 474 uV a draw."""
    line = noise_sources.white_source("w", "a", "b", 15e-9, 0.5)
    sigma = float(line.split()[-2])
    assert sigma == pytest.approx(15e-9 / math.sqrt(1e-9), rel=1e-6)
    assert 2 * sigma ** 2 * 0.5e-9 == pytest.approx((15e-9) ** 2, rel=1e-6)
    assert "trrandom(2 0.5n 0 " in line


@pytest.mark.parametrize("density, step", [(0, 1), (-1e-9, 1), (float("nan"), 1), (1e-9, 0), (1e-9, float("inf"))])
def test_stepped_source_needs_positive_figures(density, step):
    with pytest.raises(SimulationError):
        noise_sources.white_source("w", "a", "b", density, step)


def test_the_continuous_source_steps_ten_times_finer_than_the_bench_s():
    assert noise.WHITE_STEPS_NS["continuous"] * 10 <= noise.WHITE_STEPS_NS["fine"]
    assert noise_opamp.REFERENCE == "continuous"


def test_unknown_white_source_fails():
    with pytest.raises(SimulationError, match="no white source 'nokit'"):
        noise.opamp_input_source("", 15e-9, 20e6, 10e3, 140, white="nokit")
