import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from levsab import synthesis
from levsab.analysis import clocks, model_7a, opamp_ac, reduction, spice, sweep, table, thd
from levsab.analysis.noise_sources import (phase_source, sampled_opamp_sigma, step_delay, ktc_sigma, white_source,
                                           STEP_NS)
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

CELL = biquad.CELL
GROUND = "0"
VCM = sweep.VCM
FS = sweep.FS

# Switched branches that sample in one phase and dump in the other, each with
# a source in series: (net of the capacitor's other plate, net that the source
# goes to). B and D hold their charge while their switches are open, and take none.
KTC_GROUPS = {
    "A": ("a_sum", "a_out"),
    "F": ("f_sum", "f_out"),
    "Ca": ("c_n1", "c_plate"),
    "Cb": ("c_n2", "vss"),
    "Ga": ("g_n1", "g_plate"),
    "Gb": ("g_n2", "vss"),
}
OPAMP_INPUT = "vcm"                     # net on the gates of the op-amp's non-inverting pair
OPAMP_PORTS = {"inp": "vcm", "inn": "sum", "out": "vout", "ibias": "ibias", "vdd": "vdd", "vss": "vss"}
FEEDBACK = synthesis.FEEDBACK_FACTOR
FLICKER_POLES_HZ = (1e2, 1e3, 1e4, 1e5)  # one RC section a decade
FLICKER_WEIGHT = 2 * math.log(10) / math.pi   # a Lorentzian a decade sums to 1/f with this weight
# The op-amp's white source. "held" takes one draw a phase, of the rms that a one-pole loop at FEEDBACK would
# sample at the end of the phase, sqrt(S^2 pi/2 beta GBW). That reads the op-amp part low against a source that
# carries the op-amp's density itself, a fresh draw every 0.5 ns ("continuous"), which assumes nothing of the loop
# but takes 30 times as long. The continuous source's op-amp part goes as S alone, not as S sqrt(GBW), over
# tt, ss_cold and ff_hot, where GBW spans 22 to 35 MHz. The bench's source ("sized") is a held draw of rms
# sqrt(S^2 pi/2 OPAMP_BANDWIDTH_HZ), with the bandwidth fitted to the continuous source in
# doc/noise_opamp_sources.csv (noise_opamp.bandwidth_fit), which tests/test_noise_opamp.py holds against the table.
WHITE_STEPS_NS = {"continuous": 0.5}
OPAMP_BANDWIDTH_HZ = 14.0e6
WHITE_SOURCES = ("held", "sized") + tuple(WHITE_STEPS_NS)
BENCH_WHITE = "sized"
PARTS = ("ktc", "opamp")
PART_CORNERS = ("tt",)                  # the parts apart in signoff's runs; one run of every source elsewhere

# RECORD
SAMPLES = 2048
LEAD_PERIODS = 64                       # the start-up transient is down to about 10 uV
BAND_HZ = (1e3, 1e6)
SAMPLE_FILE = "samples.txt"
SEED = 1                        # where the header names none, as in make noise
RUN_TIMEOUT_S = 3600            # a guard against a hung ngspice; the record is set by its count


# NETLIST

def cell_lines(netlist_text, cell=CELL):
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().startswith("+"):
            raise SimulationError(f"line {index + 1}: continuation lines are not read by the noise bench")
    start, end = spice.subckt_span(lines, cell)
    return lines, start, end


def element_nets(words):
    """Positions of the nets of a capacitor or a device instance, or None for
    other lines."""
    kind = words[0][0].lower()
    if kind == "c" or kind == "r":
        return [1, 2] if len(words) >= 4 else None
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return list(range(1, plain[-1])) if len(plain) >= 3 else None
    return None


def is_capacitor(words):
    kind = words[0][0].lower()
    if kind == "c":
        return True
    return kind == "x" and model_name(words) == model_7a.MIM


def is_mosfet(words):
    return words[0][0].lower() == "x" and "fet_" in model_name(words)


def model_name(words):
    plain = [word for word in words if "=" not in word]
    return plain[-1].lower()


