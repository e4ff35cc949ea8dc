import math
from pathlib import Path

import numpy as np

from levsab import synthesis
from levsab.analysis import clocks, model_7a, noise, spice, sweep
from levsab.analysis.noise_sources import step_delay
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

TEMPERATURE_C = 27.0
MIM_CORNER = "typical"           # 200 fF a unit exactly, as in the ideal decks
TOLERANCE = 0.10
VDD = 1.5
FS = noise.FS

# INTEGRATOR
INTEGRATOR = "integrator"
INTEGRATOR_PORTS = ("vin", "vout", "vcm", "e", "o", "vss")
INTEGRATOR_GROUPS = {"S": ("s_sum", "s_in")}        # switched capacitor, source on its input plate
INTEGRATOR_FEEDBACK = {"feedback": ("sum", "vout")}
INTEGRATOR_SAMPLES = 8192
INTEGRATOR_SEED = 11

# BIQUAD
BIQUAD_SAMPLES = 4096
BIQUAD_SEEDS = tuple(range(1, 15))
BIQUAD_BANDS = {
    # name: (frequency the figure is quoted at, band whose bins are averaged)
    "10k": (10e3, (5e3, 20e3)),
    "80k": (80e3, (60e3, 100e3)),
}


# DECKS

def header_text(seed):
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SimulationError(f"a seed must be a whole number of 1 or more, got {seed!r}")
    return f"* no models\n.options seed={seed}\n"


def integrator_deck(header, netlist, lead=noise.LEAD_PERIODS, count=INTEGRATOR_SAMPLES,
                    start_ns=sweep.START_NS):
    """Deck of the integrator with its input on vcm, read like the biquad's
    noise deck: Vout at the end of every e phase into samples.txt."""
    times = noise.sample_times_ns(lead, count, start_ns)
    nets = {port: port for port in INTEGRATOR_PORTS}
    lines = [f"* {INTEGRATOR} noise, {lead} periods of lead and {count} samples", f".include {header}",
             f".include {netlist}", "Vss vss 0 0", f"Vcm vcm 0 {noise.VCM}", f"Vin vin 0 {noise.VCM}",
             spice.instance(sweep.INSTANCE, INTEGRATOR, INTEGRATOR_PORTS, nets)]
    lines += clocks.clock_sources(VDD, nets={"e": "e", "o": "o"}, start_ns=start_ns, reset_ns=sweep.RESET_NS)
    return "\n".join(lines + noise.recording(times)) + "\n"


def with_ktc_sources(netlist_text, cell, groups, temperature_c=TEMPERATURE_C, mim_corner=MIM_CORNER):
    """The netlist with the noise bench's kT/C sources in series with every
    capacitor of the groups, and the capacitance of each group."""
    delay = step_delay(sweep.START_NS)
    moved, sources, totals = noise.series_sources(netlist_text, temperature_c, mim_corner, delay, cell, groups)
    return noise.with_sources(moved, sources, cell), totals


def read_record(folder, lead, count):
    return noise.read_samples(Path(folder) / noise.SAMPLE_FILE, lead, count)


def run_record(deck_text, folder, name, lead, count):
    spice.run(deck_text, folder, name, timeout=noise.RUN_TIMEOUT_S)
    return read_record(folder, lead, count)


# FIGURES

def relative_error(simulated, hand):
    if not all(math.isfinite(value) for value in (simulated, hand)) or hand <= 0 or simulated < 0:
        raise SimulationError(f"cannot compare {simulated!r} with {hand!r}")
    return simulated / hand - 1


def within(simulated, hand, tolerance=TOLERANCE):
    return abs(relative_error(simulated, hand)) <= tolerance


def spread(first, second):
    """Greatest of two positive figures over the least, less one."""
    if not all(math.isfinite(value) and value > 0 for value in (first, second)):
        raise SimulationError(f"need two positive figures, got {first!r} and {second!r}")
    return max(first, second) / min(first, second) - 1


