import math
from dataclasses import dataclass

import numpy as np

SAMPLE_RATE = 2e6
UNKNOWNS = 5                    # a1, a2, b1, b2, offset
ROWS_PER_UNKNOWN = 4
FIRST_ROW = 2
RANK_TOLERANCE = 1e-9           # least singular value over the largest, columns scaled to unit norm
TONE_UNKNOWNS = 3               # cosine, sine, offset
MIN_TONES = 3
MIN_INPUT_AMPLITUDE = 1e-6      # fitted tone amplitude against the largest input sample


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class FitResult:
    a1: float
    a2: float
    b1: float
    b2: float
    offset: float
    residual_rms: float
    samples: int


# INPUT CHECKS

def _sequence(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} is not a sequence of numbers: {error}") from None
    if array.ndim != 1:
        raise FitError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.isfinite(array).all():
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise FitError(f"{name}[{bad}] is {array[bad]}")
    return array


def _pair(first, second, names):
    first = _sequence(first, names[0])
    second = _sequence(second, names[1])
    if len(first) != len(second):
        raise FitError(f"{names[0]} has {len(first)} values and {names[1]} has {len(second)}")
    return first, second


def _sample_rate(fs):
    if not (isinstance(fs, (int, float, np.integer, np.floating)) and math.isfinite(fs) and fs > 0):
        raise FitError(f"fs must be a positive number, got {fs!r}")


def _solve(matrix, target, what):
    """Least squares with the rank judged on unit-norm columns."""
    norms = np.linalg.norm(matrix, axis=0)
    if not (norms > 0).all():
        raise FitError(f"{what} is rank-deficient: column {int(np.flatnonzero(norms == 0)[0])} is zero")
    scaled = matrix / norms
    solution, _, rank, singular = np.linalg.lstsq(scaled, target, rcond=RANK_TOLERANCE)
    if rank < matrix.shape[1]:
        raise FitError(f"{what} is rank-deficient: rank {rank} of {matrix.shape[1]}"
                       f" (singular values {singular[-1]:.3g} to {singular[0]:.3g})")
    residual = target - matrix @ (solution / norms)
    return solution / norms, float(np.sqrt(np.mean(residual ** 2)))


# DIFFERENCE EQUATION

def fit_difference_equation(inputs, outputs):
    """y(n) = a1 y(n-1) + a2 y(n-2) + b1 x(n-1/2) + b2 x(n-3/2) + offset over rows n = 2 onwards."""
    x, y = _pair(inputs, outputs, ("inputs", "outputs"))
    rows = len(y) - FIRST_ROW
    if rows < ROWS_PER_UNKNOWN * UNKNOWNS:
        raise FitError(f"{max(rows, 0)} rows, the fit needs at least {ROWS_PER_UNKNOWN * UNKNOWNS}")

    n = np.arange(FIRST_ROW, len(y))
    matrix = np.column_stack([y[n - 1], y[n - 2], x[n], x[n - 1], np.ones(rows)])
    (a1, a2, b1, b2, offset), residual = _solve(matrix, y[n], "the difference-equation regression")
    return FitResult(a1=float(a1), a2=float(a2), b1=float(b1), b2=float(b2), offset=float(offset),
                     residual_rms=residual, samples=rows)


def pole_pair(a1, a2, fs):
    """f0 in Hz and Q of the complex roots of z^2 - a1 z - a2, through s = fs ln(z)."""
    for name, value in (("a1", a1), ("a2", a2)):
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise FitError(f"{name} must be a finite number, got {value!r}")
    _sample_rate(fs)

    discriminant = a1 * a1 + 4 * a2
    if discriminant >= 0:
        raise FitError(f"a1 = {a1:.6g}, a2 = {a2:.6g} give real roots (discriminant {discriminant:.3g})")
    root = complex(a1 / 2, math.sqrt(-discriminant) / 2)
    if abs(root) >= 1:
        raise FitError(f"poles at |z| = {abs(root):.9f} are not inside the unit circle")

    s = fs * np.log(root)
    return float(abs(s) / (2 * math.pi)), float(abs(s) / (2 * abs(s.real)))


def gain(result, frequency_hz, fs):
    """|H| of (b1 + b2 z^-1) / (1 - a1 z^-1 - a2 z^-2) on the unit circle."""
    frequency = _sequence(np.atleast_1d(frequency_hz), "frequency_hz")
    _sample_rate(fs)
    inverse = np.exp(-2j * np.pi * frequency / fs)
    response = np.abs((result.b1 + result.b2 * inverse) / (1 - result.a1 * inverse - result.a2 * inverse ** 2))
    return float(response[0]) if np.ndim(frequency_hz) == 0 else response


def dc_gain(result):
    denominator = abs(1 - result.a1 - result.a2)
    if denominator == 0:
        raise FitError("the denominator has a pole at DC")
    return abs(result.b1 + result.b2) / denominator


# SECOND METHOD: TONE GAINS AND LEVY'S FIT

def _phasor(samples, periods_per_cycle):
    """Complex amplitude X of Re(X exp(j w n)) plus an offset, with w = 2 pi / periods_per_cycle."""
    omega = 2 * math.pi / periods_per_cycle
    n = np.arange(len(samples))
    matrix = np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones(len(n))])
    (cosine, sine, _), _ = _solve(matrix, samples, "the tone fit")
    return complex(cosine, -sine)


