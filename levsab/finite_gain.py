import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from levsab import synthesis

ROOT = Path(__file__).resolve().parent.parent
CORNERS_CSV = ROOT / "doc" / "opamp_corners.csv"
CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLUMNS = ("corner", "dc_gain_db", "gbw_mhz", "cin_ff")
HOLD_UNITS = 1          # X, on the summing node in both phases

# STATE AT THE END OF A PHASE
STATE = ("B", "D", "C", "G", "out", "sum")
B_CHARGE, D_CHARGE, C_CHARGE, G_CHARGE, OUTPUT, SUMMING = range(len(STATE))


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class OpAmp:
    dc_gain_db: float = math.inf
    gbw_mhz: float = math.inf
    cin_ff: float = 0.0

    def __post_init__(self):
        for name in ("dc_gain_db", "gbw_mhz", "cin_ff"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise ModelError(f"{name} must be a number, got {value!r}")
        if self.dc_gain_db <= 0:
            raise ModelError(f"dc_gain_db must be positive, got {self.dc_gain_db}")
        if self.gbw_mhz <= 0:
            raise ModelError(f"gbw_mhz must be positive, got {self.gbw_mhz}")
        if not 0 <= self.cin_ff < math.inf:
            raise ModelError(f"cin_ff must be zero or more and finite, got {self.cin_ff}")

    @property
    def inverse_gain(self):
        return 10 ** (-self.dc_gain_db / 20)


# PERIOD MAP

def settling_errors(counts, opamp, input_units=0.0, time=synthesis.SETTLING_TIME):
    """Fraction of each phase's output step left after time."""
    factors = synthesis.feedback_factors(counts, input_units)
    # A one-pole op-amp of finite gain closes its loop at GBW (beta + 1/A0), slightly faster than GBW beta.
    return {phase: math.exp(-2 * math.pi * opamp.gbw_mhz * 1e6 * (beta + opamp.inverse_gain) * time)
            for phase, beta in factors.items()}


def _phase(charge, feedback, total, inverse_gain, error):
    """Output and summing node at the end of a phase, as rows over the state
    that the previous phase left. charge is the summing node's charge."""
    start = np.zeros(len(STATE))
    start[OUTPUT] = 1
    final = -charge / (feedback + total * inverse_gain)
    output = (1 - error) * final + error * start
    summing = (charge + feedback * output) / total
    return output, summing


def period_matrix(counts, inverse_gain=0.0, errors=None, input_units=0.0):
    """State after an e phase against the state after the previous one, with
    the o phase between them. errors gives the settling error of each phase."""
    errors = errors or {"e": 0.0, "o": 0.0}
    factors = synthesis.feedback_factors(counts, input_units)
    carried = HOLD_UNITS + input_units
    identity = np.eye(len(STATE))

    # o phase, D in the loop
    feedback = counts["D"]
    charge = identity[D_CHARGE] + identity[C_CHARGE] + carried * identity[SUMMING]
    output, summing = _phase(charge, feedback, feedback / factors["o"], inverse_gain, errors["o"])
    odd = identity.copy()
    odd[D_CHARGE] = feedback * (summing - output)
    odd[C_CHARGE] = 2 * counts["C"] * summing
    # Node 2 is joined to node 1 while it samples, and node 1 starts at vcm, so half its charge stays.
    odd[G_CHARGE] = identity[G_CHARGE] / 2
    odd[OUTPUT] = output
    odd[SUMMING] = summing

    # e phase, B and F in the loop
    feedback = counts["B"] + counts["F"]
    charge = (identity[B_CHARGE] + identity[G_CHARGE] - counts["A"] * identity[OUTPUT]
              + carried * identity[SUMMING])
    output, summing = _phase(charge, feedback, feedback / factors["e"], inverse_gain, errors["e"])
    even = identity.copy()
    even[B_CHARGE] = counts["B"] * (summing - output)
    even[C_CHARGE] = identity[C_CHARGE] / 2 + counts["C"] * output
    even[G_CHARGE] = 2 * counts["G"] * summing
    even[OUTPUT] = output
    even[SUMMING] = summing
    return even @ odd


def pole_pair(matrix, fs, near=None):
    """f0 and Q of the complex eigenvalue pair of a period map, the one
    nearest to the pole near if given, else the largest."""
    eigenvalues = np.linalg.eigvals(matrix)
    upper = [value for value in eigenvalues if value.imag > 1e-12 * abs(value)]
    if not upper:
        raise ModelError("the period map has no complex pole pair")
    if near is None:
        pole = max(upper, key=abs)
    else:
        pole = min(upper, key=lambda value: abs(value - near))
    s = np.log(pole) * fs
    return abs(s) / (2 * math.pi), abs(s) / (2 * abs(s.real))


def ideal_pole(counts):
    """Upper pole of the (7a) denominator."""
    roots = np.roots([counts["D"] * (counts["B"] + counts["F"]),
                      -(2 * counts["D"] * counts["B"] + counts["D"] * counts["F"] - counts["A"] * counts["C"]),
                      counts["D"] * counts["B"]])
    return max(roots, key=lambda root: root.imag)


# PREDICTION

@dataclass
class Prediction:
    opamp: OpAmp
    input_units: float
    errors: dict            # settling error of each phase
    f0: float
    q: float
    f0_error_pct: float     # against the same unit counts with an ideal op-amp
    q_error_pct: float


def predict(result, opamp, time=synthesis.SETTLING_TIME):
    input_units = opamp.cin_ff / result.target.unit_ff
    errors = settling_errors(result.counts, opamp, input_units, time)
    matrix = period_matrix(result.counts, opamp.inverse_gain, errors, input_units)
    f0, q = pole_pair(matrix, result.target.fs, ideal_pole(result.counts))
    return Prediction(opamp=opamp, input_units=input_units, errors=errors, f0=f0, q=q,
                      f0_error_pct=100 * (f0 / result.f0 - 1), q_error_pct=100 * (q / result.q - 1))


def sensitivities(counts, fs, step=1e-6):
    """Relative f0 and Q shift per unit of small settling error (in e, in o
    and in both) and per unit of 1/A0."""
    near = ideal_pole(counts)
    f0, q = pole_pair(period_matrix(counts), fs, near)
    cases = {
        "e": {"errors": {"e": step, "o": 0.0}},
        "o": {"errors": {"e": 0.0, "o": step}},
        "both": {"errors": {"e": step, "o": step}},
        "gain": {"inverse_gain": step},
    }
    shifts = {}
    for name, arguments in cases.items():
        shifted_f0, shifted_q = pole_pair(period_matrix(counts, **arguments), fs, near)
        shifts[name] = ((shifted_f0 / f0 - 1) / step, (shifted_q / q - 1) / step)
    return shifts


# OP-AMP CORNERS

def _number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {column} {text!r} is not a finite number")
    return value


def read_corners(path, corners=CORNERS):
    """(corner, OpAmp) for each of corners, in that order, from a CSV whose
    comment lines start with '#'."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise ModelError(f"{path}: no header line")
    reader = csv.DictReader([line for _, line in numbered])
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")

    found = {}
    for row in reader:
        where = f"{path} line {numbered[reader.line_num - 1][0]}"
        if None in row:
            raise ModelError(f"{where}: more fields than the header")
        if any(row[column] is None for column in COLUMNS):
            raise ModelError(f"{where}: fewer fields than the header")
        corner = row["corner"].strip()
        if not corner:
            raise ModelError(f"{where}: no corner name")
        if corner in found:
            raise ModelError(f"{where}: corner {corner} given twice")
        values = {column: _number(row[column].strip(), column, where) for column in COLUMNS[1:]}
        try:
            found[corner] = OpAmp(**values)
        except ModelError as error:
            raise ModelError(f"{where}: {error}") from None

    absent = [corner for corner in corners if corner not in found]
    if absent:
        raise ModelError(f"{path}: no row for corner {', '.join(absent)}")
    return [(corner, found[corner]) for corner in corners]


# DESIGN RECORD

def _gain(opamp):
    return "infinite" if math.isinf(opamp.dc_gain_db) else f"{opamp.dc_gain_db:g} dB"


def _bandwidth(opamp):
    return "infinite" if math.isinf(opamp.gbw_mhz) else f"{opamp.gbw_mhz:.1f} MHz"


def _error(value):
    return "0" if value == 0 else f"{value:.1e}"


def _figures(prediction):
    return (f"{_error(prediction.errors['e'])} | {prediction.f0 / 1e3:.3f} kHz | {prediction.f0_error_pct:+.3f}% |"
            f" {prediction.q:.4f} | {prediction.q_error_pct:+.3f}% |")


def budget_points():
    budget = synthesis.opamp_budget()
    gbw = budget["gbw_budget_mhz"]
    return [OpAmp(55, gbw), OpAmp(60, gbw), OpAmp(66, gbw), OpAmp(dc_gain_db=60),
            OpAmp(gbw_mhz=round(budget["gbw_needed_mhz"], 1)), OpAmp(gbw_mhz=gbw)]


def record_lines(result, corners_csv=CORNERS_CSV):
    counts, fs = result.counts, result.target.fs
    factors = synthesis.feedback_factors(counts)
    shifts = sensitivities(counts, fs)
    budget = synthesis.opamp_budget()
    at_budget = OpAmp(gbw_mhz=budget["gbw_budget_mhz"])
    errors_at_budget = settling_errors(counts, at_budget)
    static = predict(result, OpAmp(dc_gain_db=60))
    needed = OpAmp(gbw_mhz=round(budget["gbw_needed_mhz"], 1))
    try:
        shown = Path(corners_csv).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(corners_csv)

    lines = [
        "## Finite gain and bandwidth",
        "",
        "We model the shared op-amp as one pole with DC gain A0 and gain-bandwidth GBW, whose output is"
        " a voltage source. Each phase starts from the output that the other phase left and settles for"
        f" {synthesis.SETTLING_TIME * 1e9:.0f} ns with the time constant 1/(2 pi GBW (beta + 1/A0)), where"
        " beta is that phase's feedback factor from the unit counts and the op-amp input capacitance."
        " The output is taken as held through the dead zones, as X and Y hold it. PCT C samples at its"
        f" join edge, {synthesis.JOIN_ADVANCE * 1e9:.0f} ns before the phase ends, and the model takes that"
        " settling time for every sample, which overstates the error of the others a little.",
        "",
        "The summing node ends each phase at -Vout/A0 plus what is left of the step, so every capacitor"
        " on it holds some charge. B and D keep theirs as their state, X and the op-amp input carry theirs"
        " into the next phase, and node 2 of each PCT keeps half of its charge through the join. One clock"
        " period is then a linear map of six states (the charges on B, D and the node 2 of each PCT, the"
        " output and the summing node), and its complex eigenvalue pair gives f0 and Q"
        " (levsab/finite_gain.py). Errors below are against the same unit counts with an ideal op-amp"
        f" ({result.f0 / 1e3:.3f} kHz, Q = {result.q:.4f}), which the model gives exactly. The tests"
        " compare it with a first-order hand calculation, with the exact quadratic of the static case and"
        " with an ngspice run of the same circuit with ideal switches around a one-pole op-amp.",
        "",
        "Shift of f0 and Q, relative, for a small settling error e or a finite gain A0 with no input"
        " capacitance:",
        "",
        "| error | f0 | Q |",
        "|---|---|---|",
        f"| e in the e phase only | {shifts['e'][0]:+.2f} e | {shifts['e'][1]:+.2f} e |",
        f"| e in the o phase only | {shifts['o'][0]:+.2f} e | {shifts['o'][1]:+.2f} e |",
        f"| e in both phases | {shifts['both'][0]:+.2f} e | {shifts['both'][1]:+.2f} e |",
        f"| finite DC gain | {shifts['gain'][0]:+.2f} / A0 | {shifts['gain'][1]:+.2f} / A0 |",
        "",
        f"The o phase closes its loop with beta = {factors['o']:.3f} against {factors['e']:.3f} in e, so its"
        f" settling error is far smaller ({errors_at_budget['o']:.0e} against {errors_at_budget['e']:.1e} at"
        f" {budget['gbw_budget_mhz']} MHz) and the e-phase row is the one that counts. At the budget's"
        f" {synthesis.SETTLING_ERROR * 100:g}% the e phase moves f0 by"
        f" {shifts['e'][0] * synthesis.SETTLING_ERROR * 100:+.3f}% and Q by"
        f" {shifts['e'][1] * synthesis.SETTLING_ERROR * 100:+.2f}%. The DC gain weighs more: 60 dB alone"
        f" moves Q by {static.q_error_pct:+.2f}%.",
        "",
        f"At the budget's points below, with no input capacitance, {needed.gbw_mhz:g} MHz is"
        f" the gain-bandwidth that the budget needs for {synthesis.SETTLING_ERROR * 100:g}% at beta ="
        f" {synthesis.FEEDBACK_FACTOR}. The unit counts give beta = {factors['e']:.3f} in e, which leaves"
        f" {100 * settling_errors(counts, needed)['e']:.2f}% there.",
        "",
        "| DC gain | gain-bandwidth | settling error in e | f0 | f0 error | Q | Q error |",
        "|---|---|---|---|---|---|---|",
    ]
    for opamp in budget_points():
        lines.append(f"| {_gain(opamp)} | {_bandwidth(opamp)} | " + _figures(predict(result, opamp)))
    lines += ["", "### Op-amp corners", ""]
    if not Path(corners_csv).is_file():
        lines.append(f"{shown} does not exist yet, so no per-corner figures are given.")
    else:
        lines += [
            f"From the op-amp's figures in {shown}, with its input capacitance on the summing node:",
            "",
            "| corner | DC gain | gain-bandwidth | input capacitance | settling error in e | f0 | f0 error"
            " | Q | Q error |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for corner, opamp in read_corners(corners_csv):
            lines.append(f"| {corner} | {_gain(opamp)} | {_bandwidth(opamp)} | {opamp.cin_ff:.0f} fF | "
                         + _figures(predict(result, opamp)))
    lines += [
        "",
        "The sweep bench of the biquad prints this prediction beside its measured f0 and Q at each"
        " corner, from the op-amp's figures at the same corner (rows f0_finite_gain and q_finite_gain)."
        " The prediction gates nothing.",
        "",
    ]
    return lines
