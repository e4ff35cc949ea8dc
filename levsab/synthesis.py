import itertools
import math
from dataclasses import dataclass, field

import numpy as np
import sympy

BOLTZMANN = 1.380649e-23
MIN_UNIT_FF = 200.0

# cap_mim_m3_1 of the combined models: area capacitance in fF/um2 and edge growth in um
MIM_CORNERS = {"typical": (2.0, 0.15), "high": (2.23, 0.245), "low": (1.78, 0.055)}

z, w = sympy.symbols("z w")  # w is z^-1/2, so z^-1 is w**2
A, B, C, D, F, G, I, J, K = sympy.symbols("A B C D F G I J K", positive=True)
alpha, beta, m, epsilon = sympy.symbols("alpha beta m epsilon", real=True)


class SpecError(ValueError):
    pass


# TARGET

@dataclass(frozen=True)
class Target:
    f0: float = 80e3
    q: float = 0.7071
    fs: float = 2e6
    unit_ff: float = MIN_UNIT_FF
    peak_gain: float = 1.0

    def __post_init__(self):
        for name in ("f0", "q", "fs", "unit_ff", "peak_gain"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpecError(f"{name} must be a finite number, got {value!r}")
            if value <= 0:
                raise SpecError(f"{name} must be positive, got {value}")
        if self.f0 >= self.fs / 2:
            raise SpecError(f"f0 = {self.f0} Hz is not below fs/2 = {self.fs / 2} Hz")
        if self.q <= 0.5:
            raise SpecError(f"Q = {self.q} gives real poles; a pole pair needs Q above 0.5")
        if self.unit_ff < MIN_UNIT_FF:
            raise SpecError(f"unit of {self.unit_ff} fF is below the {MIN_UNIT_FF:.0f} fF minimum")


def mim_side_um(unit_ff):
    """Drawn side of a square unit, rounded up to the 0.01 um grid."""
    area, growth = MIM_CORNERS["typical"]
    return math.ceil((math.sqrt(unit_ff / area) - growth) * 100 - 1e-9) / 100


def mim_unit_ff(side_um, corner="typical"):
    area, growth = MIM_CORNERS[corner]
    return area * (side_um + growth) ** 2


def pole_coefficients(target):
    """alpha and beta of 1 - alpha z^-1 + beta z^-2, with the s-plane pair mapped by z = exp(sT)."""
    w0 = 2 * math.pi * target.f0 / target.fs
    sigma = w0 / (2 * target.q)
    wd = w0 * math.sqrt(1 - 1 / (4 * target.q ** 2))
    radius = math.exp(-sigma)
    return 2 * radius * math.cos(wd), radius ** 2


def normalized_ratios(target):
    """F and C with A = B = D = 1, eqs. (13a) and (13b)."""
    a, b = pole_coefficients(target)
    return {"alpha": a, "beta": b, "F": (1 - b) / b, "C": (1 + b - a) / b}


# TRANSFER FUNCTIONS

def denominator():
    return D * (B + F) - (2 * D * B + D * F - A * C) * w ** 2 + D * B * w ** 4


def t_7a():
    return -A * G * w ** 2 / denominator()


def t_8b():
    return -w * G * (B + F - B * w ** 2) / denominator()


def t_bandpass():
    """e-phase output with PCT G sampling in o and dumping in e."""
    return -G * D * w * (1 - w ** 2) / denominator()


def solve_phases(g_phase):
    """Charge balance of the two storage capacitors, one equation per phase.

    V1 is held on D and updated in o, V2 on B and updated in e. g_phase names
    the phase in which PCT G dumps its input charge ("o" in the paper's
    circuit, "e" in the band-pass one). Returns V2/Vin and V1/Vin.
    """
    v1, v2, vin = sympy.symbols("v1 v2 vin")
    charge_g = -G * w * vin
    o_phase = sympy.Eq(D * (1 - w ** 2) * v1, -C * w * v2 + (charge_g if g_phase == "o" else 0))
    e_phase = sympy.Eq((B + F - B * w ** 2) * v2, A * w * v1 + (charge_g if g_phase == "e" else 0))
    solution = sympy.solve([o_phase, e_phase], [v1, v2], dict=True)[0]
    return sympy.simplify(solution[v2] / vin), sympy.simplify(solution[v1] / vin)


def check_symbolic(target):
    """Raises unless (7a) with the derived ratios is the general form (12), and
    the phase equations give (8a), (8b) and the band-pass response."""
    ratios = normalized_ratios(target)
    a_num, b_num = sympy.nsimplify(ratios["alpha"]), sympy.nsimplify(ratios["beta"])
    f_sym = (1 - beta) / beta
    c_sym = (1 + beta - alpha) / beta
    t7a = t_7a().subs({A: 1, B: 1, D: 1, F: f_sym, C: c_sym})
    general = -G * beta * w ** 2 / (1 - alpha * w ** 2 + beta * w ** 4)
    if sympy.simplify(t7a - general) != 0:
        raise AssertionError("(7a) with the ratios of (13a) and (13b) is not the form (12)")
    numeric = sympy.simplify(t7a.subs({alpha: a_num, beta: b_num}) - general.subs({alpha: a_num, beta: b_num}))
    if numeric != 0:
        raise AssertionError("(7a) differs from (12) at the target's alpha and beta")

    v2, v1 = solve_phases("o")
    if sympy.simplify(v2 - t_7a()) != 0:
        raise AssertionError("the phase equations do not give (8a)")
    if sympy.simplify(v1 - t_8b()) != 0:
        raise AssertionError("the phase equations do not give (8b)")
    v2, _ = solve_phases("e")
    if sympy.simplify(v2 - t_bandpass()) != 0:
        raise AssertionError("the band-pass phase equations do not give -GD z^-1/2 (1 - z^-1)")
    return True


# TABLE I

GENERIC_NUMERATORS = {
    # (gamma, epsilon, delta) of m (gamma - epsilon z^-1 + delta z^-2), Table II
    "LP20": (1, -2, 1),
    "LP11": (0, -1, 1),
    "LP10": (1, -1, 0),
    "LP02": (0, 0, 1),
    "LP01": (0, -1, 0),
    "LP00": (1, 0, 0),
    "BP10": (1, 0, -1),
    "BP01": (0, -1, -1),
    "BP00": (1, 1, 0),
    "HP": (1, 2, 1),
    "HPN and LPN": (1, epsilon, 1),
    "AP": (beta, alpha, 1),
}


def _nonnegative(expression):
    """True, False or None (undecided) for expression >= 0 under the type's
    own conditions (0 < beta < 1, alpha > 0, epsilon between 0 and 2)."""
    if expression.is_number:
        return bool(expression >= 0)
    probes = [{alpha: 1.648, beta: 0.7009, epsilon: 1.0}, {alpha: 0.5, beta: 0.2, epsilon: 1.9},
              {alpha: 1.99, beta: 0.99, epsilon: 0.1}]
    values = [float(expression.subs(probe)) >= 0 for probe in probes]
    return values[0] if all(v == values[0] for v in values) else None


@dataclass
class ZeroPlacement:
    name: str
    equations: tuple = ()
    solution: dict = field(default_factory=dict)
    realizable: bool = False


def table_one():
    """Design equations and simple solution of Table I for each generic type.

    Matching (11) against (12) gives K+I = s gamma |m|, 2K+I+J-G = s epsilon |m|
    and K+J = s delta |m|, where s is the sign of m. G then equals
    s (gamma + delta - epsilon) |m| whatever K is, so a type is realizable when
    some s makes s gamma, s delta and s (gamma + delta - epsilon) non-negative,
    and K = min(s gamma, s delta) |m| is the simple solution.
    """
    magnitude = sympy.Symbol("|m|", positive=True)
    rows = []
    for name, (gamma, eps, delta) in GENERIC_NUMERATORS.items():
        row = ZeroPlacement(name)
        for sign in (1, -1):
            targets = [sympy.sympify(sign * value) for value in (gamma, eps, delta)]
            k_hat = None
            checks = [_nonnegative(targets[0]), _nonnegative(targets[2]),
                      _nonnegative(targets[0] + targets[2] - targets[1])]
            if None in checks:
                raise AssertionError(f"{name}: realizability undecided")
            if not all(checks):
                continue
            k_hat = targets[0] if _nonnegative(targets[2] - targets[0]) else targets[2]
            solution = {
                "K": sympy.simplify(k_hat * magnitude),
                "I": sympy.simplify((targets[0] - k_hat) * magnitude),
                "J": sympy.simplify((targets[2] - k_hat) * magnitude),
                "G": sympy.simplify((targets[0] + targets[2] - targets[1]) * magnitude),
            }
            residual = [
                solution["K"] + solution["I"] - targets[0] * magnitude,
                2 * solution["K"] + solution["I"] + solution["J"] - solution["G"] - targets[1] * magnitude,
                solution["K"] + solution["J"] - targets[2] * magnitude,
            ]
            if any(sympy.simplify(r) != 0 for r in residual):
                raise AssertionError(f"{name}: simple solution misses its design equations")
            row.equations = tuple(sympy.simplify(t * magnitude) for t in targets)
            row.solution = solution
            row.realizable = True
            break
        if not row.realizable:
            row.equations = tuple(sympy.sympify(v) * magnitude for v in (gamma, eps, delta))
        rows.append(row)
    return rows


def numerator_of_eleven(solution):
    """Numerator of (11) as m (gamma - epsilon z^-1 + delta z^-2), for a Table I solution."""
    k, i, j, g = (solution[key] for key in ("K", "I", "J", "G"))
    return -((k + i) - (2 * k + i + j - g) * w ** 2 + (k + j) * w ** 4)


# SCALING

def actual_from_scaled(scaled, f_ratio):
    """Eq. (14): a Table I value x-hat is (1 + F) x."""
    return {key: value / (1 + f_ratio) for key, value in scaled.items()}


def scale_level(counts, mu):
    """Eqs. (15) and (16): (A, D) -> (A/mu, D/mu) scales the o-phase output by mu
    and leaves the e-phase output alone."""
    if mu <= 0:
        raise SpecError(f"level scale must be positive, got {mu}")
    return {**counts, "A": counts["A"] / mu, "D": counts["D"] / mu}


# UNIT COUNTS

def poles_of(a, b, c, d, f, fs):
    """f0 and Q of the (7a) denominator for given capacitances."""
    roots = np.roots([d * (b + f), -(2 * d * b + d * f - a * c), d * b])
    if np.isreal(roots).all():
        return float("nan"), float("nan")
    s = np.log(roots[0]) * fs
    wn = abs(s)
    return wn / (2 * math.pi), wn / (2 * abs(s.real))


def bandpass_response(units, frequency, fs):
    zz = np.exp(2j * np.pi * np.asarray(frequency) / fs)
    den = (units["D"] * (units["B"] + units["F"])
           - (2 * units["D"] * units["B"] + units["D"] * units["F"] - units["A"] * units["C"]) / zz
           + units["D"] * units["B"] / zz ** 2)
    v2 = -units["G"] * units["D"] * zz ** -0.5 * (1 - 1 / zz) / den
    v1 = units["C"] * units["G"] / zz / den
    return v2, v1


@dataclass
class Design:
    target: Target
    alpha: float
    beta: float
    ratios: dict
    units: dict          # MiM units per capacitor of the array
    counts: dict         # A, B, C, D, F, G in units
    f0: float
    q: float
    f0_error_pct: float
    q_error_pct: float
    peak_gain: float
    peak_frequency: float
    v1_peak_gain: float
    candidates: list


def input_units(counts, target):
    """G in whole units for the target peak gain of the band-pass output."""
    frequency = np.linspace(target.f0 / 4, min(4 * target.f0, target.fs / 2), 2001)
    unit_gain, _ = bandpass_response({**counts, "G": 1}, frequency, target.fs)
    return max(1, round(target.peak_gain / np.abs(unit_gain).max()))


def array_units(counts):
    """Active MiM units: A, B, F, D, both PCTs (2 + 2 units per unit of C or G), X and Y."""
    return counts["A"] + counts["B"] + counts["F"] + counts["D"] + 4 * counts["C"] + 4 * counts["G"] + 2


def search_units(target, max_units=40, f0_tolerance_pct=0.25, q_tolerance_pct=0.5):
    """Whole unit counts near the ratios, fewest array units first."""
    ratios = normalized_ratios(target)
    found = []
    for c, b, a in itertools.product(range(1, 3), range(1, max_units + 1), range(1, max_units + 1)):
        f_ideal = ratios["F"] * b
        d_ideal = a * c / (ratios["C"] * b)
        for f, d in itertools.product({max(1, math.floor(f_ideal)), math.ceil(f_ideal)},
                                      {max(1, math.floor(d_ideal)), math.ceil(d_ideal)}):
            if d > max_units:
                continue
            f0, q = poles_of(a, b, c, d, f, target.fs)
            f0_error = 100 * (f0 / target.f0 - 1)
            q_error = 100 * (q / target.q - 1)
            if abs(f0_error) <= f0_tolerance_pct and abs(q_error) <= q_tolerance_pct:
                found.append({"A": a, "B": b, "C": c, "D": d, "F": f,
                              "f0": f0, "q": q, "f0_error_pct": f0_error, "q_error_pct": q_error})
    if not found:
        raise SpecError("no unit counts of at most "
                        f"{max_units} meet f0 within {f0_tolerance_pct}% and Q within {q_tolerance_pct}%")
    for entry in found:
        entry["G"] = input_units(entry, target)
        entry["array"] = array_units(entry)
        entry["error"] = math.hypot(entry["f0_error_pct"], entry["q_error_pct"])
    found.sort(key=lambda entry: (entry["array"], entry["error"]))
    return found


def feedback_factors(counts, summing_node_units=0.0):
    """Feedback factor of each phase, from the capacitors on the summing node.

    In e, B and F close the loop while A, node 2 of PCT G (2G to the fixed
    plate) and X load the node. In o, D closes it while node 2 of PCT C and X
    load it. summing_node_units adds the op-amp input and wiring capacitance.
    """
    feedback_e = counts["B"] + counts["F"]
    feedback_o = counts["D"]
    load_e = counts["A"] + 2 * counts["G"] + 1 + summing_node_units
    load_o = 2 * counts["C"] + 1 + summing_node_units
    return {"e": feedback_e / (feedback_e + load_e), "o": feedback_o / (feedback_o + load_o)}


def design(target=None):
    target = target or Target()
    alpha_value, beta_value = pole_coefficients(target)
    candidates = search_units(target)
    best = candidates[0]
    counts = {key: best[key] for key in "ABCDFG"}

    frequency = np.linspace(target.f0 / 20, target.fs / 2, 20001)
    v2, v1 = bandpass_response(counts, frequency, target.fs)
    peak = int(np.argmax(np.abs(v2)))

    units = {"A": counts["A"], "B": counts["B"], "F": counts["F"], "D": counts["D"],
             "C1": 2 * counts["C"], "C2": 2 * counts["C"],
             "G1": 2 * counts["G"], "G2": 2 * counts["G"], "X": 1, "Y": 1}
    return Design(target=target, alpha=alpha_value, beta=beta_value,
                  ratios=normalized_ratios(target), units=units, counts=counts,
                  f0=best["f0"], q=best["q"], f0_error_pct=best["f0_error_pct"],
                  q_error_pct=best["q_error_pct"], peak_gain=float(np.abs(v2[peak])),
                  peak_frequency=float(frequency[peak]), v1_peak_gain=float(np.abs(v1).max()),
                  candidates=candidates[:6])


# NOISE ESTIMATE

CORNERS = {
    # name: (temperature in C, MiM corner)
    "tt": (27, "typical"),
    "ss_cold": (-40, "high"),
    "ff_hot": (85, "low"),
}


def ktc_noise_density(result, frequency, temperature_c, mim_corner="typical"):
    """One-sided density in V^2/Hz of kT/C noise at the e-phase output.

    Every switched branch moves 2kTC of noise charge per period into its
    integrator: PCT C into D (o phase), and A, F and PCT G into B (e phase).
    V2 = (A z^-1/2 qD + D (1 - z^-1) qB) / den, with the charges white over
    the Nyquist band.
    """
    counts = result.counts
    fs = result.target.fs
    unit = mim_unit_ff(mim_side_um(result.target.unit_ff), mim_corner) * 1e-15
    kt = BOLTZMANN * (temperature_c + 273.15)
    charge_d = 2 * kt * counts["C"] * unit
    charge_b = 2 * kt * (counts["A"] + counts["F"] + counts["G"]) * unit
    zz = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fs)
    den = (counts["D"] * (counts["B"] + counts["F"])
           - (2 * counts["D"] * counts["B"] + counts["D"] * counts["F"] - counts["A"] * counts["C"]) / zz
           + counts["D"] * counts["B"] / zz ** 2) * unit
    gain_d = np.abs(counts["A"] * unit * zz ** -0.5 / den) ** 2
    gain_b = np.abs(counts["D"] * unit * (1 - 1 / zz) / den) ** 2
    return (gain_d * charge_d + gain_b * charge_b) / (unit ** 2) * 2 / fs


