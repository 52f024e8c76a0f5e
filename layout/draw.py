#!/usr/bin/env python3
"""Draw cfamp's drawn cells into build/layout/CELL.gds (GDS is never committed).

Each cell has its module layout/CELL.py with draw() -> gdstk.Library whose top cell is CELL, or
is drawn from its schematic by layout/column.py.
Usage: python3 layout/draw.py [CELL ...] [--out build/layout]
"""
import argparse
import importlib
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CELLS = ("core", "fbnet", "bias", "pbias")
# drawn as columns of devices from their schematic (layout/column.py)
COLUMNS = ("bias", "pbias")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", default=list(CELLS), help=f"default: {' '.join(CELLS)}")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "layout"))
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    for cell in a.cells:
        if cell not in CELLS:
            ap.error(f"unknown cell {cell!r}")
        if cell in COLUMNS:
            lib = importlib.import_module("layout.column").draw_cell(cell)
        else:
            lib = importlib.import_module(f"layout.{cell}").draw()
        if cell not in {c.name for c in lib.top_level()}:
            raise SystemExit(f"layout/{cell}.py drew no top cell named {cell}")
        path = os.path.join(a.out, cell + ".gds")
        lib.write_gds(path)
        print(f"wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
