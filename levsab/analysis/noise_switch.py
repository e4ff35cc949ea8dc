import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from levsab import synthesis
from levsab.analysis import opamp_ac, spice
from levsab.analysis.spice import SimulationError
from levsab.blocks.biquad import Biquad
from levsab.primitives import mim_array
from levsab.primitives.kit import DEVICES

SIZE = {field.name: field.default for field in dataclasses.fields(Biquad) if field.name in ("w", "l")}
SIDE_UM = synthesis.mim_side_um(synthesis.Target().unit_ff)
VCM = 0.5

# Both paths go through the kit's subcircuits, so they follow the names of the
# elements inside them (M<model> in the nfet wrapper, c1 in the MiM one).
GDS = f"@m.xswitch.m{DEVICES['nmos']}[gds]"
CAPACITANCE = "@c.xcap.c1[capacitance]"

# NOISE SWEEP
DECADES_BELOW = 5               # under the RC pole
DECADES_ABOVE = 4
POINTS_PER_DECADE = 20
TAIL_SHARE = 1e-3               # largest power share left outside the sweep at either end

# TRANSIENT
SEED = 1
STEPS_PER_RC = 20
TRAN_STEPS = 100_000            # 5000 RC, which leaves about 1% scatter in the rms
SETTLE_STEPS = 400              # 20 RC

TOLERANCE = 0.10
NOISE_FILE = "noise.txt"
TRAN_FILE = "tran.txt"


# DECKS

def circuit(header, vdd, source):
    """The switch held on between vcm and one MiM unit, with source in series
    on the vcm side."""
    return [
        "* nfet switch held on, one MiM unit to vss",
        f".include {header}",
        f".option seed={SEED}",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vcm vcm 0 dc {VCM} ac 1",               # ac only names the .noise input
        f"Vnoise vcm near {source}",
        f"Xswitch top vdd near vss {DEVICES['nmos']} w={SIZE['w']:g} l={SIZE['l']:g}",
        f"Xcap top vss {mim_array.DEVICE} w={SIDE_UM:g} l={SIDE_UM:g}",
    ]


def op_deck(header, vdd):
    lines = circuit(header, vdd, "dc 0")
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        f"let ron_ohm = 1 / {GDS}",
        f"let c_f = {CAPACITANCE}",
        "print ron_ohm c_f",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_band(ron, c):
    pole = 1 / (2 * math.pi * ron * c)
    return pole / 10 ** DECADES_BELOW, pole * 10 ** DECADES_ABOVE


def noise_deck(header, vdd, ron, c):
    start, stop = noise_band(ron, c)
    lines = circuit(header, vdd, "dc 0")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(top) vcm dec {POINTS_PER_DECADE} {start:.6e} {stop:.6e}",
        "setplot noise1",
        f"wrdata {NOISE_FILE} onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_s(ron, c):
    return ron * c / STEPS_PER_RC


def source_sigma(ron, step, temperature_c):
    """rms of a held source whose one-sided density at low frequency is
    4kT ron (the hold gives 2 sigma^2 step)."""
    return math.sqrt(2 * synthesis.BOLTZMANN * kelvin(temperature_c) * ron / step)


def tran_deck(header, vdd, ron, c, temperature_c):
    step = step_s(ron, c)
    sigma = source_sigma(ron, step, temperature_c)
    lines = circuit(header, vdd, f"dc 0 trrandom(2 {step:.6e} 0 {sigma:.6e} 0)")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6e} {TRAN_STEPS * step:.6e} 0 {step:.6e}",
        "linearize v(top)",
        f"wrdata {TRAN_FILE} v(top)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# FIGURES

def kelvin(temperature_c):
    return temperature_c + 273.15


