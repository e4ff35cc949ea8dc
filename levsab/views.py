import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from levsab import magic
from levsab.blocks import biquad

XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"
INPUTS = ("vin", "vcm", "ibias") + biquad.CLOCKS
OUTPUTS = ("vout", "v1")
SUPPLIES = ("vdd", "vss")
PITCH = 20                              # between two pins on a side
STUB = 20                               # pin to the body
HALF_WIDTH = 100
PINS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


class ViewError(RuntimeError):
    pass


# SYMBOL

def direction(port):
    if port in INPUTS:
        return "in"
    if port in OUTPUTS:
        return "out"
    if port in SUPPLIES:
        return "inout"
    raise ViewError(f"{biquad.CELL} port {port!r} has no direction")


def pin_points(ports):
    """(port, x, y) of each pin in the order of the ports: inputs down the
    left side, outputs down the right, vdd on top and vss below."""
    left = [port for port in ports if direction(port) == "in"]
    right = [port for port in ports if direction(port) == "out"]
    height = PITCH * (max(len(left), len(right)) + 1)
    found = {}
    for side, names, x in ((left, "in", -HALF_WIDTH - STUB), (right, "out", HALF_WIDTH + STUB)):
        for index, port in enumerate(side):
            found[port] = (x, -height / 2 + PITCH * (index + 1))
    for port in ports:
        if port == "vdd":
            found[port] = (0, -height / 2 - STUB)
        elif port == "vss":
            found[port] = (0, height / 2 + STUB)
    missing = [port for port in ports if port not in found]
    if missing:
        raise ViewError(f"no place on the symbol for {', '.join(missing)}")
    return [(port, *found[port]) for port in ports], height


def _number(value):
    return f"{value:g}"


def symbol(ports=biquad.PORTS, cell=biquad.CELL):
    """An xschem symbol whose pins follow the ports in order; the netlist is
    the block's own .subckt, so xschem writes only the instance."""
    points, height = pin_points(ports)
    top, bottom = -height / 2, height / 2
    lines = [XSCHEM_VERSION, "G {}", "K {type=primitive", f'format="@name @pinlist {cell}"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}"]
    for x1, y1, x2, y2 in ((-HALF_WIDTH, top, HALF_WIDTH, top), (-HALF_WIDTH, bottom, HALF_WIDTH, bottom),
                           (-HALF_WIDTH, top, -HALF_WIDTH, bottom), (HALF_WIDTH, top, HALF_WIDTH, bottom)):
        lines.append(f"L 4 {_number(x1)} {_number(y1)} {_number(x2)} {_number(y2)} {{}}")
    for port, x, y in points:
        if port in SUPPLIES:
            end_x, end_y = x, (top if y < 0 else bottom)
            text_x, text_y = x + 4, (y + 4 if y < 0 else y - 16)
        else:
            end_x, end_y = (-HALF_WIDTH if x < 0 else HALF_WIDTH), y
            text_x, text_y = (end_x + 4 if x < 0 else end_x - 4 - 7 * len(port)), y - 6
        lines.append(f"B 5 {_number(x - 2.5)} {_number(y - 2.5)} {_number(x + 2.5)} {_number(y + 2.5)}"
                     f" {{name={port} dir={direction(port)}}}")
        lines.append(f"L 4 {_number(x)} {_number(y)} {_number(end_x)} {_number(end_y)} {{}}")
        lines.append(f"T {{{port}}} {_number(text_x)} {_number(text_y)} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{{cell}}} -20 -6 0 0 0.3 0.3 {{}}")
    lines.append("T {@name} -20 10 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def symbol_pins(text):
    """(name, direction, x, y) of each pin of an xschem symbol, in file order."""
    found = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        words = line.split(maxsplit=6)
        body = words[6].strip("{}") if len(words) > 6 else ""
        attributes = dict(item.split("=", 1) for item in body.split() if "=" in item)
        try:
            x1, y1, x2, y2 = (float(word) for word in words[2:6])
        except ValueError:
            raise ViewError(f"garbled pin line: {line}") from None
        if "name" not in attributes or attributes.get("dir") not in PINS:
            raise ViewError(f"pin without a name or a direction: {line}")
        found.append((attributes["name"], attributes["dir"], (x1 + x2) / 2, (y1 + y2) / 2))
    if not found:
        raise ViewError("the symbol has no pins")
    return found


def instance_schematic(symbol_text, cell=biquad.CELL):
    """One instance of the symbol with a pin of the schematic on each of the
    symbol's pins, named as that pin, so that the netlist's instance line
    names the symbol's pins in the order that it connects them."""
    lines = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}", f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (name, pin_direction, x, y) in enumerate(symbol_pins(symbol_text), start=1):
        flip = 1 if x <= 0 else 0
        lines.append(f"C {{{PINS[pin_direction]}}} {_number(x)} {_number(y)} 0 {flip} {{name=p{index} lab={name}}}")
    return "\n".join(lines) + "\n"


def netlist_instance(schematic, workdir, cell=biquad.CELL):
    """The pins, in order, of the instance line that xschem writes in batch for
    the schematic. A failed run or a netlist without one such line fails."""
    if shutil.which("xschem") is None:
        raise ViewError("xschem is not on PATH")
    schematic, workdir = Path(schematic).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    name = f"{schematic.stem}.spice"
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "-o", str(workdir), "-N", name, str(schematic)],
                            cwd=schematic.parent, capture_output=True, text=True, timeout=120)
    (workdir / "xschem.log").write_text(result.stdout + result.stderr)
    netlist = workdir / name
    if result.returncode != 0 or not netlist.is_file():
        raise ViewError(f"xschem did not netlist {schematic} (exit {result.returncode}, log in {workdir})")
    found = [line.split() for line in netlist.read_text().splitlines() if line.lower().startswith("x")]
    found = [words for words in found if words[-1] == cell]
    if len(found) != 1:
        raise ViewError(f"{netlist} holds {len(found)} instance lines of {cell}, not one")
    return found[0][1:-1]


