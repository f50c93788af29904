"""Writes a cell's GDS from its layout script, then its LEF from that GDS."""

import argparse
import importlib
import sys
from pathlib import Path

import klayout.db as db

from layout.cell import LayoutError
from layout.lef import LefError, lef_text
from layout.rules import RuleError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)

    try:
        script = importlib.import_module(f"layout.{args.cell}")
    except ModuleNotFoundError:
        sys.exit(f"build: no layout script layout/{args.cell}.py")
    try:
        cell = script.build()
        if cell.name != args.cell:
            sys.exit(f"build: layout/{args.cell}.py draws {cell.name}")
        gds = Path(args.gds) / f"{args.cell}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        cell.write(gds)

        layout = db.Layout()
        layout.read(str(gds))
        text = lef_text(layout, layout.cell(args.cell), script.PINS, cell.rules)
    except (LayoutError, LefError, RuleError) as error:
        sys.exit(f"build: {args.cell}: {error}")
    lef = Path(args.lef) / f"{args.cell}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(text)


if __name__ == "__main__":
    main()