def header_temperature(header_text):
    """The .temp of a model header, which sets kT for the hand figure."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", header_text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the model header has {len(found)} .temp lines, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise SimulationError(f"the model header's .temp {found[0]!r} is not a number") from error
    if not -273.15 < value < 1000:
        raise SimulationError(f"the model header's .temp {value} C is out of range")
    return value


def operating_point(printed):
    """(Ron, C) from the printed figures of the .op run."""
    values = []
    for name in ("ron_ohm", "c_f"):
        if name not in printed:
            raise SimulationError(f"the operating point printed no {name}")
        value = printed[name]
        if not math.isfinite(value) or value <= 0:
            raise SimulationError(f"the operating point gave {name} = {value}, not a positive number")
        values.append(value)
    return tuple(values)


def integrated_rms(frequency, density):
    """rms over the sweep, integrated in log frequency. The power that an end
    of the sweep leaves out (density^2 times frequency there) must be small."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) \
            or frequency[0] <= 0:
        raise SimulationError("the noise sweep is not in rising positive frequency")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise SimulationError("the noise spectrum has a negative or unreadable value")
    power = float(np.trapezoid(density ** 2 * frequency, np.log(frequency)))
    if power <= 0:
        raise SimulationError("the noise spectrum is zero")
    for end in (0, -1):
        share = density[end] ** 2 * frequency[end] / power
        if share > TAIL_SHARE:
            raise SimulationError(f"the sweep misses about {100 * share:.2g}% of the noise"
                                  f" beyond {frequency[end]:.3g} Hz")
    return math.sqrt(power)


def settled_rms(time, voltage):
    """rms about the mean of the evenly stepped waveform, after SETTLE_STEPS."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(voltage) < TRAN_STEPS:
        raise SimulationError(f"the transient holds {len(voltage)} points, not {TRAN_STEPS + 1}")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-2 * np.mean(steps):
        raise SimulationError("the transient is not evenly stepped")
    return float(np.std(voltage[SETTLE_STEPS:]))


def figures(ron, c, temperature_c, noise_rms, tran_rms):
    ktc = math.sqrt(synthesis.BOLTZMANN * kelvin(temperature_c) / c)
    return {
        "ron_ohm": ron,
        "c_ff": c * 1e15,
        "ktc_uv": ktc * 1e6,
        "noise_uv": noise_rms * 1e6,
        "tran_uv": tran_rms * 1e6,
        "noise_ratio": noise_rms / ktc,
        "tran_ratio": tran_rms / ktc,
        "tran_noise_ratio": tran_rms / noise_rms,
    }


RATIOS = ("noise_ratio", "tran_ratio", "tran_noise_ratio")


def check(found):
    """Raises unless every ratio is within TOLERANCE of 1."""
    missing = [name for name in RATIOS if name not in found]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} among the figures")
    bad = [f"{name} = {found[name]:.4g}" for name in RATIOS
           if not math.isfinite(found[name]) or abs(found[name] - 1) > TOLERANCE]
    if bad:
        raise SimulationError(f"more than {100 * TOLERANCE:g}% from 1: {', '.join(bad)}")


# MEASUREMENT

def measure(header, workdir, vdd=1.5):
    header = Path(header).resolve()
    if not header.is_file():
        raise SimulationError(f"no model header at {header}")
    temperature = header_temperature(header.read_text())
    workdir = Path(workdir)
    opamp_ac.kit_init(workdir)

    ron, c = operating_point(spice.run(op_deck(header, vdd), workdir, "switch_op"))

    spice.run(noise_deck(header, vdd, ron, c), workdir, "switch_noise")
    spectrum = opamp_ac.read_columns(workdir / NOISE_FILE, ("onoise_spectrum",), complex_vectors=False)
    noise_rms = integrated_rms(spectrum["scale"], spectrum["onoise_spectrum"])

    spice.run(tran_deck(header, vdd, ron, c, temperature), workdir, "switch_tran")
    waveform = opamp_ac.read_columns(workdir / TRAN_FILE, ("v(top)",), complex_vectors=False)
    tran_rms = settled_rms(waveform["scale"], waveform["v(top)"])

    return figures(ron, c, temperature, noise_rms, tran_rms)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.analysis.noise_switch")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--corner", help="write the header of this corner of the limits file")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/noise_switch"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.5")))
    args = parser.parse_args(argv)
    try:
        header = opamp_ac.corner_header(args.corner, args.workdir, args.vdd) if args.corner else args.header
        if not header:
            print("noise_switch: no header (SIGNOFF_HEADER, --corner)", file=sys.stderr)
            return 2
        found = measure(header, args.workdir, args.vdd)
        for name, value in found.items():
            if not math.isfinite(value):
                raise SimulationError(f"{name} is not a number")
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        check(found)
    except (SimulationError, OSError, ValueError) as error:
        print(f"noise_switch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
