"""Command line: python3 -m alder.draw build [--gds DIR] [--lef DIR] CELL..."""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m alder.draw", description="alder-isle cell generator")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="draw cells: GDS and LEF")
    b.add_argument("cells", nargs="*", help="cell names (default: every cell with a family)")
    b.add_argument("--gds", type=Path, help="folder for CELL.gds")
    b.add_argument("--lef", type=Path, help="folder for CELL.lef")
    sub.add_parser("cells", help="list the cells the generator draws")
    args = ap.parse_args(argv)

    from . import cells, lef
    from .layout import write_gds

    if args.cmd == "cells":
        print("\n".join(cells.CELLS))
        return 0
    names = args.cells or cells.CELLS
    for folder in (args.gds, args.lef):
        if folder:
            folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        start = time.monotonic()
        layout = cells.build(name)
        if args.gds:
            write_gds(layout, args.gds / f"{name}.gds")
        if args.lef:
            lef.write_lef(layout, args.lef / f"{name}.lef")
        print(f"{name}: {layout.sites} sites, {layout.area_um2:.3f} um2, "
              f"{time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0
