import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from levsab.analysis import configuration, mismatch, model_7a, opamp_ac
from levsab.analysis.spice import SimulationError

ROWS = ("f0_mismatch", "q_mismatch", "mismatch_offset", "mismatch_vout_dc")
CORNER = "tt"
SPREAD_BOUND = 1.5              # measured sigma against its hand or second figure, either way
REDUCED_BOUND = 1.1             # reduced against unreduced bench, either way, for signoff to move
MIM_LINE = re.compile(rf"^(X\S*)\s+(\S+)\s+(\S+)\s+{model_7a.MIM}((?:\s+\S+=\S+)*)\s*$", re.IGNORECASE)


# SAMPLES OF A SIGNOFF RUN

def read_values(path, rows=ROWS, corner=CORNER):
    """{row: {seed: value}} of the mismatch rows in signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no values table of a signoff run at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SimulationError(f"{path}: no row, where and value columns")
        found = {row: {} for row in rows}
        for line in reader:
            if line["row"] not in found:
                continue
            match = re.match(rf"^{corner} sample (\d+)$", line["where"] or "")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SimulationError(f"{path}: garbled value in {line}") from None
            if not match or not math.isfinite(value):
                raise SimulationError(f"{path}: garbled line {line}")
            seed = int(match.group(1))
            if seed in found[line["row"]]:
                raise SimulationError(f"{path}: {line['row']} at sample {seed} is there twice")
            found[line["row"]][seed] = value
    return found


def summary(values, samples, low=-math.inf, high=math.inf):
    """Mean, sigma, worst sample and yield of one row over seeds 1 to samples.
    A seed without a value counts as a failed sample. The worst sample is the
    one nearest a limit, or farthest from the mean for a row without one."""
    unknown = sorted(set(values) - set(range(1, samples + 1)))
    if unknown:
        raise SimulationError(f"samples {unknown} lie outside 1 to {samples}")
    if len(values) < 2:
        raise SimulationError(f"{len(values)} of {samples} samples gave a value")
    seeds = sorted(values)
    data = np.array([values[seed] for seed in seeds])
    mean = float(data.mean())
    bounded = math.isfinite(low) or math.isfinite(high)
    margins = np.minimum(data - low, high - data) if bounded else -np.abs(data - mean)
    worst = int(np.argmin(margins))
    met = int(np.count_nonzero((data >= low) & (data <= high)))
    return {"samples": samples, "values": len(values), "mean": mean, "sigma": float(data.std(ddof=1)),
            "worst_seed": seeds[worst], "worst": float(data[worst]),
            "yield": met / samples if bounded else None}


def ratio_check(name, measured, expected, bound=SPREAD_BOUND):
    """measured over expected, which must lie within 1/bound to bound."""
    if not (measured > 0 and expected > 0):
        raise SimulationError(f"{name}: sigma {measured!r} against {expected!r} cannot be compared")
    ratio = measured / expected
    if not 1 / bound <= ratio <= bound:
        raise SimulationError(f"{name}: sigma {measured:.4g} is {ratio:.2f} times the {expected:.4g} expected,"
                              f" outside 1/{bound:g} to {bound:g}")
    return ratio


# CAPACITORS ALONE

def unit_draws(netlist_text, seed, corner="typical", kit="sky130A"):
    """The netlist with every MiM instance replaced by a plain capacitor of
    its nominal value, each drawn apart from the seed with the kit's relative
    sigma for its area, and the number replaced."""
    if type(seed) is not int or seed < 1:
        raise SimulationError(f"the seed of a sample is a whole number from 1, not {seed!r}")
    coefficient = mismatch.kit_parameter(*mismatch.MIM_MISMATCH, kit=kit)
    growth_um = 1e6 * mismatch.kit_parameter(*mismatch.MIM_GROWTH, kit=kit)
    generator = np.random.default_rng(seed)
    lines, count = [], 0
    for number, line in enumerate(netlist_text.splitlines(), start=1):
        if model_7a.MIM.lower() not in line.lower() or line.lstrip().startswith(("*", ".")):
            lines.append(line)
            continue
        match = MIM_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"line {number}: a {model_7a.MIM} instance that is not two nets with w and l:"
                                  f" {line.strip()}")
        name, top, bottom, words = match.groups()
        parameters = dict(word.split("=", 1) for word in words.split())
        if set(parameters) != {"w", "l"}:
            raise SimulationError(f"line {number}: {name} has {', '.join(sorted(parameters))}, not w and l")
        where = f"line {number}"
        farads = model_7a.mim_farads(parameters, corner, where)
        area = (model_7a.spice_number(parameters["w"], where) + growth_um) * (
            model_7a.spice_number(parameters["l"], where) + growth_um)
        drawn = farads * (1 + generator.standard_normal() * coefficient / math.sqrt(area))
        lines.append(f"C{name[1:]}_unit {top} {bottom} {drawn:.9e}")
        count += 1
    if not count:
        raise SimulationError(f"no {model_7a.MIM} instance in the netlist")
    return "\n".join(lines) + "\n", count


def capacitor_sample(job):
    """The mismatch bench on one draw of the units, transistors matched."""
    netlist, seed, workdir = job
    folder = Path(workdir) / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = opamp_ac.corner_header(CORNER, folder)
    text, _ = unit_draws(Path(netlist).read_text(), seed)
    drawn = folder / "biquad.spice"
    drawn.write_text(text)
    return seed, mismatch.measure(header, drawn, folder)


def reduced_sample(job):
    """The mismatch bench at one sample on the reduced netlist."""
    netlist, seed, workdir = job
    folder = Path(workdir) / f"sample_{seed}"
    header = opamp_ac.corner_header(CORNER, folder, seed=seed)
    return seed, mismatch.measure(header, netlist, folder, reduce=True)


def reduced_spreads(samples, signoff_rows):
    """[(figure, unreduced sigma, reduced sigma, ratio)] of f0 and Q
    (relative) and of the offset (mV), the reduced bench against signoff's
    unreduced run of the same seeds."""
    found = {name: found for name, *_, found in signoff_rows}
    spreads = []
    for figure, row, key, relative in (("f0", "f0_mismatch", "f0_khz", True), ("Q", "q_mismatch", "q", True),
                                       ("offset", "mismatch_offset", "offset_mv", False)):
        values = np.array([figures[key] for figures in samples.values()])
        if len(values) < 2 or not np.all(np.isfinite(values)):
            raise SimulationError(f"the reduced bench gave {len(values)} usable values of {figure}")
        reduced = float(values.std(ddof=1) / (values.mean() if relative else 1))
        unreduced = found[row]["sigma"] / (found[row]["mean"] if relative else 1)
        if not (reduced > 0 and unreduced > 0):
            raise SimulationError(f"{figure}: sigma {reduced!r} against {unreduced!r} cannot be compared")
        spreads.append((figure, unreduced, reduced, reduced / unreduced))
    return spreads


def reduced_lines(samples, spreads, bound=REDUCED_BOUND):
    held = all(1 / bound <= ratio <= bound for *_, ratio in spreads)
    lines = [
        "## Reduced bench netlist",
        "",
        f"The same bench on the reduced netlist at the same {samples} seeds, each merged instance with m and mult"
        " equal to its fingers, so that it draws its mismatch as one device of N times the area.",
        "",
        "| figure | sigma, every finger | sigma, reduced | ratio |",
        "|---|---|---|---|",
    ]
    for figure, unreduced, reduced, ratio in spreads:
        scale, unit = (100, "%") if figure != "offset" else (1, " mV")
        lines.append(f"| {figure} | {scale * unreduced:.4g}{unit} | {scale * reduced:.4g}{unit} | {ratio:.3f} |")
    lines += ["", f"Every ratio lies within 1/{bound:g} to {bound:g}, so signoff's samples may move to the reduced"
              " netlist." if held else f"A ratio lies outside 1/{bound:g} to {bound:g}, so signoff's samples stay on"
              " the netlist with every finger.", ""]
    return lines


def opamp_sample(job):
    """The op-amp alone at one mismatch sample: its main copy sits in unity
    feedback at DC, so its output less vcm is the input offset."""
    netlist, seed, workdir = job
    folder = Path(workdir) / f"sample_{seed}"
    header = opamp_ac.corner_header(CORNER, folder, seed=seed)
    figures = opamp_ac.measure(header, netlist, folder, reduce=False)
    return seed, 1e3 * (figures["out_dc_v"] - opamp_ac.VCM)


def run_samples(function, netlist, samples, workdir, jobs):
    work = [(str(netlist), seed, str(workdir)) for seed in range(1, samples + 1)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(function, work))


# REPORT

def report_lines(command, revision, signoff_rows, capacitors, hand, offsets):
    """signoff_rows is [(row, unit, low, high, summary)]; capacitors is
    (samples, f0 sigma, Q sigma) relative; hand is (f0, Q) relative; offsets is
    (biquad sigma, op-amp alone sigma) in mV."""
    lines = [
        f"<!-- Generated by levsab/analysis/mc.py ({command}) at {revision}. -->",
        "# Monte Carlo of the extracted biquad",
        "",
        f"`signoff sim` of the mismatch bench at {CORNER}, each sample with the kit's MOS and MiM mismatch drawn"
        " from its seed.",
        "",
        "| row | limit | samples with a value | mean | sigma | worst sample | yield |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, unit, low, high, found in signoff_rows:
        if math.isfinite(low) and math.isfinite(high):
            limit = f"{low:g} to {high:g} {unit}"
        elif math.isfinite(low) or math.isfinite(high):
            limit = f"at least {low:g} {unit}" if math.isfinite(low) else f"at most {high:g} {unit}"
        else:
            limit = "none"
        yield_text = "" if found["yield"] is None else f"{100 * found['yield']:.1f}%"
        lines.append(f"| {name} | {limit.strip()} | {found['values']} of {found['samples']} | {found['mean']:.5g}"
                     f" | {found['sigma']:.4g} | {found['worst']:.5g} (seed {found['worst_seed']}) | {yield_text} |")
    samples, f0_sigma, q_sigma = capacitors
    f0_full = next(found for name, *_, found in signoff_rows if name == "f0_mismatch")
    q_full = next(found for name, *_, found in signoff_rows if name == "q_mismatch")
    offset_biquad, offset_alone = offsets
    lines += [
        "",
        "## Spread against the hand figures",
        "",
        "| figure | relative sigma | against | ratio |",
        "|---|---|---|---|",
        f"| f0, {samples} draws of the MiM units alone | {100 * f0_sigma:.4f}% | first-order hand figure"
        f" {100 * hand[0]:.4f}% | {f0_sigma / hand[0]:.2f} |",
        f"| Q, {samples} draws of the MiM units alone | {100 * q_sigma:.4f}% | first-order hand figure"
        f" {100 * hand[1]:.4f}% | {q_sigma / hand[1]:.2f} |",
        f"| f0, every mismatch | {100 * f0_full['sigma'] / f0_full['mean']:.4f}% | the MiM units' hand figure"
        f" {100 * hand[0]:.4f}% | {f0_full['sigma'] / f0_full['mean'] / hand[0]:.2f} |",
        f"| Q, every mismatch | {100 * q_full['sigma'] / q_full['mean']:.4f}% | the MiM units' hand figure"
        f" {100 * hand[1]:.4f}% | {q_full['sigma'] / q_full['mean'] / hand[1]:.2f} |",
        f"| op-amp offset in the biquad | {offset_biquad:.4g} mV | the op-amp alone in unity feedback,"
        f" {offset_alone:.4g} mV | {offset_biquad / offset_alone:.2f} |",
        "",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.mc")
    parser.add_argument("--values", required=True, help="spec/values.csv of signoff sim of the mismatch bench")
    parser.add_argument("--samples", type=int, required=True, help="samples of that run")
    parser.add_argument("--netlist", default="build/extracted/biquad.spice")
    parser.add_argument("--opamp", default="build/extracted/opamp.spice")
    parser.add_argument("--capacitor-samples", type=int, default=40)
    parser.add_argument("--config", default=str(configuration.CONFIG))
    parser.add_argument("--workdir", default="build/mc_own")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--report", type=Path)
    args = parser.parse_args(argv)
    try:
        rows = configuration.spec_rows(args.config)
        values = read_values(args.values)
        signoff_rows = []
        for name in ROWS:
            row = rows.get(name)
            if row is None:
                raise SimulationError(f"no row {name} in {args.config}")
            low, high = float(row.get("min", -math.inf)), float(row.get("max", math.inf))
            signoff_rows.append((name, row.get("unit", ""), low, high,
                                 summary(values[name], args.samples, low, high)))

        drawn = run_samples(capacitor_sample, args.netlist, args.capacitor_samples,
                            Path(args.workdir) / "capacitors", args.jobs)
        f0 = np.array([figures["f0_khz"] for figures in drawn.values()])
        q = np.array([figures["q"] for figures in drawn.values()])
        capacitors = (len(drawn), float(f0.std(ddof=1) / f0.mean()), float(q.std(ddof=1) / q.mean()))
        hand = mismatch.hand_sigma()
        offsets_alone = run_samples(opamp_sample, args.opamp, args.samples, Path(args.workdir) / "opamp", args.jobs)
        offset_alone = float(np.std(list(offsets_alone.values()), ddof=1))
        offset_biquad = next(found for name, *_, found in signoff_rows if name == "mismatch_offset")["sigma"]

        revision = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                  text=True).stdout.strip() or "an unknown revision"
        command = "python3 -m levsab.analysis.mc " + " ".join(argv if argv is not None else sys.argv[1:])
        lines = report_lines(command, revision, signoff_rows, capacitors, hand, (offset_biquad, offset_alone))
        reduced = run_samples(reduced_sample, args.netlist, args.samples, Path(args.workdir) / "reduced", args.jobs)
        lines += reduced_lines(args.samples, reduced_spreads(reduced, signoff_rows))
        print("\n".join(lines))
        if args.report:
            args.report.write_text("\n".join(lines))
        ratio_check("f0 of the MiM units alone", capacitors[1], hand[0])
        ratio_check("Q of the MiM units alone", capacitors[2], hand[1])
        ratio_check("op-amp offset", offset_biquad, offset_alone)
    except (SimulationError, OSError, ValueError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    return 0 if all(found["yield"] in (None, 1.0) for *_, found in signoff_rows) else 1


if __name__ == "__main__":
    sys.exit(main())