def ktc_noise_uvrms(result, temperature_c, mim_corner="typical", band=(1e3, 1e6), points=20000):
    """Hand sum of kT/C noise at the e-phase output, the density integrated over band."""
    frequency = np.linspace(band[0], min(band[1], result.target.fs / 2), points)
    density = ktc_noise_density(result, frequency, temperature_c, mim_corner)
    return math.sqrt(np.trapezoid(density, frequency)) * 1e6


# OP-AMP BUDGET

PHASE_TIME = 229e-9
JOIN_ADVANCE = 5e-9
SETTLING_ERROR = 0.002
FEEDBACK_FACTOR = 0.35
FULL_SCALE_VPP = 0.8                    # largest output sine in 0.1 Vpp steps whose THD holds -60 dB (doc/thd_full_scale.csv)
GBW_BUDGET_MHZ = 16

# The loop PCT stores V2 when its join switch opens, so the op-amp has the phase less the advance.
SETTLING_TIME = PHASE_TIME - JOIN_ADVANCE


def opamp_budget():
    constants = math.log(1 / SETTLING_ERROR)
    tau = SETTLING_TIME / constants
    gbw = 1 / (2 * math.pi * tau * FEEDBACK_FACTOR)
    return {"time_constants": constants, "tau_ns": tau * 1e9, "gbw_needed_mhz": gbw / 1e6,
            "gbw_budget_mhz": GBW_BUDGET_MHZ, "margin_pct": 100 * (GBW_BUDGET_MHZ * 1e6 / gbw - 1)}


def sampled_opamp_noise_uvrms(density_nv, gbw_mhz, feedback=FEEDBACK_FACTOR):
    return math.sqrt((density_nv * 1e-9) ** 2 * math.pi * gbw_mhz * 1e6 / (2 * feedback)) * 1e6
