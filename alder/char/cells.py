from __future__ import annotations

import os
import re
import tomllib
from functools import lru_cache
from pathlib import Path

from .. import liberty
from ..draw.lef import macro_area
from ..function import Expr
from .bench import CellView, Driver, Hold, subckt
from .spice import CharError, Corner, kit_cells

SUPPLIES = ("VDD", "VSS")

# an operand at 1 held by the kit's weakest drive-1 pull-up, at 0 by its weakest pull-down:
# 11.8 and 7.9 kOhm, the cell_rise and cell_fall slopes between 0.0234 and 0.108 pF at
# 0.0966 ns in the kit's typical Liberty (sg13g2_inv_1: 2.8 and 2.3 kOhm)
WEAKEST = Hold(Driver("sg13g2_nor4_1", "Y", "VSS"), Driver("sg13g2_nand4_1", "Y", "VDD"))

# inputs held by kit cells in the arcs of every other pin; their own arcs, and every arc of
# the cells with their own decoder, keep ideal sources, as sign-off re-simulates them
DRIVERS = {
    "alder_slice2f0_1": {"OP0": WEAKEST, "OP1": WEAKEST},
    "alder_slice2f1_1": {"OP0": WEAKEST, "OP1": WEAKEST},
}


def read_config(config: Path) -> dict:
    """The sign-off configuration with its included specification merged in."""
    root = config.parent.parent if config.parent.name == "signoff" else config.parent
    data = tomllib.loads(config.read_text())
    include = data.get("include")
    if include:
        extra = tomllib.loads((root / include).read_text())
        for key, value in extra.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            elif isinstance(value, dict) and isinstance(data.get(key), dict):
                data[key] = {**value, **data[key]}
            else:
                data.setdefault(key, value)
    data["_root"] = root
    return data


def corners(config: dict) -> dict[str, Corner]:
    # a corner may stand twice: the specification's figures, and the implementation's lib
    merged: dict[str, dict] = {}
    for c in config.get("corner", []):
        merged.setdefault(c["name"], {}).update(c)
    found = {}
    for name, c in merged.items():
        missing = [k for k in ("process", "vdd", "temp") if k not in c]
        if missing:
            raise CharError(f"corner {name} has no {', '.join(missing)}")
        found[name] = Corner(name, c["process"], float(c["vdd"]), float(c["temp"]))
    if not found:
        raise CharError("the configuration names no corner")
    return found


def legal(config: dict, cell: str) -> Expr | None:
    for entry in config.get("cell", []):
        if entry.get("name") == cell and "legal" in entry:
            return Expr(entry["legal"])
    text = config.get("library", {}).get("legal")
    return Expr(text) if text else None


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    if not netlist.is_file():
        raise CharError(f"{cell}: no extracted netlist {netlist} (run `signoff extract`)")
    found = subckt(netlist, cell)
    if found is None:
        raise CharError(f"{cell}: {netlist} has no .subckt {cell}")
    return found[0]


def lef_area(cell: str, lefs: list[Path]) -> float:
    for path in lefs:
        if not path.is_file():
            continue
        area = macro_area(path.read_text(), cell)
        if area is not None:
            return area
    raise CharError(f"{cell}: no LEF MACRO with a SIZE in {', '.join(str(p) for p in lefs)}")


_FUNCTION = re.compile(r"^\*\.FUNCTION\s+(\S+)\s*=\s*(\S.*?)\s*$")


def cdl_functions(cdl: Path, cell: str) -> dict[str, str]:
    """The `*.FUNCTION OUTPUT = EXPRESSION` lines of the cell's .SUBCKT in its CDL."""
    if not cdl.is_file():
        raise CharError(f"{cell}: no schematic {cdl}")
    found: dict[str, str] = {}
    inside = False
    for line in cdl.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].upper() == ".ENDS":
            inside = False
        elif inside and line.upper().startswith("*.FUNCTION"):
            m = _FUNCTION.match(line)
            if not m:
                raise CharError(f"{cell}: cannot read {line.strip()!r} in {cdl}")
            if m.group(1) in found:
                raise CharError(f"{cell}: {cdl} gives the function of {m.group(1)} twice")
            found[m.group(1)] = m.group(2)
    if not found:
        raise CharError(f"{cell}: {cdl} has no *.FUNCTION line in .SUBCKT {cell}")
    return found


