import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class SimulationError(RuntimeError):
    pass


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


def run(deck_text, workdir, name, timeout=900):
    """Runs ngspice in batch on one thread and returns the "name = value"
    figures that it printed. Any error line or a non-zero exit fails."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout, env=environment)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|failed|singular|timestep too small", line, re.IGNORECASE)
              and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck}:\n" + "\n".join(errors[:10]))
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