def series_sources(netlist_text, temperature_c, mim_corner, delay_ns, cell=CELL, groups=KTC_GROUPS):
    """The netlist with a source in series with every capacitor of each group,
    and the source lines. Every capacitor between a group's nets must be a line
    of cell itself, so that none is left without its source."""
    lines, start, end = cell_lines(netlist_text, cell)
    try:
        flat = model_7a.flatten(netlist_text, cell, mim_corner)
        totals = model_7a.capacitances(netlist_text, cell, groups, mim_corner)
    except model_7a.ModelError as error:
        raise SimulationError(str(error)) from error
    expected = {name: sum(1 for a, b, _ in flat.capacitors if {a, b} == set(pair)) for name, pair in groups.items()}

    moved = {name: 0 for name in groups}
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0].startswith("*") or not is_capacitor(words):
            continue
        positions = element_nets(words)
        nets = [words[position].lower() for position in positions]
        for name, (plate, side) in groups.items():
            if sorted(nets) == sorted([plate, side]) and plate != side:
                words[positions[nets.index(side)]] = noise_net(name)
                lines[index] = " ".join(words)
                moved[name] += 1
                break

    short = [f"{name} ({moved[name]} of {expected[name]})" for name in groups if moved[name] != expected[name]]
    if short:
        raise SimulationError(f"capacitors of {', '.join(short)} are not all lines of {cell}")
    sources = []
    for name, (plate, side) in groups.items():
        sigma = ktc_sigma(totals[name], temperature_c)
        sources.append(phase_source(f"ktc_{name}", noise_net(name), side, sigma, delay_ns))
    return "\n".join(lines) + "\n", sources, totals


def noise_net(name):
    return f"noise_{name.lower()}"


def opamp_input_source(netlist_text, white_v, gbw_hz, flicker_corner_hz, delay_ns, cell=CELL,
                       feedback=FEEDBACK, ground=GROUND, white=BENCH_WHITE):
    """The netlist with the gates of the op-amp's pair on OPAMP_INPUT moved
    behind a white source of the kind named by white (WHITE_SOURCES) and one
    RC section of held flicker noise a decade."""
    if white not in WHITE_SOURCES:
        raise SimulationError(f"no white source {white!r}; the sources are {', '.join(WHITE_SOURCES)}")
    lines, start, end = cell_lines(netlist_text, cell)
    gates = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not is_mosfet(words):
            continue
        positions = element_nets(words)
        if len(positions) == 4 and words[positions[1]].lower() == OPAMP_INPUT:
            words[positions[1]] = "noise_inp"
            lines[index] = " ".join(words)
            gates += 1
    if not gates:
        raise SimulationError(f"no transistor of {cell} has its gate on {OPAMP_INPUT}")

    if white == "held":
        sigma = sampled_opamp_sigma(white_v, gbw_hz, feedback)
        sources = [phase_source("opamp_white", "noise_w0", OPAMP_INPUT, sigma, delay_ns)]
    elif white == "sized":
        sigma = sampled_opamp_sigma(white_v, OPAMP_BANDWIDTH_HZ, 1.0)
        sources = [phase_source("opamp_white", "noise_w0", OPAMP_INPUT, sigma, delay_ns)]
    else:
        sources = [white_source("opamp_white", "noise_w0", OPAMP_INPUT, white_v, WHITE_STEPS_NS[white])]
    previous = "noise_w0"
    for index, pole in enumerate(FLICKER_POLES_HZ):
        sigma = flicker_sigma(white_v, flicker_corner_hz, pole)
        following = "noise_inp" if index == len(FLICKER_POLES_HZ) - 1 else f"noise_w{index + 1}"
        resistor, capacitor = 1e6, 1 / (2 * math.pi * pole * 1e6)
        sources += [
            phase_source(f"flicker_{index}", f"flicker_in{index}", ground, sigma, delay_ns),
            f"Rflicker_{index} flicker_in{index} flicker_out{index} {resistor:g}",
            f"Cflicker_{index} flicker_out{index} {ground} {capacitor:.6e}",
            f"Eflicker_{index} {following} {previous} flicker_out{index} {ground} 1",
        ]
        previous = following
    return "\n".join(lines) + "\n", sources, gates