def kit_liberty() -> Path:
    return kit_cells().parents[1] / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


@lru_cache(maxsize=None)
def _kit_cells(path: Path) -> dict[str, liberty.Group]:
    return liberty.cells(liberty.read_liberty(path))


def kit_functions(cell: str, lib: Path | None = None) -> dict[str, str]:
    """The function of each output of a kit cell, as the kit's typical Liberty states it."""
    lib = lib or kit_liberty()
    found = _kit_cells(lib)
    if cell not in found:
        raise CharError(f"{cell} is not a cell of the kit's Liberty {lib}")
    functions = {name: liberty.function(pin) for name, pin in liberty.pins(found[cell]).items()
                 if liberty.direction(pin) == "output" and liberty.function(pin) is not None}
    if not functions:
        raise CharError(f"{cell}: the kit's Liberty gives no output function")
    return functions


def functions(config: dict, cell: str) -> dict[str, str]:
    """A cell's function: beside its CDL for the project's cells, from the kit's Liberty for
    cells that the configuration gives no schematic."""
    schematic = None
    for entry in config.get("cell", []):
        if entry.get("name") == cell and "schematic" in entry:
            schematic = entry["schematic"]
    schematic = schematic or config.get("library", {}).get("schematic")
    if schematic:
        return cdl_functions(Path(config["_root"]) / schematic.format(cell=cell), cell)
    return kit_functions(cell)


def chosen_corners(config: dict, names: list[str] | None, source: Path) -> list[Corner]:
    """The named corners of the configuration, or all of them; an unknown name is refused."""
    known = corners(config)
    names = names or list(known)
    unknown = [c for c in names if c not in known]
    if unknown:
        raise CharError(f"no corner {', '.join(unknown)} in {source}")
    return [known[c] for c in names]


def views(config: dict, names, netlist: str, lefs: list[str]) -> dict[str, CellView]:
    """A view of each cell from the netlist and LEF patterns, {cell} in each."""
    return {cell: view(config, cell, Path(netlist.format(cell=cell)),
                       [Path(os.path.expandvars(p.format(cell=cell))) for p in lefs])
            for cell in names}


def view(config: dict, cell: str, netlist: Path, lefs: list[Path]) -> CellView:
    ports = subckt_ports(netlist, cell)
    outputs = {o: Expr(f) for o, f in functions(config, cell).items()}
    for o in outputs:
        if o not in ports:
            raise CharError(f"{cell}: output {o} is not a port of {netlist}")
    for s in SUPPLIES:
        if s not in ports:
            raise CharError(f"{cell}: supply {s} is not a port of {netlist}")
    inputs = [p for p in ports if p not in outputs and p not in SUPPLIES]
    for f in outputs.values():
        unknown = f.pins - set(inputs)
        if unknown:
            raise CharError(f"{cell}: function names {', '.join(sorted(unknown))}, not an input")
    allowed = legal(config, cell)
    drivers = DRIVERS.get(cell, {})
    for pin in drivers:
        if pin not in inputs:
            raise CharError(f"{cell}: driven pin {pin} is not an input of {netlist}")
        if allowed is not None and pin in allowed.pins:
            raise CharError(f"{cell}: driven pin {pin} is in the legal expression, so it moves")
    return CellView(cell, ports, inputs, outputs, allowed, netlist.resolve(), lef_area(cell, lefs),
                    drivers=drivers, kit_netlist=kit_cells() if drivers else None)