def tone_gain(inputs, outputs, periods_per_cycle):
    """Complex gain Y/X of one settled tone of periods_per_cycle samples per cycle."""
    x, y = _pair(inputs, outputs, ("inputs", "outputs"))
    if not (isinstance(periods_per_cycle, (int, float, np.integer, np.floating))
            and math.isfinite(periods_per_cycle) and periods_per_cycle > 2):
        raise FitError(f"periods_per_cycle must be a number above 2, got {periods_per_cycle!r}")
    needed = max(math.ceil(periods_per_cycle), ROWS_PER_UNKNOWN * TONE_UNKNOWNS)
    if len(x) < needed:
        raise FitError(f"{len(x)} samples, a tone of {periods_per_cycle} periods per cycle needs {needed}")

    input_phasor = _phasor(x, periods_per_cycle)
    if not abs(input_phasor) > MIN_INPUT_AMPLITUDE * np.max(np.abs(x)):
        raise FitError(f"the input holds no tone of {periods_per_cycle} periods per cycle"
                       f" (amplitude {abs(input_phasor):.3g})")
    return _phasor(y, periods_per_cycle) / input_phasor


def fit_complex_gains(frequencies_hz, gains, fs):
    """Levy's fit of G(w) (1 - a1 e^-jw - a2 e^-2jw) = b1 + b2 e^-jw, real and imaginary rows stacked."""
    frequency = _sequence(frequencies_hz, "frequencies_hz")
    response = _sequence(gains, "gains", complex)
    if len(frequency) != len(response):
        raise FitError(f"frequencies_hz has {len(frequency)} values and gains has {len(response)}")
    _sample_rate(fs)
    if len(frequency) < MIN_TONES:
        raise FitError(f"{len(frequency)} tones, the fit needs at least {MIN_TONES}")
    outside = (frequency <= 0) | (frequency >= fs / 2)
    if outside.any():
        raise FitError(f"{frequency[outside][0]} Hz is not between 0 and fs/2 = {fs / 2} Hz")

    # G = a1 G e^-jw + a2 G e^-2jw + b1 + b2 e^-jw
    inverse = np.exp(-2j * np.pi * frequency / fs)
    columns = np.column_stack([response * inverse, response * inverse ** 2, np.ones(len(frequency)), inverse])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([response.real, response.imag])
    (a1, a2, b1, b2), residual = _solve(matrix, target, "the complex-gain fit")
    return FitResult(a1=float(a1), a2=float(a2), b1=float(b1), b2=float(b2), offset=0.0,
                     residual_rms=residual, samples=len(target))


# SYNTHETIC SWEEP

@dataclass(frozen=True)
class Tone:
    periods: int                # clock periods per cycle
    cycles: int
    amplitude: float            # V

    def __post_init__(self):
        if not (isinstance(self.periods, (int, np.integer)) and self.periods > 2):
            raise ValueError(f"a tone needs a whole number of periods above 2 per cycle, got {self.periods!r}")
        if not (isinstance(self.cycles, (int, np.integer)) and self.cycles >= 1):
            raise ValueError(f"a tone needs a whole number of cycles, got {self.cycles!r}")
        if not math.isfinite(self.amplitude):
            raise ValueError(f"amplitude must be finite, got {self.amplitude!r}")


def tone_plan(periods=(50, 32, 25, 20, 16, 12), cycles=2, amplitude=0.05):
    return tuple(Tone(periods=count, cycles=cycles, amplitude=amplitude) for count in periods)


def coefficients(counts):
    """a1, a2, b1, b2 of the band-pass T(z) for unit counts A, B, C, D, F, G."""
    a, b, c, d, f, g = (counts[key] for key in "ABCDFG")
    leading = d * (b + f)
    return ((2 * d * b + d * f - a * c) / leading, -d * b / leading, -g * d / leading, g * d / leading)


def stepped_sine(plan, times_s, start_s, fs=SAMPLE_RATE):
    """The plan's tones back to back from start_s, zero outside them."""
    values = np.zeros(len(times_s))
    begin = start_s
    for tone in plan:
        length = tone.periods * tone.cycles / fs
        inside = (times_s >= begin) & (times_s < begin + length)
        values[inside] = tone.amplitude * np.sin(2 * np.pi * fs * (times_s[inside] - begin) / tone.periods)
        begin += length
    return values


def synthetic_run(counts, plan, input_delay_s=0.0, sample_phase="o", lead_periods=20, offset=0.0,
                  fs=SAMPLE_RATE):
    """(inputs, outputs) as the sweep bench reads them, from the exact recursion of the band-pass T(z)."""
    if sample_phase not in ("o", "e"):
        raise ValueError(f"sample_phase must be 'o' or 'e', got {sample_phase!r}")
    if not (isinstance(lead_periods, (int, np.integer)) and lead_periods >= 0):
        raise ValueError(f"lead_periods must be a whole number, got {lead_periods!r}")

    total = lead_periods + sum(tone.periods * tone.cycles for tone in plan)
    period = 1 / fs
    end_of_e = np.arange(total) * period
    captured = stepped_sine(plan, end_of_e - period / 2, lead_periods * period, fs)

    # circuit
    a1, a2, b1, b2 = coefficients(counts)
    outputs = np.zeros(total)
    for n in range(total):
        outputs[n] = (a1 * (outputs[n - 1] if n >= 1 else 0.0) + a2 * (outputs[n - 2] if n >= 2 else 0.0)
                      + b1 * captured[n] + b2 * (captured[n - 1] if n >= 1 else 0.0) + offset)

    # bench readout
    read_at = end_of_e - (period / 2 if sample_phase == "o" else 0.0) + input_delay_s
    inputs = stepped_sine(plan, read_at, lead_periods * period, fs)
    return inputs, outputs
