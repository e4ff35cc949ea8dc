import csv
from pathlib import Path

from levsab.analysis.spice import SimulationError


def rows(path, columns, what):
    """The rows of a generated CSV table as dicts of strings, its comment lines
    left out. A missing file or a missing column fails. A short row holds None
    in its missing columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no {what} at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    return list(reader)


def write(path, comment, columns, rows):
    """A generated CSV table: one comment line that names its generator, the
    header and the rows."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
