from __future__ import annotations

import re
import tomllib
from pathlib import Path

from .bench import SETTLE_NS, CellView, Driver, Hold, subckt
from .logic import Expr
from .spice import CharError, Corner, kit_cells

FUNCTIONS = {
    "alder_slice2f0_1": {"OUT": "(S0&OP0)|(S1&OP1)"},
    "alder_gcdec_1": {"S0": "!(SIN|GC)", "S0B": "SIN|GC", "S1": "!(!SIN|GC)", "S1B": "!SIN|GC",
                      "GCB": "!GC"},
    "alder_mux2f0_1": {"OUT": "!GC&((!SIN&OP0)|(SIN&OP1))"},
    "alder_mux2f0_2": {"OUT": "!GC&((!SIN&OP0)|(SIN&OP1))"},
    "sg13g2_inv_1": {"Y": "!A"},
    "sg13g2_nand2_1": {"Y": "!(A&B)"},
    "sg13g2_and2_1": {"X": "A&B"},
    "sg13g2_mux2_1": {"X": "(!S&A0)|(S&A1)"},
}

SUPPLIES = ("VDD", "VSS")

# an operand at 1 held by the kit's weakest drive-1 pull-up, at 0 by its weakest pull-down:
# 11.8 and 7.9 kOhm, the cell_rise and cell_fall slopes between 0.0234 and 0.108 pF at
# 0.0966 ns in the kit's typical Liberty (sg13g2_inv_1: 2.8 and 2.3 kOhm)
WEAKEST = Hold(Driver("sg13g2_nor4_1", "Y", "VSS"), Driver("sg13g2_nand4_1", "Y", "VDD"))

# inputs held by kit cells in the arcs of every other pin; their own arcs, and every arc of
# the cells with their own decoder, keep ideal sources, as sign-off re-simulates them
DRIVERS = {
    "alder_slice2f0_1": {"OP0": WEAKEST, "OP1": WEAKEST},
}

# Settle windows longer than SETTLE_NS.  The decoder's S0B and S1B follow S0 and S1, which
# carry the same load: at slow_1p08V_125C with 0.3 pF on each, S1B had not crossed within
# 6 ns of the input ramp in the first run of issue 8.
SETTLE = {
    "alder_gcdec_1": 15.0,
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
        text = path.read_text()
        m = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
        if m:
            return round(float(m.group(1)) * float(m.group(2)), 6)
    raise CharError(f"{cell}: no LEF MACRO with a SIZE in {', '.join(str(p) for p in lefs)}")


def view(config: dict, cell: str, netlist: Path, lefs: list[Path]) -> CellView:
    if cell not in FUNCTIONS:
        raise CharError(f"{cell}: no function written for the characteriser")
    ports = subckt_ports(netlist, cell)
    outputs = {o: Expr(f) for o, f in FUNCTIONS[cell].items()}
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
                    drivers=drivers, kit_netlist=kit_cells() if drivers else None,
                    settle_ns=SETTLE.get(cell, SETTLE_NS))
