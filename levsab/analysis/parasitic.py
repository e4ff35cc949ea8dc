import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from levsab.analysis import fit, model_7a, opamp_ac, reduction, spice, sweep, table
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

CELL = biquad.CELL
GROUND = "vss"
ADDED_F = 50e-15
PLAN = (32, 25, 20)             # the sweep's tones near f0
CYCLES = 1
NODE1_CORNERS = ("tt",)         # where the node-1-only run is made
LOOP_NODES = biquad.PCT_NETS[biquad.LOOP_PCT][:2]
NODES = tuple(net for nets in biquad.PCT_NETS.values() for net in nets[:2])
NODES_1 = tuple(nets[0] for nets in biquad.PCT_NETS.values())
MIM_CORNERS = ("typical", "low", "high")


# LOADED NETLIST

def loaded(netlist_text, loads, cell=CELL, ground=GROUND):
    """A copy of the netlist with a capacitor from each loaded net of cell to
    ground. A net that cell does not have fails: ngspice would make a new,
    unconnected node for it and run on."""
    try:
        nets = model_7a.flatten(netlist_text, cell).nets
    except model_7a.ModelError as error:
        raise SimulationError(str(error)) from error
    missing = [net for net in list(loads) + [ground] if net.lower() not in nets]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not in {cell} of the simulated netlist")
    lines = netlist_text.splitlines()
    _, end = spice.subckt_span(lines, cell)
    added = []
    for net, farads in loads.items():
        if not isinstance(farads, float) or not math.isfinite(farads) or farads <= 0:
            raise SimulationError(f"the load on {net} must be a positive capacitance, got {farads!r}")
        added.append(f"Cparasitic_{net} {net} {ground} {farads:g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# RUNS

def runs(corner):
    found = [("base", {}), ("both", {net: ADDED_F for net in NODES})]
    if corner in NODE1_CORNERS:
        found.append(("node1", {net: ADDED_F for net in NODES_1}))
    return found


def node_voltages(printed, count, probes=NODES):
    """Mean e-phase voltage of each probed node, from the end of e in every
    period after the lead."""
    voltages = {}
    for net in probes:
        try:
            levels = [printed[f"{net}_{index}"] for index in range(sweep.LEAD_PERIODS, count)]
        except KeyError as error:
            raise SimulationError(f"the transient printed no {error.args[0]}") from error
        voltages[net] = float(np.mean(levels))
    return voltages


def least(voltages):
    if not voltages:
        raise SimulationError("no node voltages")
    return min(voltages.values())


# FIGURES

def shifts(base, other, prefix=""):
    return {f"{prefix}f0_shift_pct": 100 * (other["f0_khz"] / base["f0_khz"] - 1),
            f"{prefix}q_shift_pct": 100 * (other["q"] / base["q"] - 1)}


def node1_prediction(netlist_text, corner, added=ADDED_F):
    """f0 shift in % by eq. (3) for added on node 1 of the loop PCT, on the
    model of (7a) with the netlist's capacitors. PCT G's node 1 moves only the
    gain, which (7a) does not hold."""
    values = model_7a.biquad_values(netlist_text, CELL, biquad.MODEL_GROUPS, corner, biquad.NODE_PARASITICS)
    node1, node2 = LOOP_NODES
    totals = model_7a.net_totals(netlist_text, CELL, LOOP_NODES, corner)
    scale = (model_7a.pct_share(totals[node1] + added, totals[node2])
             / model_7a.pct_share(totals[node1], totals[node2]))
    return f0_shift(values, scale)


def f0_shift(values, scale, base_scale=1.0):
    """f0 shift in % of the model of (7a) when C goes from base_scale to scale
    times its value."""
    f0, _ = model_7a.model(dict(values, C=values["C"] * base_scale), sweep.FS)
    moved, _ = model_7a.model(dict(values, C=values["C"] * scale), sweep.FS)
    return 100 * (moved / f0 - 1)


def fault_shift(values, node1, node2, extra, added=ADDED_F):
    """f0 shift in % that this bench reads on a loop PCT whose node 1 carries
    extra more than node1, by eq. (3) on the model of (7a). node1 and node2
    are the whole capacitances on the nodes of the clean block, whose C is
    the one in values."""
    clean = model_7a.pct_share(node1, node2)
    before = model_7a.pct_share(node1 + extra, node2) / clean
    after = model_7a.pct_share(node1 + extra + added, node2 + added) / clean
    return f0_shift(values, after, before)


def measure(header, netlist, workdir, vdd=1.5, corner=None, reduce=True):
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("no corner named (SIGNOFF_CORNER or --corner)")
    netlist = reduction.bench_netlist(netlist, CELL, workdir, reduce)
    text = netlist.read_text()
    ports = sweep.checked_ports(header, netlist)
    count = sweep.period_count(PLAN, CYCLES)
    source = sweep.input_source(PLAN, CYCLES)
    workdir = Path(workdir)
    opamp_ac.kit_init(workdir)

    # every loaded copy is written, and its nets checked, before the first run
    copies = {}
    for name, loads in runs(corner):
        copies[name] = workdir / f"{name}.spice"
        copies[name].write_text(loaded(text, loads))

    fitted, figures = {}, {}
    for name, copy in copies.items():
        deck = sweep.deck(Path(header).resolve(), copy.resolve(), ports, vdd, count, source, probes=NODES)
        printed = spice.run(deck, workdir, name)
        inputs, outputs = sweep.samples(printed, count)
        fitted[name] = sweep.fitted_figures(inputs, outputs)
        if name == "both":
            voltages = node_voltages(printed, count)
            figures.update({f"{net}_v": value for net, value in voltages.items()})
            figures["node_v_least"] = least(voltages)

    figures.update({"f0_base_khz": fitted["base"]["f0_khz"], "q_base": fitted["base"]["q"],
                    "f0_loaded_khz": fitted["both"]["f0_khz"], "q_loaded": fitted["both"]["q"]})
    figures.update(shifts(fitted["base"], fitted["both"]))
    if "node1" in fitted:
        measured = shifts(fitted["base"], fitted["node1"], "node1_")
        predicted = node1_prediction(text, sweep.mim_corner(corner))
        figures.update(measured)
        figures["node1_predicted_pct"] = predicted
        figures["node1_ratio"] = measured["node1_f0_shift_pct"] / predicted
    return figures


# NODE TABLE AND THE DESIGN RECORD

ROOT = Path(__file__).resolve().parent.parent.parent
NODE_TABLE = ROOT / "doc" / "pct_nodes.csv"
COLUMNS = ("net", "mim_corner", "total_ff")
FAULT_F = 100e-15               # pct_unequal: more on node 1 of the loop PCT than on node 2
ROW_PCT = 0.5                   # the pct_parasitic row, either sense
CORNER_GROUPS = {"typical": "tt, tt_cold, tt_hot", "high": "ss_cold, ss_hot", "low": "ff_cold, ff_hot"}


def node_table(netlist_text, path, command):
    """Whole capacitance on each PCT node of an extracted biquad at each MiM corner."""
    rows = []
    for corner in MIM_CORNERS:
        totals = model_7a.net_totals(netlist_text, CELL, NODES, corner)
        rows += [{"net": net, "mim_corner": corner, "total_ff": f"{totals[net] * 1e15:.3f}"} for net in NODES]
    table.write(path, f"Generated by levsab/analysis/parasitic.py ({command}); every capacitor on the node,"
                " MiM devices at the corner's value, switch junctions left out", COLUMNS, rows)
    return rows


def read_nodes(path):
    """{(net, MiM corner): farads} of a node table, which must hold every node at every MiM corner."""
    found = {}
    for row in table.rows(path, COLUMNS, "node table"):
        try:
            value = float(row["total_ff"]) * 1e-15
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
        if not math.isfinite(value) or value <= 0:
            raise SimulationError(f"{path}: {row['net']} at {row['mim_corner']} must be a positive capacitance")
        found[(row["net"], row["mim_corner"])] = value
    absent = [f"{net} at {corner}" for corner in MIM_CORNERS for net in NODES if (net, corner) not in found]
    if absent:
        raise SimulationError(f"{path}: no row for {', '.join(absent)}")
    return found


def fault_rows(result, nodes):
    """(MiM corner, c_n1, c_n2, extra, shift as drawn, shift under the fault) with the design's
    capacitors at each MiM corner and the node table's capacitances."""
    from levsab.synthesis import mim_side_um, mim_unit_ff

    netlist_text = biquad.netlist(biquad.Biquad.from_result(result))
    node1, node2 = LOOP_NODES
    rows = []
    for corner in MIM_CORNERS:
        values = model_7a.biquad_values(netlist_text, CELL, biquad.MODEL_GROUPS, corner)
        extra = FAULT_F * mim_unit_ff(mim_side_um(FAULT_F * 1e15), corner) / mim_unit_ff(mim_side_um(FAULT_F * 1e15))
        first, second = nodes[(node1, corner)], nodes[(node2, corner)]
        rows.append((corner, first, second, extra, fault_shift(values, first, second, 0.0),
                     fault_shift(values, first, second, extra)))
    return rows


def record_lines(result, path=NODE_TABLE):
    rows = fault_rows(result, read_nodes(path))
    lines = [
        "## PCT nodes and the pct_unequal fault",
        "",
        "Whole capacitance on nodes 1 and 2 of the loop PCT in the extracted biquad (doc/pct_nodes.csv,"
        " `make nodes`), with the MiM devices at each MiM corner and the switch junctions left out. Eq. (3)"
        " on the model of (7a) with the design's capacitors gives the f0 shift that the parasitic bench reads"
        " when 50 fF is added to both nodes of every PCT, for the block as drawn and under the pct_unequal"
        " fault, a MiM of 100 fF at the typical corner on node 1 of the loop PCT. The row allows"
        f" {ROW_PCT:g}% either way.",
        "",
        "| corners | MiM corner | node 1 | node 2 | fault MiM | shift as drawn | shift under the fault | row |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, first, second, extra, drawn, faulted in rows:
        verdict = "breaks" if abs(faulted) > ROW_PCT else "holds"
        lines.append(f"| {CORNER_GROUPS[corner]} | {corner} | {first * 1e15:.1f} fF | {second * 1e15:.1f} fF |"
                     f" {extra * 1e15:.1f} fF | {drawn:+.4f}% | {faulted:+.3f}% | {verdict} |")
    caught = [CORNER_GROUPS[corner] for corner, *_, faulted in rows if abs(faulted) > ROW_PCT]
    lines += [
        "",
        ("The fault breaks the row at " + " and at ".join(caught) + "." if caught else
         "The fault breaks the row at no corner, so signoff's faults check cannot catch it."),
        "",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.parasitic")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/parasitic"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.5")))
    parser.add_argument("--table", help="write the PCT node capacitances of --netlist here and run nothing")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("parasitic: no netlist (SIGNOFF_NETLIST, --netlist)", file=sys.stderr)
        return 2
    try:
        if args.table:
            command = f"python3 -m levsab.analysis.parasitic --table {args.table} --netlist {args.netlist}"
            node_table(Path(args.netlist).read_text(), args.table, command)
            return 0
        if not args.corner:
            print("parasitic: no corner (SIGNOFF_CORNER, --corner)", file=sys.stderr)
            return 2
        header = args.header or opamp_ac.corner_header(args.corner, args.workdir, args.vdd)
        figures = measure(header, args.netlist, args.workdir, args.vdd, args.corner)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise SimulationError(f"{name} is not a number")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (SimulationError, fit.FitError, model_7a.ModelError, OSError, ValueError) as error:
        print(f"parasitic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