def bin_frequencies(count, fs=FS):
    return np.arange(count // 2 + 1) * fs / count


def bin_weight(count, fs, band):
    """Number of bins that noise.band_power sums over band, the Nyquist bin
    counted as half because band_power halves it."""
    frequency = bin_frequencies(count, fs)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    inside[0] = False
    weight = float(inside.sum())
    if inside[-1]:
        weight -= 0.5
    if weight <= 0:
        raise SimulationError(f"no bin between {band[0]:g} and {band[1]:g} Hz")
    return weight


def mean_bin_power(samples, fs, band):
    return noise.band_power(samples, fs, band) / bin_weight(len(samples), fs, band)


def charge_per_period(vout, feedback_f):
    """Charge moved onto the feedback capacitor between consecutive ends of e."""
    vout = np.asarray(vout, dtype=float)
    if vout.ndim != 1 or len(vout) < 2:
        raise SimulationError(f"need two or more output samples, got {vout.shape}")
    if not np.all(np.isfinite(vout)):
        raise SimulationError("an output sample is not a number")
    return feedback_f * np.diff(vout)


def charge_figures(charges, capacitance_f, temperature_c=TEMPERATURE_C, fs=FS):
    """Variance of the charge per period against 2kTC, and the spread between
    the mean bin power of the lower and of the upper half of the band."""
    charges = np.asarray(charges, dtype=float)
    expected = 2 * synthesis.BOLTZMANN * (temperature_c + 273.15) * capacitance_f
    lower = mean_bin_power(charges, fs, (0.0, fs / 4))
    upper = mean_bin_power(charges, fs, (fs / 4 + fs / (2 * len(charges)), fs / 2))
    return {
        "charge_variance_c2": float(np.var(charges)),
        "ktc_charge_c2": expected,
        "variance_error": relative_error(float(np.var(charges)), expected),
        "lower_half_c2": lower,
        "upper_half_c2": upper,
        "flatness": spread(lower, upper),
    }


def bin_ratios(records, fs, band, density):
    """Power of every bin in band of every record over the power that density
    (V^2/Hz, a function of frequency) puts in that bin."""
    ratios = []
    for samples in records:
        count = len(samples)
        width = fs / count
        for frequency in bin_frequencies(count, fs)[1:-1]:
            if band[0] <= frequency <= band[1]:
                power = noise.band_power(samples, fs, (frequency - width / 2, frequency + width / 2))
                ratios.append(power / (float(density(frequency)) * width))
    if not ratios:
        raise SimulationError(f"no bin between {band[0]:g} and {band[1]:g} Hz")
    return np.array(ratios)


def biquad_figures(records, result=None, temperature_c=TEMPERATURE_C, mim_corner=MIM_CORNER, fs=FS,
                   bands=BIQUAD_BANDS):
    """Integrated noise and the density at each named frequency of the records
    against the hand sum. The density at a frequency is the hand density there
    times the mean over the band's bins of simulated over hand power, so the
    hand's slope across the band does not bias it."""
    result = result or synthesis.design()

    def density(frequency):
        return synthesis.ktc_noise_density(result, frequency, temperature_c, mim_corner)

    power = float(np.mean([noise.band_power(samples, fs, noise.BAND_HZ) for samples in records]))
    figures = {
        "ktc_uvrms": math.sqrt(power) * 1e6,
        "ktc_hand_uvrms": synthesis.ktc_noise_uvrms(result, temperature_c, mim_corner, noise.BAND_HZ),
    }
    for name, (frequency, band) in bands.items():
        ratios = bin_ratios(records, fs, band, density)
        hand = float(density(frequency))
        figures[f"density_{name}_v2hz"] = hand * float(ratios.mean())
        figures[f"density_{name}_hand_v2hz"] = hand
        figures[f"density_{name}_bins"] = len(ratios)
        figures[f"density_{name}_scatter"] = float(ratios.std(ddof=1) / math.sqrt(len(ratios)) / ratios.mean())
    return figures


# RUNS

def measure_integrator(workdir, netlist, seed=INTEGRATOR_SEED, count=INTEGRATOR_SAMPLES):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    copy, totals = with_ktc_sources(text, INTEGRATOR, INTEGRATOR_GROUPS)
    try:
        feedback = model_7a.capacitances(text, INTEGRATOR, INTEGRATOR_FEEDBACK)["feedback"]
    except model_7a.ModelError as error:
        raise SimulationError(str(error)) from error
    header, path = workdir / "header.spice", workdir / "integrator.spice"
    header.write_text(header_text(seed))
    path.write_text(copy)

    # one sample more than the charges, which band_power needs even
    vout = run_record(integrator_deck(header.resolve(), path.resolve(), count=count + 1), workdir,
                      INTEGRATOR, noise.LEAD_PERIODS, count + 1)
    figures = charge_figures(charge_per_period(vout, feedback), totals["S"])
    figures.update({"capacitance_f": totals["S"], "feedback_f": feedback})
    return figures


def measure_biquad(workdir, netlist, seeds=BIQUAD_SEEDS, count=BIQUAD_SAMPLES):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    copy, _ = with_ktc_sources(Path(netlist).read_text(), biquad.CELL, noise.KTC_GROUPS)
    path = workdir / "biquad.spice"
    path.write_text(copy)

    records = []
    for seed in seeds:
        folder = workdir / f"seed_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(header_text(seed))
        deck = noise.deck(header.resolve(), path.resolve(), biquad.PORTS, VDD, count=count)
        records.append(run_record(deck, folder, biquad.CELL, noise.LEAD_PERIODS, count))
    return biquad_figures(records)
