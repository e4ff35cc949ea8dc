import os
import shutil
import subprocess
from pathlib import Path

GRID_UM = 0.005  # Magic's internal unit in the sky130A tech


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def magicrc():
    rc = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise RuntimeError(f"no Magic startup file at {rc}")
    return rc


def iu(um):
    """Microns to Magic internal units, which must land on the grid."""
    units = round(um / GRID_UM)
    if abs(units * GRID_UM - um) > 1e-6:
        raise ValueError(f"{um} um is off the {GRID_UM} um grid")
    return units


def snap(um):
    return round(um / GRID_UM) * GRID_UM


def rect(x1, y1, x2, y2):
    """A rectangle in microns, corners in order and on the grid."""
    return tuple(snap(value) for value in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(x, y, size):
    return rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def grow(box, margin):
    x1, y1, x2, y2 = box
    return rect(x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def union(boxes):
    """The smallest rectangle that holds every box."""
    boxes = list(boxes)
    return rect(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


class Script:
    """Magic Tcl for one cell, with coordinates in microns."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = ["snap internal", f"load {cell} -force", "box values 0 0 0 0"]

    def add(self, text):
        self.lines.append(text)

    def box(self, x1, y1, x2, y2):
        self.add(f"box values {iu(min(x1, x2))} {iu(min(y1, y2))} {iu(max(x1, x2))} {iu(max(y1, y2))}")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.add(f"paint {layer}")

    def erase(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.add(f"erase {layer}")

    def label(self, name, layer, x1, y1, x2, y2, port=True):
        self.box(x1, y1, x2, y2)
        self.add(f"label {name} FreeSans 0.2 0 0 0 c {layer}")
        if port:
            self.add("port make")

    def gencell(self, device, instance, x, y, **params):
        """A kit device with its bounding box's lower left corner at (x, y).
        Guard rings are always off, since the guard_ring primitive draws every tap."""
        params["guard"] = 0
        args = " ".join(f"{key} {value}" for key, value in params.items())
        self.box(0, 0, 0, 0)
        self.add(f"magic::gencell sky130::{device} {instance} {args}")
        self.add(f"select cell {instance}")
        self.add(f"move to {iu(x)} {iu(y)}")
        self.add("select clear")

    def center(self, instance, x, y):
        """Moves a placed instance so that its bounding box is centred on (x, y).
        Script.gencell leaves the lower left corner at its (x, y), and a kit
        device's bounding box is symmetric about the device's origin."""
        self.add(f"select cell {instance}")
        self.add("set bbox [box values]")
        self.add(f"move to [expr {{{iu(x)} - ([lindex $bbox 2] - [lindex $bbox 0]) / 2}}]"
                 f" [expr {{{iu(y)} - ([lindex $bbox 3] - [lindex $bbox 1]) / 2}}]")
        self.add("select clear")

    def use(self, cell, instance, x, y, orientation="0"):
        """Places a saved cell with its lower left corner at (x, y)."""
        self.box(x, y, x, y)
        self.add(f"getcell {cell} {orientation}")
        self.add(f"identify {instance}")
        self.add("select clear")

    def place(self, cell, instance, x, y, orientation="0"):
        """Places a saved cell with its own origin at (x, y).  orientation is
        Magic's: "0", "90" (a quarter turn clockwise) or "v" (upside down)."""
        self.box(x, y, x, y)
        self.add(f"getcell {cell} {orientation} child 0 0 parent {iu(x)} {iu(y)}")
        self.add(f"identify {instance}")
        self.add("select clear")

    def save(self):
        self.add(f"save {self.cell}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def run(scripts, workdir, gds_cell=None):
    """Runs Magic in batch on the scripts, saving each cell into workdir, and
    writes gds_cell's GDS there.  Raises on any Magic error."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    body = "".join(script.text() for script in scripts)
    if gds_cell:
        body += f"load {gds_cell}\ngds write {gds_cell}.gds\n"
    tcl = workdir / f"{gds_cell or scripts[-1].cell}.tcl"
    tcl.write_text(body + "quit -noprompt\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), tcl.name],
        cwd=workdir, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (workdir / (tcl.stem + ".magic.log")).write_text(log)
    bad = [line for line in log.splitlines()
           if line.startswith("Error") or "invalid command" in line or "couldn't" in line.lower()
           and "couldn't be read" not in line]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"Magic failed on {tcl}:\n" + "\n".join(bad[:20]))
    if gds_cell and not (workdir / f"{gds_cell}.gds").is_file():
        raise RuntimeError(f"Magic wrote no GDS for {gds_cell}")
    return log
