import csv
import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from levsab.analysis import spice
from levsab.analysis.spice import Corner, SimulationError
from levsab.primitives.kit import DEVICES

VDD = 1.5
PROBE_W = 10.0                  # um; the kit's models scale with W, so one width serves every row
GATE_STEP = 0.002
GATE_TOP = 1.2
DRAIN_STEP = 0.05               # second drain level for gds
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

CORNERS = (
    Corner("tt", "tt", 27), Corner("tt_cold", "tt", -40), Corner("tt_hot", "tt", 85),
    Corner("ss_cold", "ss", -40, "high"), Corner("ss_hot", "ss", 85, "high"),
    Corner("ff_cold", "ff", -40, "low"), Corner("ff_hot", "ff", 85, "low"),
)


@dataclass(frozen=True)
class Probe:
    """One device of the op-amp at its operating point: form, finger L,
    current density in uA per um of W and |Vds| in V."""

    name: str
    form: str
    l: float
    density: float
    vds: float

    def __post_init__(self):
        if self.form not in DEVICES:
            raise ValueError(f"{self.name}: form must be one of {', '.join(DEVICES)}, got {self.form!r}")
        for field, value in (("l", self.l), ("density", self.density), ("vds", self.vds)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ValueError(f"{self.name}: {field} must be a positive number, got {value!r}")
        if self.vds + DRAIN_STEP > VDD:
            raise ValueError(f"{self.name}: |Vds| of {self.vds} V leaves no room in the supply")


def probes(opamp, vds=None):
    """The signal-path devices of an op-amp, at the currents its finger counts
    set.  vds maps a probe name to |Vds| in V; the defaults are the levels of
    a balanced op-amp at vcm = 0.5 V."""
    levels = {"pair": 0.45, "load": 0.6, "driver": 0.5, "source": 1.0}
    levels.update(vds or {})
    side = opamp.tail_ua / 2
    return (
        Probe("pair", "pmos", opamp.pair.l, side / (opamp.pair.fingers * opamp.pair.w), levels["pair"]),
        Probe("load", "nmos", opamp.load.l, side / (opamp.load.reference * opamp.load.w), levels["load"]),
        Probe("driver", "nmos", opamp.driver.l, opamp.driver_ua / (opamp.driver.fingers * opamp.driver.w),
              levels["driver"]),
        Probe("source", "pmos", opamp.source.l, opamp.finger_ua / opamp.source.w, levels["source"]),
    )


# SINGLE-DEVICE RUNS

def deck(probe_list, corner, data):
    """Every probe twice, at |Vds| and |Vds| + DRAIN_STEP, its source and body
    on the rail, the gate swept from the rail inwards."""
    lines = [f"* gm/Id of single devices at {corner.name}", corner.header(VDD),
             f"Vdd vdd 0 {VDD}", "Vgate gate 0 0", "Egate_p gate_p 0 vdd gate 1"]
    names = []
    for probe in probe_list:
        for step, level in (("a", probe.vds), ("b", probe.vds + DRAIN_STEP)):
            name = f"{probe.name}_{step}"
            names.append(name)
            if probe.form == "nmos":
                lines.append(f"Vd_{name} d_{name} 0 {level:g}")
                lines.append(f"X{name} d_{name} gate 0 0 {DEVICES['nmos']} w={PROBE_W:g} l={probe.l:g}")
            else:
                lines.append(f"Vd_{name} d_{name} 0 {VDD - level:g}")
                lines.append(f"X{name} d_{name} gate_p vdd vdd {DEVICES['pmos']} w={PROBE_W:g} l={probe.l:g}")
    lines += [".control", "set num_threads=1", f"dc Vgate 0 {GATE_TOP:g} {GATE_STEP:g}",
              f"wrdata {data} " + " ".join(f"abs(i(Vd_{name}))" for name in names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def read_currents(path, names):
    """wrdata writes a sweep column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable sweep ({error})") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 10:
        raise SimulationError(f"{path}: expected {2 * len(names)} columns, got {table.shape[1]}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: sweep holds a non-finite value")
    gate = table[:, 0]
    return gate, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def at_density(gate, current, current_step, density, name=""):
    """gm/Id and gds/Id where the device carries density uA/um."""
    wanted = density * 1e-6 * PROBE_W
    rising = np.all(np.diff(current) > 0)
    if not rising:
        raise SimulationError(f"{name}: drain current does not rise with the gate drive")
    if not current[0] < wanted < current[-1]:
        raise SimulationError(f"{name}: {density:g} uA/um is outside the swept range")
    gm = np.gradient(current, gate)
    gds = (current_step - current) / DRAIN_STEP
    log_current = np.log(current)
    where = np.log(wanted)
    gm_over_id = float(np.interp(where, log_current, gm / current))
    gds_over_id = float(np.interp(where, log_current, gds / current))
    vgs = float(np.interp(where, log_current, gate))
    return {"gm_id": gm_over_id, "gds_id": gds_over_id, "vgs": vgs}


NULL_VDS = 0.01
NULL_GATE = 1.0                 # vdd less the first-stage output at vcm


def characterise(probe_list, corner, workdir, null=None):
    """Device points of every probe, and with null (a Transistor) the
    on-resistance of the nulling device in kOhm at NULL_GATE."""
    probe_list = tuple(probe_list)
    triode = (Probe("null", "nmos", null.l, 1.0, NULL_VDS),) if null else ()
    text, names = deck(probe_list + triode, corner, "sweep.txt")
    spice.run(text, workdir, "gm_id")
    gate, currents = read_currents(Path(workdir) / "sweep.txt", names)
    points = {probe.name: at_density(gate, currents[f"{probe.name}_a"], currents[f"{probe.name}_b"],
                                     probe.density, probe.name)
              for probe in probe_list}
    if null:
        current = float(np.interp(NULL_GATE, gate, currents["null_a"])) * null.w * null.fingers / PROBE_W
        if not current > 0:
            raise SimulationError("null: no triode current at the gate level")
        points["null"] = {"r_kohm": NULL_VDS / current / 1e3}
    return points


# HAND FIGURES

LOAD_PF = 3.0
GAMMA = 2 / 3                   # channel thermal noise factor taken for the hand figure


def predict(opamp, points, temperature_c, load_pf=LOAD_PF):
    """First-order op-amp figures from the devices' gm/Id and gds/Id."""
    side = opamp.tail_ua * 1e-6 / 2
    driver = opamp.driver_ua * 1e-6
    gm1 = points["pair"]["gm_id"] * side
    gm3 = points["load"]["gm_id"] * side
    gm6 = points["driver"]["gm_id"] * driver
    first = gm1 / ((points["pair"]["gds_id"] + points["load"]["gds_id"]) * side)
    second = gm6 / ((points["driver"]["gds_id"] + points["source"]["gds_id"]) * driver)
    cc = opamp.cc_ff * 1e-15
    cancel = (1 + load_pf * 1e-12 / cc) / gm6
    kt = BOLTZMANN * (temperature_c + 273.15)
    white = 2 * 4 * kt * GAMMA / gm1 * (1 + gm3 / gm1)
    return {
        "gm1_ms": gm1 * 1e3, "gm3_ms": gm3 * 1e3, "gm6_ms": gm6 * 1e3,
        "gain_db": 20 * math.log10(first * second),
        "gbw_mhz": gm1 / (2 * math.pi * cc) / 1e6,
        "second_pole_mhz": gm6 / (2 * math.pi * load_pf * 1e-12) / 1e6,
        "white_nv": math.sqrt(white) * 1e9,
        "cancel_kohm": cancel / 1e3,
    }


def table(opamp, corners=CORNERS, workdir=None):
    """One row of device points and hand figures per corner."""
    rows = []
    with tempfile.TemporaryDirectory(prefix="levsab_gm_id_") as scratch:
        root = Path(workdir or scratch)
        for corner in corners:
            points = characterise(probes(opamp), corner, root / corner.name, null=opamp.null)
            rows.append({"corner": corner.name, "points": points,
                         **predict(opamp, points, corner.temperature)})
    return rows


# DESIGN RECORD

PARTS = (
    ("pair", "input pair, per side", "inp, inn; body on the tail"),
    ("load", "load mirror, per side", "first-stage load"),
    ("driver", "driver", "second stage"),
    ("source", "source mirror", "second-stage current"),
    ("tail", "tail mirror", "pair current"),
    ("bias", "bias mirror", "5 uA in, pbias out"),
    ("null", "nulling device", "triode, gate on vdd"),
)


def _size(part):
    fingers = getattr(part, "fingers", None)
    if fingers is None:
        fingers = f"{part.reference}:{part.output}"
    return f"{part.w:g}/{part.l:g}", fingers


MEASURED_CSV = Path(__file__).resolve().parent.parent.parent / "doc" / "opamp_corners.csv"
MEASURED = ("corner", "dc_gain_db", "gbw_mhz", "pm_deg", "noise_white_nv", "flicker_corner_khz", "idd_ua",
            "settle_error_pct")


def read_measured(path):
    """corner -> figures of the opamp_ac corner table, or None where the
    file does not exist.  Comment lines start with '#'."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in MEASURED if column not in (reader.fieldnames or ())]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    table = {}
    for row in reader:
        if None in row or None in row.values():
            raise ValueError(f"{path}: row {row.get('corner')!r} does not match the header")
        figures = {}
        for column in MEASURED[1:]:
            try:
                figures[column] = float(row[column])
            except ValueError:
                raise ValueError(f"{path}: {column} of {row['corner']} is {row[column]!r}") from None
            if not math.isfinite(figures[column]):
                raise ValueError(f"{path}: {column} of {row['corner']} is not finite")
        table[row["corner"]] = figures
    if not table:
        raise ValueError(f"{path}: no corner rows")
    return table


def record_lines(opamp, rows, measured=None, source="doc/opamp_corners.csv"):
    """The op-amp's sizes and the gm/Id derivation, for the design record,
    with the extracted op-amp's figures where measured is given."""
    currents = {"pair": opamp.tail_ua / 2, "load": opamp.tail_ua / 2, "driver": opamp.driver_ua,
                "source": opamp.driver_ua, "tail": opamp.tail_ua, "bias": opamp.pbias_ua}
    lines = [
        "## Op-amp sizing",
        "",
        "The op-amp is a two-stage Miller amplifier (levsab/blocks/opamp.py). A PMOS pair with its body"
        " on the tail drives an NMOS mirror, an NMOS driver with a PMOS current source makes the output,"
        f" and Cc of {opamp.cc_units} MiM units ({opamp.cc_ff / 1e3:.2f} pF) runs from the first-stage"
        " output through a triode NMOS to the output. Every current is a whole number of fingers of"
        f" the {opamp.ibias_ua:g} uA on ibias.",
        "",
        "| part | W/L per finger (um) | fingers | current | role |",
        "|---|---|---|---|---|",
    ]
    for name, title, role in PARTS:
        size, fingers = _size(getattr(opamp, name))
        current = f"{currents[name]:.2f} uA" if name in currents else "none at DC"
        lines.append(f"| {title} | {size} | {fingers} | {current} | {role} |")
    lines += [
        "",
        f"The supply takes {opamp.supply_ua:.1f} uA with the reference, against the 110 uA budget.",
        "",
        f"gm/Id and gds/Id come from single-device DC sweeps of the combined models (W = {PROBE_W:g} um,"
        " source and body on the rail, |Vds| at the balanced op-amp's level), read at each part's"
        f" current density. The hand figures take a {LOAD_PF:g} pF loop load, and the white noise takes"
        f" a channel noise factor of {GAMMA:.2f} for the pair and the load. The extracted op-amp's"
        " figures come from the opamp_ac bench.",
        "",
        "| corner | pair gm/Id | load gm/Id | driver gm/Id | gm1 | DC gain | gm1/(2 pi Cc) | gm6/(2 pi CL) | Rz | cancelling Rz | white noise |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        points = row["points"]
        lines.append(
            f"| {row['corner']} | {points['pair']['gm_id']:.1f} /V | {points['load']['gm_id']:.1f} /V |"
            f" {points['driver']['gm_id']:.1f} /V | {row['gm1_ms']:.3f} mS | {row['gain_db']:.1f} dB |"
            f" {row['gbw_mhz']:.1f} MHz | {row['second_pole_mhz']:.1f} MHz | {points['null']['r_kohm']:.2f} kOhm |"
            f" {row['cancel_kohm']:.2f} kOhm | {row['white_nv']:.1f} nV/rtHz |")
    hot = [row for row in rows if row["corner"] in ("ss_hot", "ff_hot")]
    worst_gbw = min(hot or rows, key=lambda row: row["gbw_mhz"])
    worst_noise = max(rows, key=lambda row: row["white_nv"])
    least_gain = min(rows, key=lambda row: row["gain_db"])
    spacing = min(row["second_pole_mhz"] / row["gbw_mhz"] for row in rows)
    lines += [
        "",
        f"The pair runs in moderate inversion, so gm1 falls with temperature and the slowest corner"
        f" is {worst_gbw['corner']} at {worst_gbw['gbw_mhz']:.1f} MHz by hand, above the 16 MHz budget."
        f" The driver's pole sits at {spacing:.2f} times the gain-bandwidth or more. The nulling"
        " device (Rz, on-resistance at 1.0 V of gate drive) exceeds 1/gm6, which moves the zero of Cc"
        " into the left half plane, and it stays near the value that would put the zero on the"
        " driver's pole, (1 + CL/Cc)/gm6. The least DC gain by hand is"
        f" {least_gain['gain_db']:.1f} dB at {least_gain['corner']}.",
        "",
        f"White noise is the line that the sizing does not hold. The hand figure peaks at"
        f" {worst_noise['white_nv']:.1f} nV/rtHz at {worst_noise['corner']}, and the kit's noise models"
        " read higher than the hand figure. The pair's area is bounded by its input capacitance, which"
        " loads the summing node and lowers the feedback factor, and its current by the 110 uA budget.",
        "",
    ]
    if measured is None:
        lines += [f"{source} does not exist yet, so no extracted figures are given.", ""]
        return lines
    lines += [
        f"The extracted op-amp, from {source} (`make opamp`, the opamp_ac and opamp_step benches on"
        " the extracted netlist), against the budget:",
        "",
        "| corner | DC gain | gain-bandwidth | phase margin | white noise | 1/f corner | supply | settling error |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in measured.items():
        lines.append(
            f"| {corner} | {figures['dc_gain_db']:.1f} dB | {figures['gbw_mhz']:.1f} MHz |"
            f" {figures['pm_deg']:.1f} deg | {figures['noise_white_nv']:.1f} nV/rtHz |"
            f" {figures['flicker_corner_khz']:.1f} kHz | {figures['idd_ua']:.1f} uA |"
            f" {figures['settle_error_pct']:.3f}% |")
    noisiest = max(measured, key=lambda corner: measured[corner]["noise_white_nv"])
    quietest = min(measured, key=lambda corner: measured[corner]["noise_white_nv"])
    lines += [
        "",
        f"White noise runs from {measured[quietest]['noise_white_nv']:.1f} nV/rtHz at {quietest} to"
        f" {measured[noisiest]['noise_white_nv']:.1f} nV/rtHz at {noisiest}, against 10 nV/rtHz.",
        "",
    ]
    return lines
