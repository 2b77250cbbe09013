import argparse
import sys
import tempfile
from pathlib import Path

from ..liberty import LibertyError
from .datasheet import CORNERS, KIT_LIB, LEF, LIB, read_sources, write_sheets
from .tables import DatasheetError
from .verilog import VerilogError, write_models


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m alder.views", description="cell views written from Liberty")
    sub = ap.add_subparsers(dest="view", required=True)
    v = sub.add_parser("verilog", help="Verilog models with specify delays")
    v.add_argument("--lib", type=Path, required=True, help="Liberty file")
    v.add_argument("--out", type=Path, required=True, help="folder for CELL.v")
    v.add_argument("cells", nargs="*", help="cell names (default: every cell in the Liberty file)")
    d = sub.add_parser("datasheet", help="datasheets against the kit cells that each cell replaces")
    d.add_argument("--lib", default=LIB, help=f"the library's Liberty, {{corner}} in it (default {LIB})")
    d.add_argument("--lef", default=LEF, help=f"a cell's LEF, {{cell}} in it (default {LEF})")
    d.add_argument("--kit", default=KIT_LIB, help="the kit's Liberty, {corner} in it, $PDK_ROOT expanded "
                                                  f"(default {KIT_LIB})")
    d.add_argument("--corners", nargs="+", default=list(CORNERS))
    d.add_argument("--out", type=Path, required=True, help="folder for CELL.md")
    d.add_argument("--work", type=Path, help="OpenSTA's folder (default a temporary one)")
    d.add_argument("cells", nargs="+", help="the drawn cells")
    args = ap.parse_args(argv)

    try:
        if args.view == "verilog":
            written = write_models(args.lib, args.out, args.cells)
            print(f"{len(written)} models from {args.lib.name} in {args.out}", file=sys.stderr)
        else:
            with tempfile.TemporaryDirectory(prefix="datasheet_") as folder:
                sources = read_sources(args.corners, args.work or Path(folder), args.lib, args.lef, args.kit)
                written = write_sheets(args.cells, args.out, sources)
            print(f"{len(written)} datasheets in {args.out}", file=sys.stderr)
    except (LibertyError, VerilogError, DatasheetError, OSError) as error:
        print(f"alder.views: error: {error}", file=sys.stderr)
        return 1
    return 0


sys.exit(main())