def flicker_sigma(white_v, corner_hz, pole_hz):
    """rms of the held source of one section. A held source of rms s and step
    T has a one-sided density 2 s^2 T below 1/T, and a section a decade
    carries FLICKER_WEIGHT white^2 corner / pole of the 1/f density there."""
    if not math.isfinite(corner_hz) or corner_hz < 0:
        raise SimulationError(f"flicker corner must be 0 Hz or more, got {corner_hz!r}")
    level = FLICKER_WEIGHT * white_v ** 2 * corner_hz / pole_hz
    return math.sqrt(level / (2 * STEP_NS * 1e-9))


def with_sources(netlist_text, sources, cell=CELL):
    lines, _, end = cell_lines(netlist_text, cell)
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


# OP-AMP CUT FROM THE BLOCK

def opamp_netlist(netlist_text, cell=CELL, clocks_nets=biquad.CLOCKS, ports=OPAMP_PORTS):
    """The op-amp of a flat block as its own .subckt opamp: every transistor
    whose gate is not a clock, and every capacitor and resistor among their
    inner nets and the op-amp's ports. Couplings from the op-amp to the rest
    of the block are left out."""
    lines, start, end = cell_lines(netlist_text, cell)
    rename = {net: port for port, net in ports.items()}
    clock_set = {net.lower() for net in clocks_nets}
    devices, inner = [], set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not is_mosfet(words):
            continue
        positions = element_nets(words)
        nets = [words[position].lower() for position in positions]
        if len(nets) == 4 and nets[1] not in clock_set:
            devices.append(words)
            inner.update(net for net in nets if net not in rename)
    if not devices:
        raise SimulationError(f"{cell} has no transistor outside its switches")
    if not inner:
        raise SimulationError(f"the op-amp of {cell} has no inner net")
    known = inner | set(rename)
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0].startswith("*") or is_mosfet(words) or words[0][0].lower() not in "cxr":
            continue
        positions = element_nets(words)
        if positions is None:
            continue
        nets = [words[position].lower() for position in positions]
        if any(net in inner for net in nets) and all(net in known for net in nets):
            devices.append(words)
    body = []
    for words in devices:
        words = list(words)
        for position in element_nets(words):
            words[position] = rename.get(words[position].lower(), words[position])
        body.append(" ".join(words))
    return "\n".join([f".subckt {opamp_ac.CELL} {' '.join(opamp_ac.REQUIRED)}"] + body
                     + [f".ends {opamp_ac.CELL}"]) + "\n"


# DECK

def seeded_header(header, workdir, seed=SEED):
    """The header, or a copy with .option seed where it names no seed, put
    before .temp as signoff writes it. Without one ngspice draws a new
    sequence every run."""
    header = Path(header)
    text = header.read_text()
    if re.search(r"^\s*\.options?\b.*\bseed\s*=", text, re.IGNORECASE | re.MULTILINE):
        return header
    lines = text.rstrip("\n").split("\n")
    place = next((index for index, line in enumerate(lines) if line.lower().startswith(".temp")), len(lines))
    lines.insert(place, f".option seed={seed}")
    copy = Path(workdir) / "header_seeded.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def sample_times_ns(lead=LEAD_PERIODS, count=SAMPLES, start_ns=sweep.START_NS):
    """End of e in each recorded period, where the next stage samples Vout."""
    return [clocks.fall_ns("e", period, start_ns=start_ns) for period in range(lead, lead + count)]


