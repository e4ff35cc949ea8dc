import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from levsab.analysis import reduction, spice
from levsab.analysis.spice import Corner, SimulationError

CELL = "opamp"
REQUIRED = ("inp", "inn", "out", "ibias", "vdd", "vss")
LIMITS = Path("signoff/biquad.limits.toml")

VCM = 0.5
IBIAS_A = 5e-6
LOAD_F = 3e-12                  # loop load of the e phase
FEEDBACK_H = 1e9                # with the 1 F return the DC loop opens below 1 mHz
RETURN_F = 1.0
DRIVE_F = 1.0
OUTPUT_LEVELS = (("low", 0.3), ("high", 0.7))

AC_START_HZ = 1.0
AC_STOP_HZ = 1e9
NOISE_START_HZ = 100.0
NOISE_STOP_HZ = 1e8
POINTS_PER_DECADE = 20
CIN_HZ = 1e6
WHITE_BAND_HZ = (1e3, 1e6)      # band of the noise row
WHITE_FIT_SPREAD = 0.15         # largest misfit of white plus 1/f in that band
INPHASE_DEG = 30.0

AC_FILE = "ac.txt"
NOISE_FILE = "noise.txt"
AC_VECTORS = ("v(out_main)", "v(out_low)", "v(out_high)", "i(vdrive_cin)")


# CORNERS

def corners(limits=LIMITS):
    """The corners of the limits file as spice.Corner, in file order."""
    limits = Path(limits)
    if not limits.is_file():
        raise SimulationError(f"no limits file at {limits}")
    table = tomllib.loads(limits.read_text())
    found = []
    for entry in table.get("corner", []):
        res = entry.get("res", "typical")
        if entry.get("cap", res) != res:
            raise SimulationError(f"corner {entry['name']}: res and cap differ, which Corner cannot write")
        passives = res if res in ("high", "low") else "typical"
        found.append(Corner(entry["name"], entry["process"], float(entry["temp"]), passives))
    if not found:
        raise SimulationError(f"{limits} lists no corner")
    return found


def corner(name, limits=LIMITS):
    """The named corner of the limits file."""
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise SimulationError(f"no corner {name} in {limits}")


def corner_header(name, workdir, vdd=1.5, limits=LIMITS, seed=None):
    """Writes the model header of one named corner, or of one mismatch sample
    at it, into workdir."""
    entry = corner(name, limits)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "header.spice"
    path.write_text(entry.header(vdd, seed=seed))
    return path


