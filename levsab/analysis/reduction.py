import math
from dataclasses import dataclass
from pathlib import Path

from levsab.analysis import model_7a, spice
from levsab.analysis.spice import SimulationError

KIT_PREFIX = "sky130_fd_pr__"
DIFFUSION = ("ad", "as", "pd", "ps")
EXCHANGED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MULTIPLIERS = ("m", "mult")


class ReductionError(SimulationError):
    pass


@dataclass(frozen=True)
class Counts:
    transistors: int            # transistor instances as extracted
    transistors_left_out: int   # every terminal on one net
    transistors_reduced: int    # instances in the reduced cell
    mims: int
    mims_left_out: int

    @property
    def mims_reduced(self):
        return self.mims - self.mims_left_out


@dataclass
class Finger:
    index: int
    words: list
    drain: str
    source: str
    parameters: dict


# PARSING

def cell_lines(netlist_text, cell):
    """Lines of the netlist with continuation lines joined, and the span of
    .subckt cell."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReductionError("continuation line with no statement before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start, end = spice.subckt_span(lines, cell)
    return lines, start, end


def kit_device(words, where):
    """(kind, nets, model, parameters) of an instance line of a kit device, kind
    being "fet" or "mim", or None for any other line."""
    if not words or words[0][0].lower() != "x":
        return None
    models = [index for index, word in enumerate(words) if index and word.lower().startswith(KIT_PREFIX)]
    if not models:
        return None
    line = " ".join(words)
    if len(models) > 1:
        raise ReductionError(f"{where}: two model names in {line}")
    model_index = models[0]
    model = words[model_index].lower()
    if any("=" in word for word in words[1:model_index]):
        raise ReductionError(f"{where}: parameter before the model name: {line}")
    parameters = {}
    for word in words[model_index + 1:]:
        name, _, value = word.partition("=")
        if not name or not value or name.lower() in parameters:
            raise ReductionError(f"{where}: garbled parameter {word!r} in {line}")
        parameters[name.lower()] = value
    nets = [word.lower() for word in words[1:model_index]]
    if "fet_" in model:
        if len(nets) != 4:
            raise ReductionError(f"{where}: {model} with {len(nets)} terminals, not drain, gate, source and body")
        for name in ("w", "l") + DIFFUSION:
            if name in parameters:
                try:
                    parameters[name] = model_7a.spice_number(parameters[name], where)
                except model_7a.ModelError as error:
                    raise ReductionError(str(error)) from None
        return "fet", nets, model, parameters
    if "cap_mim" in model:
        if len(nets) != 2:
            raise ReductionError(f"{where}: {model} with {len(nets)} terminals, not two")
        return "mim", nets, model, parameters
    return None


def mergeable(parameters):
    return all(name in parameters for name in ("w", "l") + DIFFUSION) and not any(
        name in parameters for name in MULTIPLIERS)


def finger_key(nets, model, parameters):
    """Fingers with the same key are exactly parallel: the same gate and body,
    the same drain and source in either order, the same model, W, L and every
    other parameter but the diffusion values."""
    drain, gate, source, body = nets
    others = tuple(sorted((name, str(value).lower()) for name, value in parameters.items()
                          if name not in DIFFUSION))
    return (model, gate, body, tuple(sorted((drain, source)))) + others


# MERGING

def oriented(finger):
    """Diffusion values of a finger with its drain on the first of its two
    nets in sorted order."""
    values = {name: finger.parameters[name] for name in DIFFUSION}
    if finger.drain > finger.source:
        values = {name: values[EXCHANGED[name]] for name in DIFFUSION}
    return values


def merged_line(fingers, mismatch=False):
    first = fingers[0]
    count = len(fingers)
    means = {name: math.fsum(oriented(finger)[name] for finger in fingers) / count for name in DIFFUSION}
    words = list(first.words)
    drain, source = sorted((first.drain, first.source))
    words[1], words[3] = (words[1], words[3]) if first.drain == drain else (words[3], words[1])
    cut = next(index for index, word in enumerate(words) if index and word.lower().startswith(KIT_PREFIX)) + 1
    parameters = []
    for word in words[cut:]:
        name = word.partition("=")[0]
        parameters.append(f"{name}={means[name.lower()]:.15g}" if name.lower() in DIFFUSION else word)
    parameters.append(f"m={count}")
    if mismatch:
        parameters.append(f"mult={count}")
    return " ".join(words[:cut] + parameters)


def reduce_cell(netlist_text, cell, mismatch=False):
    """The netlist with cell reduced, and the counts before and after. Exactly
    parallel transistor fingers become one instance with m = N and the mean of
    their diffusion values, and transistors and MiM units whose terminals are
    all one net are left out. Every other line is kept. With mismatch, a merged
    instance also takes mult = N, which the kit's models read as N times the
    area for mismatch."""
    lines, start, end = cell_lines(netlist_text, cell)
    groups, dropped = {}, set()
    transistors = transistors_left_out = mims = mims_left_out = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        found = kit_device(words, f"line {index + 1} of {cell}")
        if found is None:
            continue
        kind, nets, model, parameters = found
        single = len(set(nets)) == 1
        if kind == "mim":
            mims += 1
            mims_left_out += single
        else:
            transistors += 1
            transistors_left_out += single
        if single:
            dropped.add(index)
        elif kind == "fet":
            key = finger_key(nets, model, parameters) if mergeable(parameters) else ("apart", index)
            groups.setdefault(key, []).append(Finger(index, words, nets[0], nets[2], parameters))

    replaced = {}
    for fingers in groups.values():
        if len(fingers) > 1:
            replaced[fingers[0].index] = merged_line(fingers, mismatch)
            dropped.update(finger.index for finger in fingers[1:])
    body = [replaced.get(index, lines[index]) for index in range(start + 1, end) if index not in dropped]
    text = "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"
    counts = Counts(transistors, transistors_left_out, len(groups), mims, mims_left_out)
    return text, counts


def reduced(netlist_text, cell, mismatch=False):
    """A copy of the netlist with cell reduced (see reduce_cell)."""
    return reduce_cell(netlist_text, cell, mismatch)[0]


def reduced_copy(netlist, cell, workdir, mismatch=False):
    """Writes the reduced netlist into workdir and returns its path."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ReductionError(f"no netlist at {netlist}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{cell}_reduced.spice"
    path.write_text(reduced(netlist.read_text(), cell, mismatch))
    return path


def bench_netlist(netlist, cell, workdir, reduce=True):
    """The netlist that a bench simulates: the reduced copy, or the netlist as
    given."""
    return reduced_copy(netlist, cell, workdir) if reduce else Path(netlist)
