import argparse
import cmath
import csv
import json
import math
import subprocess
import sys
from pathlib import Path

from levsab import synthesis, views
from levsab.analysis import clocks, configuration, thd, thd_drive
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "biquad"
PENDING = ROOT / "signoff" / "pending"
SYMBOL = ROOT / "views" / "biquad.sym"
COMMAND = "signoff run signoff/biquad.toml"
FIGURE = "datasheet_response.svg"
# The layout that a datasheet describes: a run older than a change to these files is not this block's
LAYOUT_SOURCES = ("levsab/blocks", "levsab/primitives", "levsab/synthesis.py", "levsab/magic.py")
USES = {
    "vin": "input, sampled by PCT G in o",
    "vout": "op-amp output, V2 at the end of e and V1 at the end of o",
    "v1": "output plate of D, V1 while o is high",
    "vcm": "common-mode reference, 0.5 V",
    "ibias": "5 uA into the op-amp's bias mirror",
    "vdd": "1.5 V supply",
    "vss": "ground and substrate",
}
# What the datasheet says of a stretch row where the locked row's words alone claim more than its figure holds
WHAT = {
    "thd": "total harmonic distortion at 0.4 Vpp output, 80 kHz",
    "dynamic_range": "full-scale output sine against the integrated noise; full scale is the largest output sine, in"
                     " 0.1 Vpp steps, whose THD holds -60 dB at tt, ss_cold and ff_hot, with the sources and load of"
                     " the Clocking section",
}
CLOCK_USES = {
    "e": "phase e", "e_b": "phase e, complement", "ea": "advanced phase e", "ea_b": "advanced phase e, complement",
    "o": "phase o", "o_b": "phase o, complement", "oa": "advanced phase o", "oa_b": "advanced phase o, complement",
}


class DatasheetError(SimulationError):
    pass


# RUN FILES

