import argparse
import sys
from pathlib import Path

from ..liberty import LibertyError
from .verilog import VerilogError, write_models


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m alder.views", description="cell views written from Liberty")
    sub = ap.add_subparsers(dest="view", required=True)
    v = sub.add_parser("verilog", help="Verilog models with specify delays")
    v.add_argument("--lib", type=Path, required=True, help="Liberty file")
    v.add_argument("--out", type=Path, required=True, help="folder for CELL.v")
    v.add_argument("cells", nargs="*", help="cell names (default: every cell in the Liberty file)")
    args = ap.parse_args(argv)

    try:
        written = write_models(args.lib, args.out, args.cells)
    except (LibertyError, VerilogError, OSError) as error:
        print(f"alder.views: error: {error}", file=sys.stderr)
        return 1
    print(f"{len(written)} models from {args.lib.name} in {args.out}", file=sys.stderr)
    return 0


sys.exit(main())
