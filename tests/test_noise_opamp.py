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


def table(path, held=(180, 184), sized=(236, 240), continuous=(245, 241)):
    parts = {}
    for corner in noise_opamp.CORNERS:
        parts[(corner, "held")] = held
        parts[(corner, "sized")] = sized
        parts[(corner, "continuous")] = continuous
    return write(path, parts)


# THE COMMITTED TABLE

def test_bench_source_agrees_with_the_continuous_one():
    corner, ratio, within = noise_opamp.farthest(noise_opamp.ratios(noise_opamp.read_sources()))
    assert within, f"{noise.BENCH_WHITE} reads {ratio:.3f} times the continuous source at {corner}"


def test_bench_bandwidth_is_the_table_s_fit():
    fit = noise_opamp.bandwidth_fit(noise_opamp.read_sources(), noise_opamp.read_gbw())
    assert abs(fit / noise.OPAMP_BANDWIDTH_HZ - 1) <= noise_opamp.FIT_TOLERANCE, fit


def test_committed_table_shows_the_held_source_low():
    """The sizing for a one-pole loop at beta 0.35 reads low at every corner, and past the tolerance at one."""
    result = noise_opamp.ratios(noise_opamp.read_sources(), "held")
    assert all(ratio < 1 for ratio in result.values()), result
    assert not noise_opamp.farthest(result)[2], result


# THE CHECK

def test_bench_source_within_the_tolerance(tmp_path):
    found = noise_opamp.read_sources(table(tmp_path / "t.csv"))
    corner, ratio, within = noise_opamp.farthest(noise_opamp.ratios(found, "sized"))
    assert within and ratio == pytest.approx(238 / 243)


def test_a_source_a_factor_of_1p5_low_fails(tmp_path):
    found = noise_opamp.read_sources(table(tmp_path / "t.csv", sized=(160, 160), continuous=(240, 240)))
    corner, ratio, within = noise_opamp.farthest(noise_opamp.ratios(found, "sized"))
    assert not within and ratio == pytest.approx(1 / 1.5)


@pytest.mark.parametrize("level, within", [(0.849, False), (0.851, True), (1.149, True), (1.151, False)])
def test_just_inside_and_past_the_tolerance(tmp_path, level, within):
    found = noise_opamp.read_sources(table(tmp_path / "t.csv", sized=(level * 1000, level * 1000),
                                           continuous=(1000, 1000)))
    assert noise_opamp.farthest(noise_opamp.ratios(found, "sized"))[2] is within


