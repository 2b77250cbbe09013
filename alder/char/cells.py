from __future__ import annotations

import re
import tomllib
from pathlib import Path

from .bench import CellView
from .logic import Expr
from .spice import CharError, Corner

FUNCTIONS = {
    "alder_slice2f0_1": {"OUT": "(S0&OP0)|(S1&OP1)"},
    "alder_mux2f0_1": {"OUT": "!GC&((!SIN&OP0)|(SIN&OP1))"},
    "sg13g2_inv_1": {"Y": "!A"},
    "sg13g2_nand2_1": {"Y": "!(A&B)"},
    "sg13g2_and2_1": {"X": "A&B"},
    "sg13g2_mux2_1": {"X": "(!S&A0)|(S&A1)"},
}

SUPPLIES = ("VDD", "VSS")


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
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{cell}: {netlist} has no .subckt {cell}")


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
    return CellView(cell, ports, inputs, outputs, legal(config, cell), netlist.resolve(),
                    lef_area(cell, lefs))