def deck(header, netlist, ports, vdd, lead=LEAD_PERIODS, count=SAMPLES, start_ns=sweep.START_NS):
    times = sample_times_ns(lead, count, start_ns)
    nets = {port: port for port in ports}
    lines = [f"* {CELL} noise, {lead} periods of lead and {count} samples", f".include {header}",
             f".include {netlist}", f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vcm vcm 0 {VCM}",
             f"Ibias vdd ibias {sweep.IBIAS_A:g}", f"Vin vin 0 {VCM}",
             spice.instance(sweep.INSTANCE, CELL, ports, nets)]
    lines += clocks.clock_sources(vdd, start_ns=start_ns, reset_ns=sweep.RESET_NS)
    return "\n".join(lines + recording(times)) + "\n"


def recording(times):
    """Control lines that run the transient and write Vout at the given times (ns)."""
    return [
        sweep.OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {clocks.PERIOD_NS:g}n {times[-1] + 10:g}n {times[0]:g}n {sweep.MAX_STEP_NS:g}n",
        "linearize v(vout)",
        f"wrdata {SAMPLE_FILE} v(vout)",
        ".endc",
        ".end",
    ]


def read_samples(path, lead=LEAD_PERIODS, count=SAMPLES, start_ns=sweep.START_NS):
    """Vout at the end of e in each recorded period, checked against the times
    that the deck asked for."""
    columns = opamp_ac.read_columns(path, ("v(vout)",), complex_vectors=False)
    times = np.array(sample_times_ns(lead, count, start_ns)) * 1e-9
    if len(columns["scale"]) != count:
        raise SimulationError(f"{Path(path).name} holds {len(columns['scale'])} samples, not {count}")
    if np.max(np.abs(columns["scale"] - times)) > 1e-12:
        raise SimulationError(f"{Path(path).name}: the samples are not at the end of e")
    return columns["v(vout)"]


# FIGURES

def band_power(samples, fs=FS, band=BAND_HZ):
    """One-sided power of the samples, mean removed, in the bins from band[0]
    to band[1]. The bins are fs / len(samples) apart."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or len(samples) % 2:
        raise SimulationError(f"need an even number of 16 or more samples, got {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise SimulationError("a sample is not a number")
    count = len(samples)
    spectrum = np.fft.rfft(samples - samples.mean())
    power = 2 * np.abs(spectrum) ** 2 / count ** 2
    power[-1] /= 2
    frequency = np.arange(len(power)) * fs / count
    inside = (frequency >= band[0]) & (frequency <= band[1])
    inside[0] = False
    if not np.any(inside):
        raise SimulationError(f"no bin between {band[0]:g} and {band[1]:g} Hz")
    return float(power[inside].sum())


def dynamic_range_db(vn_v, full_scale_vpp=None):
    """The output sine of full_scale_vpp, the design's full scale by default, over the noise."""
    full_scale_vpp = synthesis.FULL_SCALE_VPP if full_scale_vpp is None else full_scale_vpp
    if not math.isfinite(vn_v) or vn_v <= 0:
        raise SimulationError(f"the noise must be a positive voltage, got {vn_v!r}")
    return 20 * math.log10(full_scale_vpp / (2 * math.sqrt(2)) / vn_v)


def noise_figures(total_v):
    """The noise with the dynamic range at the design's full scale and at the THD row's level."""
    return {"vn_uvrms": total_v * 1e6, "dr_db": dynamic_range_db(total_v),
            "dr_0p4_db": dynamic_range_db(total_v, thd.ROW_VPP)}


def same_records(records):
    """Two runs with different sources that give the same record sample for
    sample have run without their sources, as make noise once did at tt."""
    names = list(records)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if len(records[first]) == len(records[second]) and np.array_equal(records[first], records[second]):
                raise SimulationError(f"the {first} and {second} runs gave the same record sample for sample")


def part_figures(power):
    """Figures of the runs, each part's power in V^2 by name."""
    missing = [part for part in PARTS if part not in power]
    if missing:
        raise SimulationError(f"no run of the part(s) {', '.join(missing)}")
    if any(not math.isfinite(value) or value <= 0 for value in power.values()):
        raise SimulationError(f"a part has no noise: {power}")
    total = math.sqrt(sum(power[part] for part in PARTS))
    figures = noise_figures(total)
    figures.update({f"{part}_uvrms": math.sqrt(power[part]) * 1e6 for part in PARTS})
    return figures