@pytest.mark.parametrize("low, high", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_farthest_corner_in_either_order(tmp_path, low, high):
    parts = {(corner, source): (200, 200) for corner in noise_opamp.CORNERS for source in noise.WHITE_SOURCES}
    parts[(low, "sized")] = (150, 150)
    parts[(high, "sized")] = (190, 190)
    found = noise_opamp.read_sources(write(tmp_path / "t.csv", parts))
    assert noise_opamp.farthest(noise_opamp.ratios(found, "sized"))[:2] == (low, pytest.approx(0.75))


@pytest.mark.parametrize("result, expected", [({"tt": 0.8, "ff_hot": 1.3}, "ff_hot"), ({"tt": 1.3, "ff_hot": 0.8}, "tt"),
                                              ({"tt": 0.8, "ff_hot": 1.2}, "tt"), ({"tt": 1.2, "ff_hot": 0.8}, "ff_hot")])
def test_farthest_weighs_low_and_high_as_ratios(result, expected):
    """1.3 is farther from 1 than 0.8, and 0.8 farther than 1.2."""
    assert noise_opamp.farthest(result)[0] == expected


def test_seeds_are_averaged(tmp_path):
    found = noise_opamp.read_sources(table(tmp_path / "t.csv", sized=(150, 250), continuous=(200, 200)))
    assert noise_opamp.ratios(found, "sized")["tt"] == pytest.approx(1.0)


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


@pytest.mark.parametrize("value, message", [("abc", "garbled row"), ("0", "gain-bandwidth of 0"),
                                            ("22", "gain-bandwidths of 22 and 21 MHz")])
def test_garbled_gain_bandwidth_fails(tmp_path, value, message):
    path = table(tmp_path / "t.csv")
    path.write_text(path.read_text().replace(",15,21,", f",15,{value},", 1))
    with pytest.raises(SimulationError, match=message):
        noise_opamp.read_gbw(path)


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


def test_bandwidth_fit_by_hand(tmp_path):
    """beta GBW (C/H)^2 at each corner, 0.35 x 21 MHz x (250/200)^2 = 11.48 MHz at tt, 7.35 MHz at ss_cold
    and 18.82 MHz at ff_hot, and their geometric mean."""
    parts = {(corner, source): (200, 200) for corner in noise_opamp.CORNERS for source in noise.WHITE_SOURCES}
    parts[("tt", "continuous")] = (250, 250)
    parts[("ss_cold", "continuous")] = (200, 200)
    parts[("ff_hot", "continuous")] = (320, 320)
    path = write(tmp_path / "t.csv", parts)
    found, gbw = noise_opamp.read_sources(path), noise_opamp.read_gbw(path)
    assert gbw == {corner: 21.0 for corner in noise_opamp.CORNERS}
    each = [0.35 * 21e6 * value ** 2 for value in (1.25, 1.0, 1.6)]
    assert each[0] == pytest.approx(11.484e6, rel=1e-3)
    assert noise_opamp.bandwidth_fit(found, gbw) == pytest.approx((each[0] * each[1] * each[2]) ** (1 / 3), rel=1e-9)


def test_bandwidth_fit_rises_with_the_reference():
    low = {"tt": {"held": [200.0], "continuous": [220.0]}}
    high = {"tt": {"held": [200.0], "continuous": [260.0]}}
    assert noise_opamp.bandwidth_fit(high, {"tt": 21.0}) > noise_opamp.bandwidth_fit(low, {"tt": 21.0})


def test_no_corner_to_fit_fails():
    with pytest.raises(SimulationError, match="no corner to fit"):
        noise_opamp.bandwidth_fit({}, {})


def test_fit_without_a_gain_bandwidth_fails():
    with pytest.raises(SimulationError, match="no gain-bandwidth at tt"):
        noise_opamp.bandwidth_fit({"tt": {"held": [200.0], "continuous": [250.0]}}, {"ff_hot": 21.0})


def test_sized_source_is_a_held_draw_over_the_fitted_bandwidth():
    text = ".subckt biquad vcm sum\nX1 d vcm s b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends biquad\n"
    sized = noise.opamp_input_source(text, 15e-9, 20e6, 10e3, 140, white="sized")[1][0]
    assert float(sized.split()[-2]) == pytest.approx(15e-9 * math.sqrt(math.pi / 2 * noise.OPAMP_BANDWIDTH_HZ),
                                                     rel=1e-6)
    assert "trrandom(2 250n 140n " in sized
    held = noise.opamp_input_source(text, 15e-9, 20e6, 10e3, 140, white="held")[1][0]
    assert float(held.split()[-2]) == pytest.approx(15e-9 * math.sqrt(math.pi / 2 * 0.35 * 20e6), rel=1e-6)
    assert noise.BENCH_WHITE == "sized"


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


def test_the_continuous_source_steps_at_half_a_nanosecond():
    """Its density is within 1% of S up to 100 MHz: sinc^2 of 100 MHz x 0.5 ns is 0.992."""
    step = noise.WHITE_STEPS_NS[noise_opamp.REFERENCE]
    assert step == 0.5
    x = math.pi * 100e6 * step * 1e-9
    assert (math.sin(x) / x) ** 2 > 0.99


def test_unknown_white_source_fails():
    with pytest.raises(SimulationError, match="no white source 'nokit'"):
        noise.opamp_input_source("", 15e-9, 20e6, 10e3, 140, white="nokit")


def test_command_without_table_or_netlist_fails():
    with pytest.raises(SystemExit) as raised:
        noise_opamp.main(["--netlist", "n.spice"])
    assert raised.value.code == 2
