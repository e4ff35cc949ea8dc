import math

from levsab.analysis import clocks
from levsab.analysis.spice import SimulationError
from levsab.synthesis import BOLTZMANN

STEP_NS = clocks.PERIOD_NS / 2          # a fresh draw every phase
GUARD_NS = 2.0                          # clear of the clock edges at both ends of a dead zone


# DEAD ZONE

def dead_zone_ns(start_ns=0.0):
    """(first, last) time of the dead zone after e falls in the first period,
    with the edges of e and o left out."""
    first = clocks.fall_ns("e", 0, start_ns=start_ns) + clocks.EDGE_NS
    last = clocks.rise_ns("o", start_ns)
    return first, last


def step_delay(start_ns=0.0):
    """Delay of every source: the middle of the dead zone, so that each source
    steps once in both dead zones of every period and all of them together."""
    first, last = dead_zone_ns(start_ns)
    if last - first < 2 * GUARD_NS:
        raise SimulationError(f"the {last - first:g} ns dead zone leaves no room {GUARD_NS:g} ns from both edges")
    return (first + last) / 2


# SOURCES

def phase_source(name, plus, minus, sigma_v, delay_ns):
    """Gaussian source that holds each draw for one phase. trrandom repeats
    under a fixed seed, which trnoise does not."""
    if not math.isfinite(sigma_v) or sigma_v < 0:
        raise SimulationError(f"source {name}: sigma must be a finite voltage of 0 or more, got {sigma_v!r}")
    return f"V{name} {plus} {minus} dc 0 trrandom(2 {STEP_NS:g}n {delay_ns:.4g}n {sigma_v:.6e} 0)"


def ktc_sigma(farads, temperature_c):
    """rms of the kT/C voltage sampled on farads."""
    if not math.isfinite(farads) or farads <= 0:
        raise SimulationError(f"kT/C needs a positive capacitance, got {farads!r}")
    if not -273.15 < temperature_c < 1000:
        raise SimulationError(f"temperature {temperature_c!r} C is out of range")
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / farads)


def sampled_opamp_sigma(white_v, gbw_hz, feedback):
    """rms of a held input source that gives the closed loop's sampled white
    noise, S (pi/2) beta GBW, with S the input density squared."""
    for label, value in (("white density", white_v), ("gain-bandwidth", gbw_hz), ("feedback factor", feedback)):
        if not math.isfinite(value) or value <= 0:
            raise SimulationError(f"the op-amp source needs a positive {label}, got {value!r}")
    if feedback > 1:
        raise SimulationError(f"feedback factor {feedback} is above 1")
    return math.sqrt(white_v ** 2 * math.pi / 2 * feedback * gbw_hz)


def white_source(name, plus, minus, density_v, step_ns):
    """Gaussian source of one-sided density density_v^2 (V^2/Hz) up to far
    above the loop's bandwidth: a fresh draw every step_ns, of rms
    density / sqrt(2 step), since a held draw of rms s and step T has a density
    2 s^2 T below 1/T."""
    if not math.isfinite(density_v) or density_v <= 0:
        raise SimulationError(f"source {name}: the density must be a positive voltage, got {density_v!r}")
    if not math.isfinite(step_ns) or step_ns <= 0:
        raise SimulationError(f"source {name}: the step must be a positive time, got {step_ns!r}")
    sigma = density_v / math.sqrt(2 * step_ns * 1e-9)
    return f"V{name} {plus} {minus} dc 0 trrandom(2 {step_ns:g}n 0 {sigma:.6e} 0)"
