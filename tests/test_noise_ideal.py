import math
from pathlib import Path

import numpy as np
import pytest

from levsab import synthesis
from levsab.analysis import model_7a, noise, noise_ideal, spice
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

FS = noise_ideal.FS
KT = synthesis.BOLTZMANN * (noise_ideal.TEMPERATURE_C + 273.15)
DESIGN = synthesis.design()
CASES = Path(__file__).parent / "cases"
INTEGRATOR = CASES / "integrator_ideal.spice"
IDEAL = CASES / "biquad_ideal.spice"


@pytest.fixture(scope="module")
def integrator(tmp_path_factory):
    return noise_ideal.measure_integrator(tmp_path_factory.mktemp("integrator"), INTEGRATOR)


@pytest.fixture(scope="module")
def ideal_biquad(tmp_path_factory):
    return noise_ideal.measure_biquad(tmp_path_factory.mktemp("biquad"), IDEAL)


def record_with_density(density, count, scale=1.0, seed=3):
    """A record whose periodogram is exactly scale times the power that
    density puts in every bin, with random phases. The Nyquist bin is real,
    so it holds half that power as noise.band_power reads it."""
    frequency = noise_ideal.bin_frequencies(count, FS)[1:]
    power = scale * density(frequency) * FS / count
    phases = np.exp(2j * np.pi * np.random.default_rng(seed).random(len(power)))
    phases[-1] = 1.0
    return np.fft.irfft(np.concatenate([[0], np.sqrt(power / 2) * count * phases]), count)


def hand_density(frequency):
    return synthesis.ktc_noise_density(DESIGN, frequency, noise_ideal.TEMPERATURE_C)


# INTEGRATOR

def test_integrator_moves_2ktc_per_period(integrator):
    assert integrator["capacitance_f"] == pytest.approx(200e-15)
    assert integrator["ktc_charge_c2"] == pytest.approx(2 * KT * 200e-15)
    assert noise_ideal.within(integrator["charge_variance_c2"], integrator["ktc_charge_c2"])


def test_integrator_charge_is_white(integrator):
    assert integrator["flatness"] <= noise_ideal.TOLERANCE


# IDEAL BIQUAD AGAINST THE HAND SUM

def test_biquad_integrated_noise(ideal_biquad):
    assert ideal_biquad["ktc_hand_uvrms"] == pytest.approx(synthesis.ktc_noise_uvrms(DESIGN, 27))
    assert noise_ideal.within(ideal_biquad["ktc_uvrms"], ideal_biquad["ktc_hand_uvrms"])


@pytest.mark.parametrize("name", list(noise_ideal.BIQUAD_BANDS))
def test_biquad_density(ideal_biquad, name):
    assert ideal_biquad[f"density_{name}_bins"] >= (2 / noise_ideal.TOLERANCE) ** 2
    assert noise_ideal.within(ideal_biquad[f"density_{name}_v2hz"], ideal_biquad[f"density_{name}_hand_v2hz"])


# IDEAL BIQUAD NETLIST

def test_ideal_biquad_has_the_block_ports():
    text = IDEAL.read_text()
    assert tuple(spice.subckt_ports(text, biquad.CELL)) == biquad.PORTS


def test_ideal_biquad_has_the_design_units():
    counts = DESIGN.counts
    groups = dict(biquad.CAPACITOR_NETS, **{name: pair for name, pair in biquad.MODEL_GROUPS.items()
                                             if name[0] in "CG"})
    values = model_7a.capacitances(IDEAL.read_text(), biquad.CELL, groups)
    expected = {name: counts.get(name, 1) for name in biquad.CAPACITOR_NETS}
    expected.update({name: 2 * counts[name[0]] for name in ("Ca", "Cb", "Ga", "Gb")})
    assert values == pytest.approx({name: units * 200e-15 for name, units in expected.items()}, rel=1e-12)


def test_ideal_biquad_switches_on_the_block_phases():
    block = biquad.Biquad.from_design()
    real = {(frozenset(half), pair.gate) for pair in biquad.PAIRS for half in pair.halves}
    for _, cell, nets in block.pct_instances():
        pct = block.loop_pct if cell == biquad.LOOP_PCT else block.input_pct
        for switch in pct.switches:
            real.update((frozenset(nets[port] for port in half), nets[switch.gate]) for half in switch.halves)
    ideal = set()
    for line in IDEAL.read_text().splitlines():
        words = line.lower().split()
        if words and words[0].startswith("s"):
            ideal.add((frozenset(words[1:3]), words[3]))
    assert ideal == real


# FIGURES

@pytest.mark.parametrize("simulated, passes", [(1.101, False), (0.899, False), (1.099, True), (0.901, True)])
def test_within_ten_percent(simulated, passes):
    assert noise_ideal.within(simulated, 1.0) is passes


@pytest.mark.parametrize("simulated, hand", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf), (-1.0, 1.0)])
def test_comparison_needs_numbers(simulated, hand):
    with pytest.raises(SimulationError):
        noise_ideal.relative_error(simulated, hand)


