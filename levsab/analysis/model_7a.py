import math
import re
from dataclasses import dataclass, field

import numpy as np

from levsab.synthesis import MIM_CORNERS

MIM = "sky130_fd_pr__cap_mim_m3_1"
GROUPS = ("A", "B", "D", "F", "Ca", "Cb", "Ga", "Gb")
PEAK_POINTS = 20001

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?f?")
INLINE_COMMENT = re.compile(r"(^|\s)[;$].*")

# terminals of the elements other than C and X, used only to list the nets
TERMINALS = {"r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "w": 2, "f": 2, "h": 2,
             "e": 4, "g": 4, "s": 4, "m": 4, "t": 4, "j": 3, "q": 3, "z": 3, "u": 3}


class ModelError(ValueError):
    pass


# NETLIST

@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)   # (line number, words)


def spice_number(text, where):
    """A SPICE number: scale suffixes as ngspice reads them, an F after the
    scale taken as the unit."""
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise ModelError(f"{where}: cannot read the value {text!r}")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ModelError(f"{where}: value {text!r} is not finite")
    return value


def statements(netlist_text):
    """(first line number, lower-case words) of each statement, with comments
    dropped and continuation lines joined."""
    joined = []
    for line, raw in enumerate(netlist_text.splitlines(), 1):
        text = INLINE_COMMENT.sub("", raw).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ModelError(f"line {line}: continuation line with no statement before it")
            joined[-1][1] += " " + text[1:]
            continue
        joined.append([line, text])
    result = []
    for line, text in joined:
        text = re.sub(r"\s*=\s*", "=", text.lower())
        words = [word for word in text.split() if word != "params:"]
        if words:
            result.append((line, words))
    return result


