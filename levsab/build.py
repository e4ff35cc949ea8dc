import argparse
import importlib
import pkgutil
import sys
from pathlib import Path

import levsab.blocks
import levsab.primitives

BUILD = Path("build")
PACKAGES = (levsab.primitives, levsab.blocks)


def test_cells(kinds=("TEST_CELLS", "SCHEMATIC_CELLS")):
    """Every primitive and block module lists its signoff cells in TEST_CELLS
    (layout and schematic) or SCHEMATIC_CELLS (schematic only), each a mapping
    of cell name to a function that writes that cell's views."""
    cells = {}
    for package in PACKAGES:
        for module in pkgutil.iter_modules(package.__path__):
            loaded = importlib.import_module(f"{package.__name__}.{module.name}")
            for kind in kinds:
                for name, builder in getattr(loaded, kind, {}).items():
                    if name in cells:
                        raise RuntimeError(f"test cell {name} is defined twice")
                    cells[name] = builder
    return cells


def views(name, build=BUILD):
    found = [build / "spice" / f"{name}.spice"]
    if name in test_cells(("TEST_CELLS",)):
        found.append(build / "gds" / f"{name}.gds")
    return found


def build_cell(name, builder, build=BUILD):
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "spice").mkdir(parents=True, exist_ok=True)
    builder(build)
    for view in views(name, build):
        if not view.is_file():
            raise RuntimeError(f"{name}: the builder wrote no {view}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m levsab.build")
    parser.add_argument("cells", nargs="*", help="test cells to build (default: all)")
    parser.add_argument("--list", action="store_true")
    args = parser.parse_args(argv)

    cells = test_cells()
    if args.list:
        print("\n".join(sorted(cells)))
        return 0
    unknown = [name for name in args.cells if name not in cells]
    if unknown:
        parser.error(f"unknown cell: {' '.join(unknown)}")
    for name in args.cells or sorted(cells):
        build_cell(name, cells[name])
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
