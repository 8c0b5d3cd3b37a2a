#!/usr/bin/env python3
"""Renders the drawn core from build/gds into doc/layout.png; run by $PYTHON_EXE after make gds."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("pair", "tail", "varactor", "bank")
GAP_UM = 20.0


def main():
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    for name in CELLS:
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.is_file():
            print(f"{path}: missing, run make gds", file=sys.stderr)
            return 1
        block = db.Layout()
        block.read(str(path))
        source = block.cell(name)
        if source is None:
            print(f"{path}: no cell {name}", file=sys.stderr)
            return 1
        target = core.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    gds = ROOT / "build" / "gds" / "core.gds"
    core.write(str(gds))
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    output = ROOT / "doc" / "layout.png"
    view.save_image(str(output), 1200, 500)
    print(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
