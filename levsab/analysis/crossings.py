import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from levsab.analysis import pct_cancel
from levsab.analysis.spice import SimulationError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")
VDD = 1.5       # the specification gives no supply range


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temperature: float
    passives: str

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"{self.name}: unknown process {self.process!r}")
        if self.passives not in PASSIVES:
            raise ValueError(f"{self.name}: passives must be one of {', '.join(PASSIVES)}")
        if not -40 <= self.temperature <= 85:
            raise ValueError(f"{self.name}: {self.temperature} C is outside -40 to 85 C")


# Transistors against passives, and the two skewed processes at both ends
CROSSINGS = (
    Crossing("ss_cold_passives_low", "ss", -40, "low"),
    Crossing("ff_hot_passives_high", "ff", 85, "high"),
    Crossing("sf_cold", "sf", -40, "typical"),
    Crossing("sf_hot", "sf", 85, "typical"),
    Crossing("fs_cold", "fs", -40, "typical"),
    Crossing("fs_hot", "fs", 85, "typical"),
)


def header(crossing, kit="sky130A"):
    """Model includes of the combined library, in the order of the kit's own corner files."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    combined = Path(root) / kit / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SimulationError(f"no combined model library for {kit} under {root}")
    level = {"typical": "nom", "low": "low", "high": "high"}[crossing.passives]
    rescap = "res_typical__cap_typical" if crossing.passives == "typical" else f"res_{level}__cap_{level}"
    files = [
        f"continuous/parameters_fet_{crossing.process}.spice",
        f"continuous/parameters_res_{level}.spice",
        f"continuous/parameters_cap_{level}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{crossing.process}.spice",
        f"corners/{crossing.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* {crossing.name}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SimulationError(f"no model file {path}")
        lines.append(f".include {path}")
    lines += [f".temp {crossing.temperature:g}", f".param vdd={VDD}"]
    return "\n".join(lines) + "\n"


ROWS = (
    # figure, limit as (low, high)
    ("charge_error_pct", (-0.2, 0.2)),
    ("shift_both_pct", (-0.05, 0.05)),
    ("shift_node1_ratio", (0.9, 1.1)),
    ("cp_mismatch_ff", (-2.0, 2.0)),
)


def run_pct(extracted, schematic, workdir):
    """The PCT's cancellation bench at every crossing; returns rows of
    (crossing, netlist, figure, value, met)."""
    results = []
    for crossing in CROSSINGS:
        folder = Path(workdir) / crossing.name
        folder.mkdir(parents=True, exist_ok=True)
        header_file = folder / "header.spice"
        header_file.write_text(header(crossing))
        for label, netlist in (("extracted", extracted), ("schematic", schematic)):
            figures = pct_cancel.measure(header_file, netlist, folder / label, VDD)
            for figure, (low, high) in ROWS:
                value = figures[figure]
                results.append((crossing.name, label, figure, value, low <= value <= high))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.crossings")
    parser.add_argument("--extracted", default="build/extracted/pct.spice")
    parser.add_argument("--schematic", default="build/spice/pct.spice")
    parser.add_argument("--workdir", default="build/crossings")
    args = parser.parse_args(argv)
    try:
        results = run_pct(args.extracted, args.schematic, args.workdir)
    except (SimulationError, OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print("| crossing | netlist | figure | value | met |")
    print("|---|---|---|---|---|")
    for name, label, figure, value, met in results:
        print(f"| {name} | {label} | {figure} | {value:.4g} | {'yes' if met else 'NO'} |")
    return 0 if all(row[-1] for row in results) else 1


if __name__ == "__main__":
    sys.exit(main())
