# Osalume core outline from the GDS

import argparse
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "osalume_core"
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by Magic\s*$", re.M)


class OutlineError(Exception):
    pass


def drawn_cells(netlist):
    """The cells that signoff extracted from their layouts for this run."""
    try:
        with open(netlist) as handle:
            return EXTRACTED.findall(handle.read())
    except OSError as error:
        raise OutlineError(f"cannot read {netlist}: {error.strerror}") from None


def outline(path, name=CELL):
    """Width and height of the cell's bounding box in um, every layer and level included."""
    if not os.path.isfile(path):
        raise OutlineError(f"{path} does not exist; build it with make gds")

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise OutlineError(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        names = sorted(layout.cell(index).name for index in layout.each_top_cell())
        raise OutlineError(f"{path} has no cell {name} (top cells: {', '.join(names) or 'none'})")

    # Measure the bounding box
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise OutlineError(f"cell {name} in {path} has no area")
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the outline of the drawn core.")
    parser.add_argument("--gds", help="layout to read, in place of the drawn cell of a signoff run")
    parser.add_argument("--cell", default=CELL, help="cell to measure (default: osalume_core)")
    args = parser.parse_args(argv)

    try:
        path = args.gds
        if path is None:
            # Measure only a cell that this run simulates from its layout
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not netlist:
                raise OutlineError("SIGNOFF_NETLIST is not set; run this through signoff or give --gds")
            if args.cell not in drawn_cells(netlist):
                raise OutlineError(f"{netlist} holds no extraction of {args.cell}, so this run has no drawn cell to measure")
            path = os.path.join(ROOT, "build", "gds", f"{args.cell}.gds")
        print(f"outline: reading {args.cell} from {path}", file=sys.stderr)
        width, height = outline(path, args.cell)
    except OutlineError as error:
        print(f"outline: {error}", file=sys.stderr)
        return 1

    print(f"width_um = {width:.6g}")
    print(f"height_um = {height:.6g}")
    print(f"ratio = {max(width, height) / min(width, height):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
