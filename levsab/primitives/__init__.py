import dataclasses
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent
BLOCK_TEMPLATES = TEMPLATES.parent / "blocks"

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader([str(TEMPLATES), str(BLOCK_TEMPLATES)]),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(template, **params):
    return environment.get_template(template).render(**params)


def write_test_cell(build, cell, scripts, spice):
    """Runs Magic on the scripts in build/magic/CELL and writes build/gds/CELL.gds
    and build/spice/CELL.spice.  A failed run leaves neither."""
    from levsab import magic

    build = Path(build)
    gds = build / "gds" / f"{cell}.gds"
    netlist = build / "spice" / f"{cell}.spice"
    workdir = build / "magic" / cell
    # Script opens each cell with "load", which would read a .mag left by an
    # earlier build and paint over it, so every old view goes first.
    for stale in (gds, netlist, *workdir.glob("*.mag"), *workdir.glob("*.gds")):
        stale.unlink(missing_ok=True)

    magic.run(scripts, workdir, gds_cell=cell)

    gds.parent.mkdir(parents=True, exist_ok=True)
    netlist.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes((workdir / f"{cell}.gds").read_bytes())
    netlist.write_text(spice)


def length(owner, name, value, minimum, maximum=1000.0, grid=0.005):
    """A dimension in um, checked for type, range and grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{owner}: {name} must be a number in um, got {value!r}")
    if not minimum <= value <= maximum:
        raise ValueError(f"{owner}: {name} = {value} um is outside {minimum} to {maximum} um")
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{owner}: {name} = {value} um is off the {grid} um grid")
    return float(value)


def from_mapping(kind, values):
    """Builds the dataclass kind from a mapping that must give every field."""
    names = [field.name for field in dataclasses.fields(kind)]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing:
        raise ValueError(f"{kind.__name__}: missing parameter(s): {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{kind.__name__}: unknown parameter(s): {', '.join(unknown)}")
    return kind(**values)