def check_pins(pins, ports):
    """Fails unless the instance's pins are the .subckt ports, name for name and in order."""
    pins, ports = list(pins), list(ports)
    if pins != ports:
        extra = [pin for pin in pins if pin not in ports]
        missing = [port for port in ports if port not in pins]
        raise ViewError(f"the symbol's pins {' '.join(pins)} are not the ports {' '.join(ports)}"
                        + (f"; not ports: {', '.join(extra)}" if extra else "")
                        + (f"; missing: {', '.join(missing)}" if missing else ""))


# LEF

def lef(gds, workdir, cell=biquad.CELL):
    """Magic's LEF abstract of the cell in the GDS, its obstructions merged."""
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    if not gds.is_file():
        raise ViewError(f"no layout at {gds}")
    if shutil.which("magic") is None:
        raise ViewError("magic is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    target = workdir / f"{cell}.lef"
    target.unlink(missing_ok=True)
    tcl = workdir / f"{cell}_lef.tcl"
    tcl.write_text(f"gds read {gds}\nload {cell}\nlef write {target.name} -hide\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()), tcl.name], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (workdir / f"{cell}_lef.log").write_text(log)
    bad = [line for line in log.splitlines() if line.startswith("Error") or "couldn't be read" in line]
    if result.returncode != 0 or bad or not target.is_file() or f"MACRO {cell}" not in target.read_text():
        raise ViewError(f"Magic wrote no LEF of {cell} from {gds}: " + "; ".join(bad[:5]))
    return target


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.views")
    parser.add_argument("--out", default="build/views", help="folder for the symbol, its schematic and the LEF")
    parser.add_argument("--gds", default=f"build/gds/{biquad.CELL}.gds")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        text = symbol()
        (out / f"{biquad.CELL}.sym").write_text(text)
        (out / f"{biquad.CELL}_instance.sch").write_text(instance_schematic(text))
        path = lef(args.gds, out)
    except (ViewError, OSError, RuntimeError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out / (biquad.CELL + '.sym')}, {out / (biquad.CELL + '_instance.sch')} and {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
