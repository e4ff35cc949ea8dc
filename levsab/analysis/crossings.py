import argparse
import sys
from pathlib import Path

from levsab.analysis import pct_cancel
from levsab.analysis.spice import Corner, SimulationError

VDD = 1.5       # the specification gives no supply range

Crossing = Corner


# Transistors against passives, and the two skewed processes at both ends
CROSSINGS = (
    Crossing("ss_cold_passives_low", "ss", -40, "low"),
    Crossing("ff_hot_passives_high", "ff", 85, "high"),
    Crossing("sf_cold", "sf", -40, "typical"),
    Crossing("sf_hot", "sf", 85, "typical"),
    Crossing("fs_cold", "fs", -40, "typical"),
    Crossing("fs_hot", "fs", 85, "typical"),
)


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
        header_file.write_text(crossing.header(VDD))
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
