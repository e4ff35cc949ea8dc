import functools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)([ \t]+\S+)?", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")
TIMEOUT_S = 900


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    passives: str = "typical"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"{self.name}: unknown process {self.process!r}")
        if self.passives not in PASSIVES:
            raise ValueError(f"{self.name}: passives must be one of {', '.join(PASSIVES)}")
        if not -40 <= self.temperature <= 85:
            raise ValueError(f"{self.name}: {self.temperature} C is outside -40 to 85 C")

    def header(self, vdd=1.5, kit="sky130A", seed=None):
        """Model includes of the combined library, in the order that signoff
        writes them for its own corners. A seed (1 or more) writes signoff's
        header of that mismatch sample instead."""
        if seed is not None and (type(seed) is not int or seed < 1):
            raise ValueError(f"{self.name}: the seed of a mismatch sample is a whole number from 1, not {seed!r}")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SimulationError("PDK_ROOT is not set")
        combined = Path(root) / kit / "libs.tech" / "combined"
        if not combined.is_dir():
            raise SimulationError(f"no combined model library for {kit} under {root}")
        level = {"typical": "nom", "low": "low", "high": "high"}[self.passives]
        rescap = "res_typical__cap_typical" if self.passives == "typical" else f"res_{level}__cap_{level}"
        files = [
            f"continuous/parameters_fet_{self.process}.spice",
            f"continuous/parameters_res_{level}.spice",
            f"continuous/parameters_cap_{level}.spice",
            "continuous/models_global.spice",
            "continuous/models_fet.spice",
            "continuous/models_bjt.spice",
            "continuous/models_diodes.spice",
            "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice",
            f"corners/{self.process}.spice",
            f"corners/{self.process}/specialized_cells.spice",
            f"rescap/{rescap}.spice",
            f"rescap/{rescap}__lin.spice",
        ]
        lines = [f"* {self.name}" if seed is None else f"* {self.name} sample {seed}"]
        lines += [f".param {name}={value}" for name, value in (
            ("MC_MM_SWITCH", 0 if seed is None else 1), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
            ("process_mc_factor", 1), ("mismatch_factor", 1))]
        for name in files:
            path = combined / name
            if not path.is_file():
                raise SimulationError(f"no model file {path}")
            lines.append(f".include {path}")
        if seed is not None:
            lines.append(f".option seed={seed}")
        lines += [f".temp {self.temperature:g}", f".param vdd={vdd}"]
        return "\n".join(lines) + "\n"


def subckt_ports(netlist_text, cell):
    """Ports of .subckt cell, with continuation lines joined."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise SimulationError(f".subckt {cell} has no ports")
            return ports
    raise SimulationError(f"no .subckt {cell} in the netlist")


def finite_sequence(values, what):
    """values as a one-dimensional float array of one or more finite numbers."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SimulationError(f"{what} is not a sequence of numbers") from None
    if array.ndim != 1 or not array.size or not np.all(np.isfinite(array)):
        raise SimulationError(f"{what} is not a sequence of numbers")
    return array


def instance(name, cell, ports, nets):
    """An instance line that connects by port name; every port must be given
    and every given net must be a port."""
    unknown = sorted(set(nets) - set(ports))
    if unknown:
        raise SimulationError(f"{cell} has no port {', '.join(unknown)}")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SimulationError(f"{cell}: no net given for port {', '.join(missing)}")
    return f"X{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def run(deck_text, workdir, name, timeout=TIMEOUT_S):
    """Runs ngspice in batch on one thread and returns the "name = value"
    figures that it printed. Any error line or a non-zero exit fails."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shadows = shadowed_includes(deck_text, workdir)
    if shadows:
        raise SimulationError(f"{shadows[0][0]} would be read for the kit's include of {shadows[0][1]}")
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout, env=environment)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|failed|singular|timestep too small|redefinition", line, re.IGNORECASE)
              and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck}:\n" + "\n".join(errors[:10]))
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# KIT INCLUDES

def included_paths(text):
    """Paths that the .include, .inc and two-word .lib lines of a deck name."""
    paths = []
    for match in INCLUDE.finditer(text):
        if match.group(1).lower() == "lib" and not match.group(3):
            continue
        paths.append(match.group(2).strip("\"'"))
    return paths


@functools.lru_cache(maxsize=None)
def kit_relative_includes(path):
    """Relative paths that a kit file and the kit files below it include."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot read the kit file {path}: {error}") from None
    found = set()
    for name in included_paths(text):
        if not Path(name).is_absolute():
            found.add(name)
        target = Path(name) if Path(name).is_absolute() else path.parent / name
        if target.is_file():
            found |= kit_relative_includes(target.resolve())
    return frozenset(found)


def shadowed_includes(deck_text, workdir, kit_root=None):
    """(file, name) for every file that ngspice would read in place of a kit
    file's relative include of name. ngspice looks for a relative include in
    the run folder, beside each project file that the deck reads before it and
    in the folders of sourcepath, before it looks beside the kit file."""
    workdir = Path(workdir)
    kit_root = kit_root or os.environ.get("PDK_ROOT")
    if not kit_root:
        raise SimulationError("PDK_ROOT is not set, so the kit's includes cannot be told from the project's")
    kit_root = Path(kit_root).resolve()
    folders = {workdir.resolve()} | source_paths(workdir)
    names = set()
    pending = [workdir / name for name in included_paths(deck_text)]
    seen = set()
    while pending:
        path = pending.pop().resolve()
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        if kit_root in path.parents:
            names |= kit_relative_includes(path)
            continue
        folders.add(path.parent)
        pending += [path.parent / name for name in included_paths(path.read_text(errors="replace"))]
    return sorted((str(folder / name), name) for folder in folders for name in names if (folder / name).is_file())


def source_paths(workdir):
    """Folders that the start-up files of a run add to ngspice's sourcepath."""
    folders = set()
    for start in (os.environ.get("SPICE_USERINIT_DIR"), workdir):
        if not start or not (Path(start) / ".spiceinit").is_file():
            continue
        for line in (Path(start) / ".spiceinit").read_text(errors="replace").splitlines():
            if re.match(r"\s*setc?s?\s+sourcepath\b", line, re.IGNORECASE):
                words = re.findall(r"'([^']*)'|\"([^\"]*)\"|([^\s()=]+)", line.split("=", 1)[-1])
                folders |= {Path(next(word for word in group if word)).resolve() for group in words
                            if not any(word.startswith("$") for word in group if word)}
    return folders


def subckt_span(lines, cell):
    """Line indices of .subckt cell and of its .ends. Every line is read, so a
    bare .subckt or a second definition of cell after its .ends fails too."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) == 1:
            raise SimulationError(f"line {index + 1}: .subckt without a name")
        if words[0] == ".subckt" and words[1] == cell.lower():
            if start is not None:
                raise SimulationError(f".subckt {cell} is defined twice")
            start = index
        elif words[0] == ".ends" and start is not None and end is None:
            if len(words) > 1 and words[1] != cell.lower():
                raise SimulationError(f".ends {words[1]} closes .subckt {cell}")
            end = index
    if start is None or end is None:
        raise SimulationError(f"no .subckt {cell} with its .ends in the netlist")
    return start, end