# MEASUREMENT

def opamp_figures(header, netlist_text, workdir, vdd):
    """White density, gain-bandwidth and flicker corner of the block's own op-amp."""
    path = Path(workdir) / "opamp.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(opamp_netlist(netlist_text))
    return opamp_ac.measure(header, path, Path(workdir) / "opamp_ac", vdd, reduce=False)


def copies(netlist_text, temperature_c, mim_corner, opamp, start_ns=sweep.START_NS, white=BENCH_WHITE):
    """The netlist of each run: the kT/C sources alone, the op-amp's alone, and both."""
    delay = step_delay(start_ns)
    moved, ktc, totals = series_sources(netlist_text, temperature_c, mim_corner, delay)
    arguments = (opamp["noise_white_nv"] * 1e-9, opamp["gbw_mhz"] * 1e6, opamp["flicker_corner_khz"] * 1e3, delay)
    gated, amplifier, _ = opamp_input_source(netlist_text, *arguments, white=white)
    both, _, _ = opamp_input_source(moved, *arguments, white=white)
    return {"ktc": with_sources(moved, ktc), "opamp": with_sources(gated, amplifier),
            "all": with_sources(both, ktc + amplifier)}, totals


def default_runs(corner):
    return PARTS if corner in PART_CORNERS else ("all",)


def copy_name(run):
    """File of a run's netlist copy. A bare all.spice beside the header would
    be read in place of the kit's own corners/all.spice."""
    return f"{run}_sources.spice"


