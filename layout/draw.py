#!/usr/bin/env python3
"""Draws the core's blocks into build/gds/CELL.gds; run by $PYTHON_EXE, which has klayout.db."""

import argparse
import importlib
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

CELLS = ("pair", "tail", "bank", "varactor")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/draw.py")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--output", type=Path, default=HERE.parent / "build" / "gds")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; the drawn cells are {', '.join(CELLS)}")

    args.output.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        importlib.import_module(name).draw(layout)
        if not layout.cell(name):
            raise RuntimeError(f"layout/{name}.py drew no top cell named {name}")
        path = args.output / f"{name}.gds"
        layout.write(str(path))
        box = layout.cell(name).dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
