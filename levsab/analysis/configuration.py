import tomllib
from pathlib import Path

from levsab.analysis.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = ROOT / "signoff" / "biquad.toml"


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no {what} at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None


def load(config=CONFIG):
    """The entries of the configuration and of the limits file that it
    includes, which signoff reads from the project's root."""
    config = Path(config)
    entries = read_toml(config, "configuration")
    limits = {}
    if "include" in entries:
        included = config.resolve().parent.parent / entries["include"]
        if not included.is_file():
            raise SimulationError(f"{config} includes {entries['include']}, which is not there")
        limits = read_toml(included, "limits file")
    return entries, limits


def spec_rows(config=CONFIG):
    """{name: row} of the [[spec]] rows of both files."""
    entries, limits = load(config)
    found = {}
    for row in limits.get("spec", []) + entries.get("spec", []):
        name = row.get("name")
        if name in found:
            raise SimulationError(f"{config}: the row {name} is there twice")
        found[name] = row
    return found