def run_powers(header, netlist, workdir, vdd, corner, samples, runs, reduce=True, white=BENCH_WHITE):
    """Band power of each named run of copies() in V^2, with the op-amp's
    figures and the corner's temperature and entry."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 16 or samples % 2:
        raise SimulationError(f"the record must be an even count of 16 samples or more, got {samples!r}")
    entry = opamp_ac.corner(corner)
    temperature = float(os.environ.get("SIGNOFF_TEMP", entry.temperature))
    workdir = Path(workdir)
    netlist = reduction.bench_netlist(netlist, CELL, workdir, reduce)
    text = netlist.read_text()
    ports = sweep.checked_ports(header, netlist)
    opamp_ac.kit_init(workdir)

    opamp = opamp_figures(header, text, workdir, vdd)
    written, _ = copies(text, temperature, entry.passives, opamp, white=white)
    header = seeded_header(header, workdir)
    unknown = [name for name in runs if name not in written]
    if unknown:
        raise SimulationError(f"no run named {', '.join(unknown)}")
    paths = {}
    for name in runs:
        paths[name] = workdir / copy_name(name)
        paths[name].write_text(written[name])

    power, records = {}, {}
    for name, path in paths.items():
        folder = workdir / name
        opamp_ac.kit_init(folder)
        spice.run(deck(Path(header).resolve(), path.resolve(), ports, vdd, count=samples), folder, name,
                  timeout=RUN_TIMEOUT_S)
        records[name] = read_samples(folder / SAMPLE_FILE, count=samples)
        power[name] = band_power(records[name])
    same_records(records)
    return power, opamp, temperature, entry


def measure(header, netlist, workdir, vdd=1.5, corner=None, samples=SAMPLES, runs=None, reduce=True):
    """runs are names of copies(). With both parts, vn_uvrms is their sum as
    powers, and an "all" run beside them adds vn_all_uvrms. An "all" run
    alone makes vn_uvrms."""
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("no corner named (SIGNOFF_CORNER or --corner)")
    runs = default_runs(corner) if runs is None else tuple(runs)
    power, opamp, temperature, entry = run_powers(header, netlist, workdir, vdd, corner, samples, runs, reduce)

    if any(part in power for part in PARTS):
        figures = part_figures({part: power[part] for part in PARTS if part in power})
        if "all" in power:
            figures["vn_all_uvrms"] = math.sqrt(power["all"]) * 1e6
        figures["ktc_hand_uvrms"] = synthesis.ktc_noise_uvrms(synthesis.design(), temperature, entry.passives)
        figures["opamp_hand_uvrms"] = synthesis.sampled_opamp_noise_uvrms(opamp["noise_white_nv"], opamp["gbw_mhz"])
    else:
        figures = noise_figures(math.sqrt(power["all"]))
    figures.update({"opamp_white_nv": opamp["noise_white_nv"], "opamp_gbw_mhz": opamp["gbw_mhz"],
                    "opamp_flicker_corner_khz": opamp["flicker_corner_khz"]})
    return figures


# CORNER TABLE

TABLE_COLUMNS = ("corner", "samples", "vn_uvrms", "dr_db", "dr_0p4_db", "ktc_uvrms", "ktc_hand_uvrms", "opamp_uvrms",
                 "opamp_hand_uvrms", "vn_all_uvrms", "opamp_white_nv", "opamp_gbw_mhz", "opamp_flicker_corner_khz",
                 "seconds")
TABLE_PART_CORNERS = ("tt", "ss_cold", "ff_hot")     # the design record's kT/C corners
ALL_CORNERS = ("tt",)           # every source at once beside the parts, for the superposition check
SUPERPOSITION_TOLERANCE = 0.10


def table_row(name, netlist, workdir, vdd, samples):
    import time

    folder = Path(workdir) / name
    header = opamp_ac.corner_header(name, folder, vdd)
    runs = table_runs(name)
    started = time.perf_counter()
    figures = measure(header, netlist, folder, vdd, name, samples, runs)
    figures["seconds"] = time.perf_counter() - started
    row = {"corner": name, "samples": str(samples)}
    for column in TABLE_COLUMNS[2:]:
        value = figures.get(column)
        row[column] = "" if value is None else f"{value:.4g}"
    return row


def table_runs(corner):
    if corner not in TABLE_PART_CORNERS:
        return ("all",)
    return PARTS + (("all",) if corner in ALL_CORNERS else ())


def superposition(row):
    """Every source at once against the parts added as powers, as a ratio of rms."""
    try:
        together, parts = float(row["vn_all_uvrms"]), float(row["vn_uvrms"])
    except (KeyError, TypeError, ValueError):
        raise SimulationError(f"row {row.get('corner')} has no every-source run beside its parts") from None
    if not all(math.isfinite(value) and value > 0 for value in (together, parts)):
        raise SimulationError(f"row {row.get('corner')}: {together!r} and {parts!r} uVrms are not positive noise")
    ratio = together / parts
    return ratio, 1 - SUPERPOSITION_TOLERANCE <= ratio <= 1 + SUPERPOSITION_TOLERANCE


def corner_table(netlist, workdir, command, vdd=1.5, samples=SAMPLES, jobs=1):
    """The bench at every corner of the limits file, one worker and run folder
    a corner, as CSV text whose first line names the command that wrote it."""
    from concurrent.futures import ProcessPoolExecutor

    names = [corner.name for corner in opamp_ac.corners()]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(table_row, names, [netlist] * len(names), [workdir] * len(names),
                             [vdd] * len(names), [samples] * len(names)))
    lines = [f"# Generated by levsab/analysis/noise.py ({command}); the noise bench on {netlist} at the corners"
             f" of {opamp_ac.LIMITS}, {LEAD_PERIODS} periods of lead, seconds of one worker",
             ",".join(TABLE_COLUMNS)]
    lines += [",".join(row[column] for column in TABLE_COLUMNS) for row in rows]
    return "\n".join(lines) + "\n"


# CORNER TABLE IN THE DESIGN RECORD

ROOT = Path(__file__).resolve().parent.parent.parent
NOISE_TABLE = ROOT / "doc" / "noise_corners.csv"
NOISE_ROW_UV = 600
DYNAMIC_RANGE_DB = 60
RECORD_COLUMNS = ("vn_uvrms",)
PART_COLUMNS = ("ktc_uvrms", "ktc_hand_uvrms", "opamp_uvrms", "opamp_hand_uvrms")


def read_table(path=NOISE_TABLE):
    """{corner: {column: value}} of a corner table, which must hold every corner
    of the limits file with a number in each of RECORD_COLUMNS, in PART_COLUMNS
    where the table runs the parts and in vn_all_uvrms where it runs every source
    beside them."""
    found = {}
    for row in table.rows(path, ("corner",) + RECORD_COLUMNS + PART_COLUMNS + ("vn_all_uvrms",), "noise table"):
        name = row["corner"]
        columns = RECORD_COLUMNS + (PART_COLUMNS if name in TABLE_PART_CORNERS else ())
        columns += ("vn_all_uvrms",) if name in ALL_CORNERS else ()
        try:
            values = {column: float(row[column]) for column in columns}
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: garbled row {row}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise SimulationError(f"{path}: row {name} holds a value that is not a number")
        if "ktc_uvrms" in values and values["ktc_uvrms"] == values["opamp_uvrms"]:
            raise SimulationError(f"{path}: the two parts at {name} read the same, as runs without their sources do")
        found[name] = values
    absent = [corner.name for corner in opamp_ac.corners() if corner.name not in found]
    if absent:
        raise SimulationError(f"{path}: no row for {', '.join(absent)}")
    return found


def record_lines(result, path=NOISE_TABLE):
    rows = read_table(path)
    full = synthesis.FULL_SCALE_VPP
    for row in rows.values():
        row["dr_db"] = dynamic_range_db(row["vn_uvrms"] * 1e-6, full)
        row["dr_0p4_db"] = dynamic_range_db(row["vn_uvrms"] * 1e-6, thd.ROW_VPP)
    parts = ", ".join(TABLE_PART_CORNERS[:-1]) + f" and {TABLE_PART_CORNERS[-1]}"
    lines = [
        "## Measured noise and dynamic range",
        "",
        f"The noise bench on the extracted biquad with {SAMPLES:,} samples at every corner (doc/noise_corners.csv,"
        f" `make noise`). At {parts} the kT/C and op-amp parts are run apart and the noise is their sum as powers,"
        " and at the other corners one run carries every source. The hand kT/C sum is the one above at each"
        " corner's temperature and MiM unit, and the op-amp's is sqrt(S pi GBW / (2 beta)) with the white density"
        " and gain-bandwidth that the bench measured at the corner. The bench's op-amp source is a held draw of rms"
        f" sqrt(S^2 pi/2 B) with B {OPAMP_BANDWIDTH_HZ / 1e6:g} MHz, fitted to a source of the op-amp's density"
        f" stepping every {WHITE_STEPS_NS['continuous']:g} ns (doc/noise_opamp_sources.csv), so the op-amp part reads"
        " above the hand figure. The noise row allows 600 uVrms and the"
        f" dynamic-range stretch row asks 60 dB at the full scale, {full:.1f} Vpp (see below), taken here from"
        f" the noise column, with the figure at the THD row's {thd.ROW_VPP:g} Vpp beside it.",
        "",
        f"| corner | noise | kT/C part | hand kT/C | op-amp part | hand op-amp | dynamic range at {full:.1f} Vpp |"
        f" at {thd.ROW_VPP:g} Vpp |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in opamp_ac.corners():
        row = rows[corner.name]
        cells = [f"{row['vn_uvrms']:.0f} uVrms"]
        cells += [f"{row[column]:.0f} uVrms" if column in row else "" for column in PART_COLUMNS]
        lines.append(f"| {corner.name} | " + " | ".join(cells) + f" | {row['dr_db']:.1f} dB | {row['dr_0p4_db']:.1f} dB |")

    lines.append("")
    for name in ALL_CORNERS:
        ratio, held = superposition({"corner": name, **rows[name]})
        if not held:
            raise SimulationError(f"{path}: at {name} every source at once reads {ratio:.3f} times the parts as"
                                  " powers, so the table does not hold its superposition check")
        lines.append(f"At {name} one run of every source read {rows[name]['vn_all_uvrms']:.1f} uVrms against"
                     f" {rows[name]['vn_uvrms']:.1f} uVrms for the parts added as powers, a ratio of {ratio:.3f},"
                     f" inside the bench's {1 - SUPERPOSITION_TOLERANCE:.2f} to {1 + SUPERPOSITION_TOLERANCE:.2f}.")
    worst = max(rows, key=lambda name: rows[name]["vn_uvrms"])
    best = max(rows, key=lambda name: rows[name]["dr_db"])
    over = [name for name in rows if rows[name]["vn_uvrms"] > NOISE_ROW_UV]
    short = [name for name in rows if rows[name]["dr_db"] < DYNAMIC_RANGE_DB]
    noise_line = (f"The noise row holds at every corner, the worst {rows[worst]['vn_uvrms']:.0f} uVrms at {worst}."
                  if not over else f"The noise row fails at {', '.join(over)}.")
    least = min(rows, key=lambda name: rows[name]["dr_db"])
    range_line = (f" The dynamic range at {full:.1f} Vpp holds 60 dB at every corner, the least"
                  f" {rows[least]['dr_db']:.1f} dB at {least}." if not short else
                  f" The dynamic range at {full:.1f} Vpp is under 60 dB at {', '.join(short)}, the least"
                  f" {rows[least]['dr_db']:.1f} dB at {least}.")
    range_line += (f" At {thd.ROW_VPP:g} Vpp it reaches {rows[best]['dr_0p4_db']:.1f} dB at best ({best}), as design"
                   " review R8 expected of the 200 fF unit and an op-amp above 10 nV/rtHz.")
    lines += [
        "",
        noise_line + range_line + " The hand kT/C sum counts a white 2kTC a period for each PCT, where its two"
        " halves move 2kTC (2 - cos wT), so it reads about 3% low.",
        "",
        "Every source steps at one instant in the middle of each dead zone. The kT/C deck at tt, 64 periods of lead"
        " and 256 samples on one core with the models loaded, took 227 ms a period with the eleven sources stepping"
        " 1.5 ns apart (commit 3b8f146) and 197 ms with one instant (commit f585049), the mean of two runs each,"
        " with 165 and 133 accepted time points a period. Those were scratch runs of noise.deck, not kept as a"
        " command.",
        "",
    ]
    return lines


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--table" in argv:
        return table_main(argv)
    parser, args = opamp_ac.arguments("python3 -m levsab.analysis.noise", "build/noise", [])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            print("noise: no netlist (SIGNOFF_NETLIST, --netlist)", file=sys.stderr)
            return 2
        corner = args.corner or os.environ.get("SIGNOFF_CORNER")
        if not corner:
            print("noise: no corner (SIGNOFF_CORNER, --corner)", file=sys.stderr)
            return 2
        header = opamp_ac.corner_header(args.corner, args.workdir, args.vdd) if args.corner else args.header
        if not header:
            print("noise: no header (SIGNOFF_HEADER, --corner)", file=sys.stderr)
            return 2
        figures = measure(header, args.netlist, args.workdir, args.vdd, corner, args.samples)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise SimulationError(f"{name} is not a number")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (SimulationError, model_7a.ModelError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


def table_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.noise")
    parser.add_argument("--table", required=True, help="write the corner table to this CSV file")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--workdir", default="build/noise_corners")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    command = (f"python3 -m levsab.analysis.noise --table {args.table} --netlist {args.netlist}"
               f" --samples {args.samples}")
    try:
        text = corner_table(args.netlist, args.workdir, command, samples=args.samples, jobs=args.jobs)
    except (SimulationError, model_7a.ModelError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    Path(args.table).write_text(text)
    print(text, end="")
    try:
        rows = read_table(args.table)
        checks = [(name, *superposition({"corner": name, **rows[name]})) for name in ALL_CORNERS]
    except SimulationError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, ratio, held in checks:
        print(f"superposition at {name}: every source at once over the parts as powers {ratio:.3f}"
              f" ({'within' if held else 'outside'} {SUPERPOSITION_TOLERANCE:.0%})")
    return 0 if all(held for _, _, held in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