def kit_init(workdir, kit="sky130A"):
    """Copies the kit's ngspice start-up file into the run folder, unless signoff
    has given ngspice its own. The kit's ngbehavior=hsa moves the gain by 0.05 dB,
    so a run by hand without it would not repeat signoff's figures."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    source = Path(os.environ.get("PDK_ROOT", "")) / kit / "libs.tech" / "combined" / "spinit"
    if not source.is_file():
        raise SimulationError(f"no ngspice start-up file of the kit at {source}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(source.read_text())


def checked_ports(header, netlist, cell=CELL, required=REQUIRED):
    """Ports of the cell, after the header and netlist are found and the
    ports that the bench drives are checked."""
    header, netlist = Path(header), Path(netlist)
    if not header.is_file():
        raise SimulationError(f"no model header at {header}")
    if not netlist.is_file():
        raise SimulationError(f"no netlist at {netlist}")
    ports = spice.subckt_ports(netlist.read_text(), cell)
    missing = [port for port in required if port not in ports]
    if missing:
        raise SimulationError(f"{cell} lacks the port(s) {', '.join(missing)} that the bench drives")
    return ports


# DECK

def ac_deck(header, netlist, ports, vdd):
    """Four copies of the op-amp, each on its own supply source: open loop at
    vcm (main, also .noise), open loop with out held at 0.3 V and 0.7 V by a
    shifted DC feedback, and inn driven through a large capacitor (cin)."""
    lines = [f"* {CELL} open loop, DC feedback through {FEEDBACK_H:g} H", f".include {header}",
             f".include {netlist}", "Vss vss 0 0", f"Vcm vcm 0 {VCM}"]
    copies = [("main", VCM)] + list(OUTPUT_LEVELS) + [("cin", VCM)]
    for name, level in copies:
        nets = {"inp": f"inp_{name}", "inn": f"inn_{name}", "out": f"out_{name}", "ibias": f"ibias_{name}",
                "vdd": f"vdd_{name}", "vss": "vss"}
        ac = "" if name == "cin" else " AC 1"
        lines += [
            f"Vdd_{name} vdd_{name} 0 {vdd}",
            f"Ibias_{name} vdd_{name} ibias_{name} {IBIAS_A:g}",
            f"Vinp_{name} inp_{name} vcm DC 0{ac}",
            f"Vshift_{name} feedback_{name} out_{name} DC {VCM - level:g}",
            f"Lfeedback_{name} feedback_{name} inn_{name} {FEEDBACK_H:g}",
            f"Cload_{name} out_{name} 0 {LOAD_F:g}",
            spice.instance(name, CELL, ports, nets),
        ]
        if name == "cin":
            lines += [f"Cdrive_{name} inn_{name} drive_{name} {DRIVE_F:g}",
                      f"Vdrive_{name} drive_{name} 0 DC 0 AC 1"]
        else:
            lines.append(f"Creturn_{name} inn_{name} 0 {RETURN_F:g}")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let idd_a = -i(vdd_main)",
        "let out_dc_v = v(out_main)",
        "let out_low_v = v(out_low)",
        "let out_high_v = v(out_high)",
        "print idd_a out_dc_v out_low_v out_high_v",
        f"ac dec {POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        f"wrdata {AC_FILE} " + " ".join(AC_VECTORS),
        f"noise v(out_main) vinp_main dec {POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot noise1",
        f"wrdata {NOISE_FILE} inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# READING WRDATA

def read_columns(path, vectors, complex_vectors=True):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames:
    the scale, then one column per real vector or two per complex one."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path.name} is empty")
    names = lines[0].split()
    width = 2 if complex_vectors else 1
    expected = [names[0]] + [vector for vector in vectors for _ in range(width)]
    if [name.lower() for name in names] != [name.lower() for name in expected]:
        raise SimulationError(f"{path.name} has the columns {' '.join(names)}, not {' '.join(expected)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable number ({error})") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(expected):
        raise SimulationError(f"{path.name}: rows of the wrong length or fewer than two rows")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds a value that is not a number")
    columns = {"scale": table[:, 0]}
    for index, vector in enumerate(vectors):
        first = 1 + width * index
        columns[vector] = table[:, first] + 1j * table[:, first + 1] if complex_vectors else table[:, first]
    return columns


# POST-PROCESSING

def open_loop(frequency, gain):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees
    of a complex open-loop gain, read at the first 0 dB crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise SimulationError("the AC sweep is not in rising frequency")
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise SimulationError("the open-loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > INPHASE_DEG:
        raise SimulationError(f"the gain at {frequency[0]:g} Hz is {phase[0]:.0f} deg from inp, not in phase"
                              " (inp and inn swapped?)")
    if magnitude[0] <= 1:
        raise SimulationError(f"the gain at {frequency[0]:g} Hz is {20 * math.log10(magnitude[0]):.1f} dB,"
                              " never above 0 dB")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise SimulationError(f"the gain never crosses 0 dB up to {frequency[-1]:g} Hz")
    index = below[0]
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 20 * math.log10(magnitude[0]), crossing, 180.0 + phase_at


def at_frequency(frequency, values, target):
    """Log-log interpolation of a positive spectrum at one frequency inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise SimulationError(f"{target:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(values <= 0):
        raise SimulationError("the spectrum has a value that is not positive")
    return 10 ** np.interp(math.log10(target), np.log10(frequency), np.log10(values))


def white_and_flicker(frequency, density, band=WHITE_BAND_HZ):
    """Fits density^2 = white^2 + k / f over band, weighted by the density so
    that every point counts alike. Returns (white, corner in Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 5:
        raise SimulationError(f"fewer than 5 noise points between {band[0]:g} and {band[1]:g} Hz")
    f, power = frequency[inside], density[inside] ** 2
    if np.any(power <= 0):
        raise SimulationError("the noise spectrum has a value that is not positive")
    design = np.column_stack([np.ones_like(f), 1 / f]) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if white_power <= 0:
        raise SimulationError("the noise fit finds no white floor")
    flicker = max(flicker, 0.0)
    misfit = np.max(np.abs(np.sqrt((white_power + flicker / f) / power) - 1))
    if misfit > WHITE_FIT_SPREAD:
        raise SimulationError(f"the noise is not white plus 1/f between {band[0]:g} and {band[1]:g} Hz"
                              f" (misfit {100 * misfit:.0f}%)")
    return math.sqrt(white_power), flicker / white_power


def capacitance(frequency, current, target=CIN_HZ):
    """Capacitance behind a 1 V AC source from the imaginary part of its current."""
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(current, dtype=complex)
    if not frequency[0] <= target <= frequency[-1]:
        raise SimulationError(f"{target:g} Hz is outside the sweep")
    susceptance = np.interp(target, frequency, np.abs(current.imag))
    return susceptance / (2 * math.pi * target)


# MEASUREMENT

def measure(header, netlist, workdir, vdd=1.5, reduce=True):
    netlist = reduction.bench_netlist(netlist, CELL, workdir, reduce)
    ports = checked_ports(header, netlist)
    workdir = Path(workdir)
    deck = ac_deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd)
    kit_init(workdir)
    printed = spice.run(deck, workdir, "opamp_ac")
    try:
        idd, out_dc = printed["idd_a"], printed["out_dc_v"]
        out_low, out_high = printed["out_low_v"], printed["out_high_v"]
    except KeyError as error:
        raise SimulationError(f"the operating point printed no {error.args[0]}") from error

    ac = read_columns(workdir / AC_FILE, AC_VECTORS)
    frequency = ac["scale"]
    gain_db, gbw_hz, pm_deg = open_loop(frequency, ac["v(out_main)"])
    low_db, *_ = open_loop(frequency, ac["v(out_low)"])
    high_db, *_ = open_loop(frequency, ac["v(out_high)"])
    cin = capacitance(frequency, ac["i(vdrive_cin)"])

    noise = read_columns(workdir / NOISE_FILE, ("inoise_spectrum",), complex_vectors=False)
    density = noise["inoise_spectrum"]
    white, corner_hz = white_and_flicker(noise["scale"], density)

    return {
        "dc_gain_db": gain_db,
        "gbw_mhz": gbw_hz / 1e6,
        "pm_deg": pm_deg,
        "noise_1k_nv": at_frequency(noise["scale"], density, 1e3) * 1e9,
        "noise_100k_nv": at_frequency(noise["scale"], density, 1e5) * 1e9,
        "noise_white_nv": white * 1e9,
        "flicker_corner_khz": corner_hz / 1e3,
        "idd_ua": idd * 1e6,
        "cin_ff": cin * 1e15,
        "out_dc_v": out_dc,
        "dc_gain_low_db": low_db,
        "dc_gain_high_db": high_db,
        "out_low_v": out_low,
        "out_high_v": out_high,
    }


# COMMAND

def arguments(prog, default_workdir, argv):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", help="write the header of this corner of the limits file")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", default_workdir))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.5")))
    return parser, parser.parse_args(argv)


def table_arguments(name, what, default_workdir):
    """Arguments of a bench's table command, which runs outside CI."""
    parser = argparse.ArgumentParser(prog=f"python3 -m levsab.analysis.{name}")
    parser.add_argument("--table", required=True, help=f"write the {what} to this CSV file")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--workdir", default=default_workdir)
    parser.add_argument("--jobs", type=int, default=1)
    return parser


def bench_or_table(name, measure_function, default_workdir, argv, table_main, needs_corner=False):
    """A bench's command, or its table command when --table is given."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--table" in argv:
        return table_main(argv)
    return run_command(name, measure_function, default_workdir, argv, needs_corner)


def run_command(name, measure_function, default_workdir, argv, needs_corner=False):
    """Shared main of the command benches: prints "name = value" lines, exits
    1 on a failed simulation and 2 on missing inputs. With needs_corner, the
    corner's name goes to measure_function too."""
    parser, args = arguments(f"python3 -m levsab.analysis.{name}", default_workdir, argv)
    try:
        header = corner_header(args.corner, args.workdir, args.vdd) if args.corner else args.header
        if not header or not args.netlist:
            print(f"{name}: no header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST, --corner)", file=sys.stderr)
            return 2
        corner = args.corner or os.environ.get("SIGNOFF_CORNER")
        if needs_corner and not corner:
            print(f"{name}: no corner (SIGNOFF_CORNER, --corner)", file=sys.stderr)
            return 2
        extra = {"corner": corner} if needs_corner else {}
        figures = measure_function(header, args.netlist, args.workdir, args.vdd, **extra)
        for figure, value in figures.items():
            if not math.isfinite(value):
                raise SimulationError(f"{figure} is not a number")
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")
    except (SimulationError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


# CORNER TABLE

TABLE_COLUMNS = ("corner", "dc_gain_db", "gbw_mhz", "pm_deg", "noise_1k_nv", "noise_100k_nv", "noise_white_nv",
                 "flicker_corner_khz", "idd_ua", "cin_ff", "settle_error_pct")


def corner_table(netlist, workdir, command, vdd=1.5, limits=LIMITS):
    """Both op-amp benches at every corner of the limits file, as CSV text
    whose first line names the command that wrote it."""
    from levsab.analysis import opamp_step

    lines = [f"# Generated by levsab/analysis/opamp_ac.py ({command}); opamp_ac and opamp_step"
             f" on {netlist} at the corners of {limits}",
             ",".join(TABLE_COLUMNS)]
    for corner in corners(limits):
        folder = Path(workdir) / corner.name
        header = corner_header(corner.name, folder, vdd, limits)
        figures = measure(header, netlist, folder / "ac", vdd)
        figures.update(opamp_step.measure(header, netlist, folder / "step", vdd))
        row = [corner.name]
        for column in TABLE_COLUMNS[1:]:
            if not math.isfinite(figures[column]):
                raise SimulationError(f"{column} at {corner.name} is not a number")
            row.append(f"{figures[column]:.4g}")
        lines.append(",".join(row))
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--table" not in argv:
        return run_command("opamp_ac", measure, "build/opamp_ac", argv)
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.opamp_ac")
    parser.add_argument("--table", required=True, help="write the corner table to this CSV file")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--workdir", default="build/opamp_corners")
    args = parser.parse_args(argv)
    command = f"python3 -m levsab.analysis.opamp_ac --table {args.table} --netlist {args.netlist}"
    try:
        text = corner_table(args.netlist, args.workdir, command)
    except (SimulationError, OSError, ValueError) as error:
        print(f"opamp_ac: {error}", file=sys.stderr)
        return 1
    Path(args.table).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