def read_run(run):
    """verdict, {check: status} and the rows of values.csv of a whole signoff
    run, and {about: status} of its spec/table.md."""
    run = Path(run)
    paths = {name: run / name for name in ("report.json", "spec/values.csv", "spec/table.md")}
    for name, path in paths.items():
        if not path.is_file():
            raise DatasheetError(f"the run has no {name} at {path}")
    try:
        report = json.loads(paths["report.json"].read_text())
        verdict = report["verdict"]
        checks = {name: entry["status"] for name, entry in report["checks"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{paths['report.json']}: no verdict or checks ({error})") from None
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{paths['report.json']}: the verdict {verdict!r} is not that of a whole run")
    missing = [name for name in ("spec", "drc", "lvs", "pex", "goals", "faults") if name not in checks]
    if missing:
        raise DatasheetError(f"{paths['report.json']}: no {', '.join(missing)} check; not a whole run")
    with open(paths["spec/values.csv"], newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{paths['spec/values.csv']}: columns {reader.fieldnames}")
        values = list(reader)
    statuses = {}
    for line in paths["spec/table.md"].read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            statuses[cells[0]] = cells[7]
    if not statuses:
        raise DatasheetError(f"{paths['spec/table.md']}: no rows")
    return verdict, checks, values, statuses


def measured(values, rows):
    """{row: {where: value}} of the locked rows, which must each hold every
    corner that they name, or their samples."""
    found = {}
    for entry in values:
        if entry["row"] in rows:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"row {entry['row']} at {entry['where']}: {entry['value']!r} is not a number"
                                     ) from None
            if not math.isfinite(value):
                raise DatasheetError(f"row {entry['row']} at {entry['where']}: {value} is not a number")
            found.setdefault(entry["row"], {})[entry["where"]] = value
    for name, row in rows.items():
        places = found.get(name, {})
        if "samples" in row:
            expected = row["samples"]
            if len(places) != expected:
                raise DatasheetError(f"row {name}: {len(places)} samples, not {expected}")
        elif row.get("figure", "").endswith("area_um2"):
            if len(places) != 1:
                raise DatasheetError(f"row {name}: no area")
        else:
            absent = [corner for corner in row["corners"] if corner not in places]
            if absent:
                raise DatasheetError(f"row {name}: no value at {', '.join(absent)}")
    return found


def locked_rows(limits):
    """{name: row} of the locked rows, each with the corners it names or every corner."""
    corners = [entry["name"] for entry in limits.get("corner", [])]
    rows = {}
    for row in limits.get("spec", []):
        rows[row["name"]] = dict(row, corners=row.get("corners", corners))
    if not rows or not corners:
        raise DatasheetError("the locked limits hold no rows or no corners")
    return rows


def worst(row, places):
    """(where, value, margin) of the place with the least margin to the row's limits."""
    def margin(value):
        sides = []
        if "min" in row:
            sides.append(value - row["min"])
        if "max" in row:
            sides.append(row["max"] - value)
        return min(sides)
    where = min(places, key=lambda place: (margin(places[place]), place))
    return where, places[where], margin(places[where])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


# PENDING

def pending_rows(path=PENDING):
    """(key, reason) of every row of signoff/pending but the miss patterns' header row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    found = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: row {key} has no reason")
        if key != "levsab:miss:*":
            found.append((key, reason.strip()))
    return found


# RESPONSE

def response(f0_hz, q, peak, frequencies, fs=1e9 / clocks.PERIOD_NS):
    """|H| in dB of the band-pass T(z) with the fitted pole pair, its zero at
    DC and the fitted gain at f0."""
    omega = 2 * math.pi * f0_hz
    s = complex(-omega / (2 * q), omega * math.sqrt(1 - 1 / (4 * q * q)))
    pole = cmath.exp(s / fs)
    a1, a2 = 2 * pole.real, -abs(pole) ** 2

    def shape(frequency):
        inverse = cmath.exp(-2j * math.pi * frequency / fs)
        return (1 - inverse) / (1 - a1 * inverse - a2 * inverse * inverse)

    scale = peak / abs(shape(f0_hz))
    return [20 * math.log10(scale * abs(shape(frequency))) for frequency in frequencies]


def figure(curves, band, width=640, height=300):
    """SVG of |H| against frequency: a log axis from 10 to 640 kHz on the left,
    78 to 82 kHz on the right, the band of the f0 row shaded in both."""
    panels = ((10e3, 640e3, -30.0, 3.0, True), (78e3, 82e3, -0.3, 0.1, False))
    margin, gap = 40, 30
    panel_width = (width - 2 * margin - gap) / 2
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif"'
             ' font-size="10">', f'<rect width="{width}" height="{height}" fill="white"/>']
    colours = ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2")
    for index, (low, high, bottom, top, logarithmic) in enumerate(panels):
        left = margin + index * (panel_width + gap)

        def x(frequency):
            if logarithmic:
                return left + panel_width * math.log(frequency / low) / math.log(high / low)
            return left + panel_width * (frequency - low) / (high - low)

        def y(level):
            return margin + (height - 2 * margin) * (top - min(max(level, bottom), top)) / (top - bottom)

        band_left, band_right = x(max(band[0], low)), x(min(band[1], high))
        parts.append(f'<rect x="{band_left:.1f}" y="{margin}" width="{band_right - band_left:.1f}"'
                     f' height="{height - 2 * margin}" fill="#dddddd"/>')
        parts.append(f'<rect x="{left:.1f}" y="{margin}" width="{panel_width:.1f}" height="{height - 2 * margin}"'
                     ' fill="none" stroke="black"/>')
        for level in (bottom, (bottom + top) / 2, top):
            parts.append(f'<text x="{left - 4:.1f}" y="{y(level) + 3:.1f}" text-anchor="end">{level:g}</text>')
        for frequency in (low, high):
            parts.append(f'<text x="{x(frequency):.1f}" y="{height - margin + 14}" text-anchor="middle">'
                         f'{frequency / 1e3:g} kHz</text>')
        for colour, (label, f0_hz, q, peak) in zip(colours, curves):
            count = 200
            if logarithmic:
                points = [low * (high / low) ** (step / count) for step in range(count + 1)]
            else:
                points = [low + (high - low) * step / count for step in range(count + 1)]
            levels = response(f0_hz, q, peak, points)
            path = " ".join(f"{x(frequency):.1f},{y(level):.1f}" for frequency, level in zip(points, levels))
            parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1"/>')
    for index, (colour, (label, *_)) in enumerate(zip(colours, curves)):
        parts.append(f'<text x="{margin + 70 * index}" y="{margin - 12}" fill="{colour}">{label}</text>')
    parts.append(f'<text x="{width / 2}" y="{height - 8}" text-anchor="middle">|H| in dB; f0 row shaded</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# DATASHEET

def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def commit_of_run():
    """The commit of the tree that the run signed off, which must be clean."""
    if git("status", "--porcelain", "--untracked-files=no"):
        raise DatasheetError("the tree has uncommitted changes, so the run names no commit")
    return git("rev-parse", "--short=7", "HEAD")


def pin_lines(symbol_path=SYMBOL):
    symbol_path = Path(symbol_path)
    if not symbol_path.is_file():
        raise DatasheetError(f"no symbol at {symbol_path}")
    lines = ["| pin | direction | use |", "|---|---|---|"]
    for name, direction, *_ in views.symbol_pins(symbol_path.read_text()):
        use = USES.get(name) or CLOCK_USES.get(name)
        if use is None:
            raise DatasheetError(f"pin {name} has no use in the datasheet")
        lines.append(f"| {name} | {direction} | {use} |")
    return lines


def row_line(name, row, places, statuses):
    where, value, margin = worst(row, places)
    status = statuses.get(row.get("about", ""))
    if status is None:
        raise DatasheetError(f"spec/table.md has no line for the row {name} ({row.get('about')})")
    unit = row.get("unit", "")
    cells = [f"{limit_text(row)} {unit}", f"{value:.5g} {unit}", where, f"{margin:.3g} {unit}"]
    what = WHAT.get(name, row.get("about", ""))
    return f"| {name} | {what} | " + " | ".join(cell.strip() for cell in cells) + f" | {status} |"


# What the committed clock drive table's figures stand for, until the table is run again on the block as it is
DRIVE_STANDING = ("These figures come from runs at reltol 1e-3 on the block before vin's channel track moved, and claim"
                  " more than holds. At reltol 1e-4 that block read -59.1 dB with buf_4 at ff_cold and 0.4 Vpp, failing"
                  " the row, and -58.7 dB with buf_16 at ss_cold and 0.6 Vpp, under the full scale given for buf_16."
                  " On the block now, scratch runs with buf_4 at reltol 1e-4 read -66.6 dB at ff_cold and 0.4 Vpp and"
                  " -66.2 dB at ss_cold and 0.8 Vpp; the table has not been run again, so no full scale with buffered"
                  " phases is held by it (distortion note, Clock drive, source and load).")


def drive_text(path):
    """What the clock drive table gives with each phase and complement from one standard-cell buffer, with each of
    its loads."""
    words = {"vin5k_vout1p": "vin through 5 kohm, 1 pF on vout and vcm from an ideal source"}
    unknown = sorted(set(thd_drive.LOADS) - set(words))
    if unknown:
        raise DatasheetError(f"no words for the clock drive table's loads {', '.join(unknown)}")
    try:
        found = thd_drive.read_drives(path)
    except SimulationError as error:
        raise DatasheetError(f"the clock drive table: {error}") from None
    sentences = []
    for load in thd_drive.LOADS:
        parts = []
        for drive in thd_drive.DRIVES:
            corner, value = thd_drive.row_thd(found, drive, load)
            largest = thd_drive.drive_full_scale(found, drive, load)
            scale = f"a full scale of {largest:.1f} Vpp" if largest else f"no full scale from {thd.ROW_VPP:g} Vpp"
            parts.append(f"{drive}, {value:.1f} dB at {corner} and {scale}")
        sentences.append("With each phase and its complement driven by one sky130_fd_sc_hd buffer from this timing,"
                         f" {words[load]}, the thd bench reads THD at {thd.ROW_VPP:g} Vpp of "
                         + "; ".join(parts) + " (doc/thd_drive.csv, `make thd_drive`), against the -60 dB row.")
    return " ".join(sentences + [DRIVE_STANDING])


def datasheet(run, commit, limits_path=None, pending_path=PENDING, symbol_path=SYMBOL,
              drive_path=thd_drive.DRIVE_TABLE):
    _, limits = configuration.load() if limits_path is None else ({}, configuration.read_toml(limits_path, "limits"))
    rows = locked_rows(limits)
    unknown = sorted(set(WHAT) - set(rows))
    if unknown:
        raise DatasheetError(f"the datasheet's words for {', '.join(unknown)} name no locked row")
    verdict, checks, values, statuses = read_run(run)
    found = measured(values, rows)
    design = synthesis.design()
    header = ["| row | what | limit | worst | where | margin | signoff |", "|---|---|---|---|---|---|---|"]
    binding = [row_line(name, row, found[name], statuses) for name, row in rows.items()
               if not row.get("stretch") and "samples" not in row]
    sampled = [row_line(name, row, found[name], statuses) for name, row in rows.items() if "samples" in row]
    stretch = [row_line(name, row, found[name], statuses) for name, row in rows.items() if row.get("stretch")]
    missed = [name for name, row in rows.items() if "missed" in statuses.get(row.get("about", ""), "")]
    f0 = found["f0"]
    q = rows["q"]
    dead = clocks.PERIOD_NS / 2 - clocks.PHASE_NS - clocks.EDGE_NS
    lines = [
        "# Biquad datasheet",
        "",
        f"Generated by levsab/datasheet.py from `{COMMAND}` at commit {commit}, which ended SIGNOFF {verdict}."
        " Only SIGNOFF PASS is signed off. Every figure below comes from that run's spec/values.csv, on the extracted"
        " netlist, and each row's verdict from its spec/table.md.",
        "",
        "## Function",
        "",
        f"A switched-capacitor band-pass biquad for a detector shaper, one op-amp per pole pair with"
        f" parasitic-compensated toggle inputs, clocked at {1e3 / clocks.PERIOD_NS:g} MHz. Its pole pair sits at"
        f" {design.target.f0 / 1e3:g} kHz with Q {design.target.q:.4g}, its zero at DC, and its gain at f0 is"
        " about 1. vout carries V2 at the end of e, which the next stage samples, and V1 at the end of o.",
        "",
        "## Pins",
        "",
        *pin_lines(symbol_path),
        "",
        "## Clocking",
        "",
        f"Two non-overlapping phases e and o in a {clocks.PERIOD_NS:g} ns period, o {clocks.O_DELAY_NS:g} ns after e."
        f" Each is {clocks.PHASE_NS:g} ns flat with {clocks.EDGE_NS:g} ns edges,"
        f" {clocks.PHASE_NS + clocks.EDGE_NS:g} ns between its 50% points, with {dead:g} ns of dead time between the"
        " 50% points of e and o. The advanced"
        f" phases ea and oa rise with e and o and fall {clocks.ADVANCE_NS:g} ns earlier. Every phase comes with its"
        " complement for the transmission gates.",
        "",
        "The THD and full-scale figures below hold with every phase from a pulse source of this timing with its"
        " complement exactly aligned, vin and vcm from ideal sources and nothing on vout. " + drive_text(drive_path),
        "",
        "## Start-up",
        "",
        "Hold e and o high together for at least 40 ns after the supply is up, or ramp the supply with the clocks"
        " running. From the operating point with both phases low the block can stay at the positive rail (ff_hot in"
        " `make startup`). From a supply ramp it settles within "
        + ", ".join(f"{value:g} periods at {where}" for where, value in found_extra(values, "startup").items())
        + ".",
        "",
        "## Specification",
        "",
        "Binding rows, at every corner they name:",
        "",
        *header, *binding,
        "",
        "The noise figure puts the op-amp's white noise in as a held draw each phase, scaled to read as a source of"
        " the op-amp's density stepping every 0.5 ns through the extracted loop (noise note, Op-amp source).",
        "",
        "Monte Carlo rows, 40 fixed-seed samples of capacitor and pair mismatch:",
        "",
        *header, *sampled,
        "",
        "Stretch rows, printed and gating nothing:",
        "",
        *header, *stretch,
        "",
        f"![|H| at the seven corners]({FIGURE})",
        "",
        f"The response drawn at each corner is the band-pass T(z) with the pole pair that the sweep fitted, its zero at"
        f" DC and the fitted gain at f0, against the f0 row's band of {rows['f0']['min']:g} to"
        f" {rows['f0']['max']:g} kHz (shaded). The Q row's band is {q['min']:g} to {q['max']:g}.",
        "",
        "## Unmet",
        "",
    ]
    lines += [f"- stretch row {name}: {limit_text(rows[name])} {rows[name].get('unit', '')}, worst"
              f" {worst(rows[name], found[name])[1]:.4g} at {worst(rows[name], found[name])[0]}" for name in missed]
    lines += [f"- {key}: {reason}" for key, reason in pending_rows(pending_path)]
    lines.append("")
    curves = [(corner, value * 1e3, found["q"][corner], found_extra(values, "gain_f0_low")[corner])
              for corner, value in f0.items()]
    return "\n".join(lines), figure(curves, (rows["f0"]["min"] * 1e3, rows["f0"]["max"] * 1e3))


def found_extra(values, name):
    """{where: value} of a row of the project's configuration."""
    found = {}
    for entry in values:
        if entry["row"] == name:
            try:
                found[entry["where"]] = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"row {name} at {entry['where']}: {entry['value']!r} is not a number") from None
    if not found:
        raise DatasheetError(f"the run has no row {name}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.datasheet")
    parser.add_argument("--run", default=str(RUN), help="the folder of a whole signoff run")
    parser.add_argument("--out", required=True, help="folder for datasheet.md and its figure")
    args = parser.parse_args(argv)
    try:
        text, svg = datasheet(args.run, commit_of_run())
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "datasheet.md").write_text(text)
        (out / FIGURE).write_text(svg)
    except (SimulationError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.out) / 'datasheet.md'} and {Path(args.out) / FIGURE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
