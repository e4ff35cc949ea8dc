import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from levsab import synthesis
from levsab.analysis import model_7a, opamp_ac, reduction, spice, sweep
from levsab.analysis.spice import SimulationError

SUMMING_NODE = "sum"            # the op-amp's inverting input; the other input is vcm
# The bench's reset leaves the loop holding about 70 times the op-amp's offset, so Vout can leave the fit's range
# for some periods after it. The fit starts at the first tone.
SKIP_PERIODS = sweep.LEAD_PERIODS

# The kit's MiM model draws its own mismatch for every instance: a relative sigma of sw_mm_cmim over the square
# root of the drawn area in um2, with the area grown by sw_cap_mim_dw on each side.
MIM_MISMATCH = ("sw_mm_cmim", "continuous/models_global.spice")
MIM_GROWTH = ("sw_cap_mim_dw", "continuous/parameters_cap_nom.spice")

# MiM units of each capacitor group of the model of (7a), from the synthesis
GROUP_UNITS = {"A": "A", "B": "B", "D": "D", "F": "F", "Ca": "C1", "Cb": "C2", "Ga": "G1", "Gb": "G2"}
STEP = 1e-4                     # relative change of a group for its sensitivity


# BENCH

def offset(printed, count, skip=SKIP_PERIODS):
    """Summing node against vcm at the end of e, mean over the fit's window:
    the op-amp's input offset, plus the mean of Vout - vcm over its gain."""
    try:
        values = [printed[f"{SUMMING_NODE}_{index}"] for index in range(skip + 1, count)]
    except KeyError as error:
        raise SimulationError(f"the transient printed no {error.args[0]}") from error
    if not values:
        raise SimulationError(f"no periods after the first {skip} of {count}")
    return float(np.mean(values)) - sweep.VCM


def measure(header, netlist, workdir, vdd=1.5, corner=None, reduce=False):
    """With reduce, the bench runs on the reduced netlist whose merged
    instances draw their mismatch as one device of N times the area."""
    if reduce:
        netlist = reduction.reduced_copy(netlist, sweep.CELL, workdir, mismatch=True)
    ports = sweep.checked_ports(header, netlist)
    printed, inputs, outputs = sweep.transient(header, netlist, workdir, ports, vdd, "mismatch",
                                               probes=(SUMMING_NODE,))
    fitted = sweep.fitted_figures(inputs, outputs, SKIP_PERIODS)
    return {"f0_khz": fitted["f0_khz"], "q": fitted["q"], "offset_mv": 1e3 * offset(printed, sweep.period_count()),
            "vout_dc_mv": fitted["v2_dc_mv"], "idd_ua": 1e6 * printed["idd_a"]}


# HAND FIGURE

def kit_parameter(name, relative, kit="sky130A"):
    """A number of the kit's combined models, .param NAME = {value...}."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "combined" / relative
    if not path.is_file():
        raise SimulationError(f"no model file {path}")
    match = re.search(rf"\b{name}\s*=\s*\{{?\s*({spice.NUMBER})", path.read_text())
    if not match:
        raise SimulationError(f"no {name} in {path}")
    return float(match.group(1))


def unit_sigma(side_um=None, kit="sky130A"):
    """Relative sigma of one MiM unit in the kit's mismatch model."""
    side_um = synthesis.mim_side_um(synthesis.MIN_UNIT_FF) if side_um is None else side_um
    coefficient = kit_parameter(*MIM_MISMATCH, kit=kit)
    grown = side_um + 1e6 * kit_parameter(*MIM_GROWTH, kit=kit)
    return coefficient / grown


def sensitivities(units, fs=sweep.FS):
    """d ln f0 / d ln C and d ln Q / d ln C of each capacitor group of (7a),
    for groups of equal units."""
    def figures(groups):
        values = {"A": groups["A"], "B": groups["B"], "D": groups["D"], "F": groups["F"],
                  "C": model_7a.pct_value(groups["Ca"], groups["Cb"]),
                  "G": model_7a.pct_value(groups["Ga"], groups["Gb"])}
        return model_7a.model(values, fs)

    groups = {name: float(units[unit]) for name, unit in GROUP_UNITS.items()}
    f0, q = figures(groups)
    found = {}
    for name in groups:
        f0_moved, q_moved = figures({**groups, name: groups[name] * (1 + STEP)})
        found[name] = (math.log(f0_moved / f0) / STEP, math.log(q_moved / q) / STEP)
    return found


def hand_sigma(units=None, sigma_unit=None):
    """Relative sigma of f0 and of Q to first order, every unit drawn apart:
    a group of n units moves by sigma_unit / sqrt(n)."""
    units = synthesis.design().units if units is None else units
    sigma_unit = unit_sigma() if sigma_unit is None else sigma_unit
    f0_power = q_power = 0.0
    for name, (f0_sensitivity, q_sensitivity) in sensitivities(units).items():
        count = units[GROUP_UNITS[name]]
        if count < 1:
            raise SimulationError(f"group {name} has {count} units")
        f0_power += (f0_sensitivity * sigma_unit) ** 2 / count
        q_power += (q_sensitivity * sigma_unit) ** 2 / count
    return math.sqrt(f0_power), math.sqrt(q_power)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    reduce = "--reduced" in argv
    argv = [word for word in argv if word != "--reduced"]
    return opamp_ac.run_command("mismatch", functools.partial(measure, reduce=reduce), "build/mismatch", argv)


if __name__ == "__main__":
    sys.exit(main())