def parse(netlist_text):
    subcircuits = {}
    global_nets = {"0"}
    current = None
    control = False
    for line, words in statements(netlist_text):
        keyword = words[0]
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".subckt":
            # ngspice allows nested definitions, but our netlists never use them
            if current is not None:
                raise ModelError(f"line {line}: .subckt inside .subckt {current.name} is not supported")
            if len(words) < 2:
                raise ModelError(f"line {line}: .subckt without a name")
            if words[1] in subcircuits:
                raise ModelError(f"line {line}: .subckt {words[1]} is defined twice")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if current is None:
                raise ModelError(f"line {line}: .ends without .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise ModelError(f"line {line}: .ends {words[1]} closes .subckt {current.name}")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".global":
            global_nets.update(words[1:])
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current.elements.append((line, words))
    if current is not None:
        raise ModelError(f".subckt {current.name} has no .ends")
    return subcircuits, global_nets


# FLATTENING

@dataclass
class Flat:
    nets: set = field(default_factory=set)
    capacitors: list = field(default_factory=list)    # (net, net, farads)
    unsupported: list = field(default_factory=list)   # (net, net, description) of other capacitor devices


def split_instance(words, where):
    """Nets, cell and parameters of an X line. The cell is the last word that
    is not a parameter."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 2:
        raise ModelError(f"{where}: instance without a subcircuit name")
    cell_index = plain[-1]
    if any("=" in word for word in words[1:cell_index]):
        raise ModelError(f"{where}: parameter before the subcircuit name")
    parameters = dict(word.split("=", 1) for word in words[cell_index + 1:])
    return words[1:cell_index], words[cell_index], parameters


def mim_farads(parameters, corner, where):
    area, growth = MIM_CORNERS[corner]
    missing = [name for name in ("w", "l") if name not in parameters]
    if missing:
        raise ModelError(f"{where}: {MIM} without {' or '.join(missing)}")
    unknown = sorted(set(parameters) - {"w", "l", "m", "mult"})
    if unknown:
        raise ModelError(f"{where}: unsupported parameter {', '.join(unknown)} on {MIM}")
    width = spice_number(parameters["w"], where)
    length = spice_number(parameters["l"], where)
    if width <= 0 or length <= 0:
        raise ModelError(f"{where}: {MIM} with w = {width} and l = {length} um")
    # mult only scales the mismatch term of the kit model, m multiplies the device
    multiplier = spice_number(parameters.get("m", "1"), where)
    return multiplier * area * (width + growth) * (length + growth) * 1e-15


def capacitor_farads(words, where):
    value = None
    multiplier = 1.0
    for word in words[3:]:
        key, equals, text = word.partition("=")
        if not equals or key == "c":
            if value is not None:
                raise ModelError(f"{where}: more than one capacitor value")
            value = spice_number(text if equals else word, where)
        elif key == "m":
            multiplier = spice_number(text, where)
        elif key != "ic":
            raise ModelError(f"{where}: unsupported parameter {key} on a capacitor")
    if value is None:
        raise ModelError(f"{where}: capacitor without a value")
    return multiplier * value


def expand(subcircuits, global_nets, cell, connections, path, multiplier, corner, flat, stack):
    def net(local):
        if local in connections:
            return connections[local]
        if local in global_nets:
            return local
        return path + local

    for line, words in subcircuits[cell].elements:
        name = words[0]
        where = f"line {line}, {name} in {cell}"
        kind = name[0]
        if kind == "x":
            nets, target, parameters = split_instance(words, where)
            nets = [net(local) for local in nets]
            flat.nets.update(nets)
            if target in subcircuits:
                ports = subcircuits[target].ports
                if len(nets) != len(ports):
                    raise ModelError(f"{where}: {len(nets)} nets for the {len(ports)} ports of {target}")
                if target in stack:
                    raise ModelError(f"{where}: {target} instantiates itself")
                count = multiplier * spice_number(parameters.get("m", "1"), where)
                expand(subcircuits, global_nets, target, dict(zip(ports, nets)), f"{path}{name}/",
                       count, corner, flat, stack + (target,))
            elif target == MIM:
                if len(nets) != 2:
                    raise ModelError(f"{where}: {len(nets)} nets for the 2 ports of {MIM}")
                flat.capacitors.append((nets[0], nets[1], multiplier * mim_farads(parameters, corner, where)))
            elif "cap" in target and len(nets) >= 2:
                flat.unsupported.append((nets[0], nets[1], f"{where} ({target})"))
        elif kind == "c":
            if len(words) < 4:
                raise ModelError(f"{where}: capacitor needs two nets and a value")
            nets = [net(words[1]), net(words[2])]
            flat.nets.update(nets)
            flat.capacitors.append((nets[0], nets[1], multiplier * capacitor_farads(words, where)))
        elif kind in TERMINALS:
            flat.nets.update(net(local) for local in words[1:1 + TERMINALS[kind]] if "=" not in local)


def flatten(netlist_text, top, corner="typical"):
    if corner not in MIM_CORNERS:
        raise ModelError(f"unknown MiM corner {corner!r}, expected one of {', '.join(MIM_CORNERS)}")
    subcircuits, global_nets = parse(netlist_text)
    top_key = top.lower()
    if top_key not in subcircuits:
        raise ModelError(f"no .subckt {top} in the netlist")
    ports = subcircuits[top_key].ports
    flat = Flat(nets=set(ports))
    expand(subcircuits, global_nets, top_key, {port: port for port in ports}, "", 1.0, corner, flat,
           (top_key,))
    return flat


def capacitances(netlist_text, top, pairs, corner="typical", may_be_none=False):
    """Capacitance in F between each named pair of nets of the flattened
    subcircuit top. Net names are matched without case, as ngspice reads
    them, and an internal net is named by its instance path (xa/xb/net).
    A pair with no capacitor between its nets fails, or reads 0 where
    may_be_none (a parasitic, which a schematic does not have)."""
    if not isinstance(pairs, dict) or not pairs:
        raise ModelError(f"pairs must name at least one pair of nets, got {pairs!r}")
    keys = {}
    for name, pair in pairs.items():
        if not isinstance(pair, (tuple, list)) or len(pair) != 2 or not all(isinstance(item, str) for item in pair):
            raise ModelError(f"pair {name} must be two net names, got {pair!r}")
        key = frozenset(item.lower() for item in pair)
        if len(key) != 2:
            raise ModelError(f"pair {name} names net {pair[0]} twice")
        keys[name] = key

    flat = flatten(netlist_text, top, corner)
    for name, pair in pairs.items():
        missing = [item for item in pair if item.lower() not in flat.nets]
        if missing:
            raise ModelError(f"pair {name}: net {', '.join(missing)} is not in the flattened {top}")

    totals = {key: 0.0 for key in keys.values()}
    found = {key: 0 for key in keys.values()}
    for a, b, farads in flat.capacitors:
        key = frozenset((a, b))
        if key in totals:
            totals[key] += farads
            found[key] += 1
    for a, b, description in flat.unsupported:
        if frozenset((a, b)) in totals:
            raise ModelError(f"capacitor device {description} between {a} and {b} is not modelled")

    result = {}
    for name, key in keys.items():
        if may_be_none and not found[key]:
            result[name] = 0.0
            continue
        if not found[key] or totals[key] <= 0:
            raise ModelError(f"pair {name}: no capacitance between {' and '.join(pairs[name])}")
        result[name] = totals[key]
    return result


def net_totals(netlist_text, top, nets, corner="typical"):
    """Whole capacitance in F on each named net of the flattened top, every
    capacitor that has the net at one end and another net at the other."""
    if isinstance(nets, str) or not nets:
        raise ModelError(f"nets must name at least one net, got {nets!r}")
    flat = flatten(netlist_text, top, corner)
    missing = [net for net in nets if net.lower() not in flat.nets]
    if missing:
        raise ModelError(f"net {', '.join(missing)} is not in the flattened {top}")
    totals = {}
    for net in nets:
        key = net.lower()
        for a, b, description in flat.unsupported:
            if key in (a, b) and a != b:
                raise ModelError(f"capacitor device {description} on {net} is not modelled")
        totals[net] = sum(farads for a, b, farads in flat.capacitors if key in (a, b) and a != b)
        if totals[net] <= 0:
            raise ModelError(f"no capacitance on {net}")
    return totals


# TRANSFER FUNCTION

def pct_value(ca, cb):
    """Charge per volt of a PCT with equal node parasitics, eq. (3) with
    Cp1 = Cp2 = 0."""
    for name, value in (("Ca", ca), ("Cb", cb)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ModelError(f"{name} must be a positive capacitance, got {value!r}")
    return ca * cb / (ca + cb)


def pct_share(node1, node2):
    """Charge per volt of a PCT over its Ca, by eq. (3): node1 and node2 are
    the whole capacitance on each node (Ca + Cp1 and Cb + Cp2)."""
    for name, value in (("node 1", node1), ("node 2", node2)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ModelError(f"the capacitance on {name} must be positive, got {value!r}")
    return node2 / (node1 + node2)


def checked(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    result = []
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                or not math.isfinite(value):
            raise ModelError(f"{name} must be a finite number, got {value!r}")
        # F = 0 is allowed and fails later as a lossless pole pair
        if value < 0 or (value == 0 and name != "F"):
            raise ModelError(f"{name} must be positive, got {value}")
        result.append(float(value))
    return result


def checked_rate(fs):
    if isinstance(fs, bool) or not isinstance(fs, (int, float)) or not math.isfinite(fs) or fs <= 0:
        raise ModelError(f"fs must be a positive frequency, got {fs!r}")
    return float(fs)


def denominator(values):
    """Coefficients of den(z) in powers of z^-1."""
    a, b, c, d, f = checked(values, "ABCDF")
    return np.array([d * (b + f), -(2 * d * b + d * f - a * c), d * b])


def upper_pole(values):
    roots = np.roots(denominator(values))
    pole = max(roots, key=lambda root: root.imag)
    if pole.imag <= 1e-12 * abs(pole):
        raise ModelError(f"den(z) has real roots {', '.join(f'{root.real:.6g}' for root in roots)}, no pole pair")
    if abs(pole) >= 1 - 1e-12:
        raise ModelError(f"pole pair at |z| = {abs(pole):.12g} is not inside the unit circle")
    return pole


def model(values, fs):
    """f0 in Hz and Q of the upper root of den(z), with s = fs ln(z)."""
    fs = checked_rate(fs)
    s = fs * np.log(upper_pole(values))
    return float(abs(s) / (2 * math.pi)), float(abs(s) / (2 * abs(s.real)))


def bandpass_gain(values, frequency, fs):
    a, b, c, d, f, g = checked(values, "ABCDFG")
    inverse = np.exp(-2j * np.pi * np.asarray(frequency) / fs)
    den = d * (b + f) - (2 * d * b + d * f - a * c) * inverse + d * b * inverse ** 2
    return np.abs(g * d * (1 - inverse) / den)


def peak_gain(values, fs):
    """Largest |T(e^jwT)| of the band-pass output and its frequency in Hz,
    from a grid up to fs/2 refined once around its peak."""
    fs = checked_rate(fs)
    upper_pole(values)
    coarse = np.linspace(0, fs / 2, PEAK_POINTS)
    index = int(np.argmax(bandpass_gain(values, coarse, fs)))
    fine = np.linspace(coarse[max(index - 1, 0)], coarse[min(index + 1, len(coarse) - 1)], PEAK_POINTS)
    gain = bandpass_gain(values, fine, fs)
    index = int(np.argmax(gain))
    return float(gain[index]), float(fine[index])


# NETLIST TO MODEL

def biquad_values(netlist_text, top, groups, corner="typical", node_parasitics=None):
    """A, B, C, D, F and G in F for model, from the capacitor groups of the
    biquad. C and G are the series values of each PCT's Ca and Cb.

    node_parasitics maps a group to the two nets of a node parasitic that is
    taken off it.  Where a PCT's fixed plate is the ground, the group Cb sums
    node 2's own parasitic to ground with the capacitor; the PCT cancels that
    parasitic against node 1's, which eq. (3) with Cp1 = Cp2 leaves out, so
    node 1's parasitic to ground is taken off Cb."""
    missing = [name for name in GROUPS if name not in groups]
    unknown = sorted(set(groups) - set(GROUPS))
    if missing or unknown:
        raise ModelError("groups must be exactly " + ", ".join(GROUPS)
                         + (f"; missing {', '.join(missing)}" if missing else "")
                         + (f"; unknown {', '.join(unknown)}" if unknown else ""))
    measured = capacitances(netlist_text, top, groups, corner)
    node_parasitics = node_parasitics or {}
    unknown = sorted(set(node_parasitics) - set(GROUPS))
    if unknown:
        raise ModelError(f"node parasitics of unknown groups: {', '.join(unknown)}")
    if node_parasitics:
        found = capacitances(netlist_text, top, node_parasitics, corner, may_be_none=True)
        for name, value in found.items():
            if value >= measured[name]:
                raise ModelError(f"the node parasitic of {name}, {value:.3g} F, is not less than the group's "
                                 f"{measured[name]:.3g} F")
            measured[name] -= value
    return {"A": measured["A"], "B": measured["B"], "C": pct_value(measured["Ca"], measured["Cb"]),
            "D": measured["D"], "F": measured["F"], "G": pct_value(measured["Ga"], measured["Gb"])}