@pytest.mark.parametrize("first, second", [(1.0, 1.25), (1.25, 1.0)])
def test_spread_in_both_orders(first, second):
    assert noise_ideal.spread(first, second) == pytest.approx(0.25)


def test_spread_needs_positive_figures():
    with pytest.raises(SimulationError):
        noise_ideal.spread(0.0, 1.0)


def test_bin_weight_halves_nyquist():
    assert noise_ideal.bin_weight(16, 16.0, (0.0, 8.0)) == 7.5
    assert noise_ideal.bin_weight(16, 16.0, (0.0, 4.0)) == 4.0
    with pytest.raises(SimulationError, match="no bin"):
        noise_ideal.bin_weight(16, 16.0, (4.2, 4.8))


def white_charges(variance, count=4096, seed=5):
    values = np.random.default_rng(seed).normal(size=count)
    return (values - values.mean()) / values.std() * math.sqrt(variance)


@pytest.mark.parametrize("scale, passes", [(1.101, False), (0.899, False), (1.0, True)])
def test_charge_variance_against_2ktc(scale, passes):
    figures = noise_ideal.charge_figures(white_charges(scale * 2 * KT * 200e-15), 200e-15)
    assert figures["variance_error"] == pytest.approx(scale - 1)
    assert noise_ideal.within(figures["charge_variance_c2"], figures["ktc_charge_c2"]) is passes


@pytest.mark.parametrize("tilt", [1.15, 1 / 1.15])
def test_flatness_either_way(tilt):
    count = 4096

    def shaped(frequency):
        return np.where(frequency <= FS / 4, tilt, 1.0)

    figures = noise_ideal.charge_figures(record_with_density(shaped, count) * 1e-16, 200e-15)
    assert figures["flatness"] == pytest.approx(0.15, rel=1e-3)
    assert figures["flatness"] > noise_ideal.TOLERANCE


def test_charge_per_period_from_vout():
    charges = noise_ideal.charge_per_period([0.5, 0.502, 0.501], 1e-12)
    assert charges == pytest.approx([2e-15, -1e-15])


@pytest.mark.parametrize("vout", [[0.5], [0.5, math.nan, 0.5]])
def test_charge_per_period_needs_samples(vout):
    with pytest.raises(SimulationError):
        noise_ideal.charge_per_period(vout, 1e-12)


@pytest.mark.parametrize("scale", [1.101, 0.899])
def test_biquad_figures_past_ten_percent(scale):
    records = [record_with_density(hand_density, 4096, scale, seed) for seed in range(3)]
    figures = noise_ideal.biquad_figures(records)
    for name in noise_ideal.BIQUAD_BANDS:
        assert figures[f"density_{name}_v2hz"] == pytest.approx(scale * figures[f"density_{name}_hand_v2hz"])
        assert not noise_ideal.within(figures[f"density_{name}_v2hz"], figures[f"density_{name}_hand_v2hz"])
    assert figures["ktc_uvrms"] == pytest.approx(math.sqrt(scale) * figures["ktc_hand_uvrms"], rel=2e-3)


def test_biquad_figures_on_the_hand_density():
    records = [record_with_density(hand_density, 4096, 1.0, seed) for seed in range(3)]
    figures = noise_ideal.biquad_figures(records)
    assert figures["density_10k_hand_v2hz"] == pytest.approx(float(hand_density(10e3)))
    assert figures["density_80k_bins"] == 3 * 82
    for name in noise_ideal.BIQUAD_BANDS:
        assert figures[f"density_{name}_v2hz"] == pytest.approx(figures[f"density_{name}_hand_v2hz"])
    assert figures["ktc_uvrms"] == pytest.approx(figures["ktc_hand_uvrms"], rel=2e-3)


# SAMPLES FILE

def test_missing_samples_fail(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        noise_ideal.read_record(tmp_path, 4, 8)


@pytest.mark.parametrize("body", [
    "time v(vout)\n1e-6 0.5\n2e-6 half\n",
    "time v(out)\n1e-6 0.5\n2e-6 0.5\n",
    "",
])
def test_garbled_samples_fail(tmp_path, body):
    (tmp_path / noise.SAMPLE_FILE).write_text(body)
    with pytest.raises(SimulationError):
        noise_ideal.read_record(tmp_path, 4, 8)


def test_short_record_fails(tmp_path):
    times = noise.sample_times_ns(4, 8)[:7]
    (tmp_path / noise.SAMPLE_FILE).write_text("time v(vout)\n" + "".join(f"{t * 1e-9:.9e} 0.5\n" for t in times))
    with pytest.raises(SimulationError, match="7 samples, not 8"):
        noise_ideal.read_record(tmp_path, 4, 8)


@pytest.mark.parametrize("seed", [0, True, 1.5])
def test_seed_must_be_whole(seed):
    with pytest.raises(SimulationError, match="seed"):
        noise_ideal.header_text(seed)
