"""Reads a cell's hand-written CDL: its ports, their directions and its MOS devices.

The CDL is the single source of devices and nets; the generator never adds a device
that the CDL lacks.  Anything the reader does not understand stops it with the file
and line named.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import tech

_SCALE = {"": 1e9, "m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3}
_NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munp]?)m?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int          # nm, all fingers together
    l: int          # nm
    nf: int = 1
    line: int = 0

    @property
    def type(self) -> str:
        return tech.DEVICES[self.model]["type"]


@dataclass
class Cell:
    name: str
    ports: list[str]
    directions: dict[str, str]
    devices: list[Mos] = field(default_factory=list)
    path: str = ""

    @property
    def supplies(self) -> list[str]:
        return [p for p in self.ports if self.directions.get(p) == "B"]

    @property
    def nets(self) -> list[str]:
        seen: dict[str, None] = {}
        for d in self.devices:
            for n in (d.drain, d.gate, d.source):
                seen.setdefault(n, None)
        return list(seen)

    def device(self, name: str) -> Mos:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(f"{self.name}: no device {name}")


def _length_nm(text: str, where: str) -> int:
    m = _NUMBER.match(text)
    if not m:
        raise NetlistError(f"{where}: cannot read length {text!r}")
    value = float(m.group(1)) * _SCALE[m.group(2).lower()]
    nm = round(value)
    if abs(value - nm) > 1e-6:
        raise NetlistError(f"{where}: {text} is not a whole number of nm")
    if nm <= 0:
        raise NetlistError(f"{where}: length {text} is not positive")
    return nm


def _is_comment(line: str) -> bool:
    return line.startswith(("*", "$")) and not line.upper().startswith("*.PININFO")


def _logical_lines(text: str, source: str = "<cdl>"):
    """Joins '+' continuation lines; yields (first line number, text).

    A continuation after a comment or blank line is refused: joined to the comment it
    would vanish (a lost nf=2 draws the wrong device), and whether it belongs to the
    statement before the comment is a reading the CDL should not leave open.
    """
    current = None
    start = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"{source}:{number}: continuation with nothing to continue")
            if not current or _is_comment(current):
                raise NetlistError(f"{source}:{number}: continuation of a comment or blank line")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def parse(text: str, source: str = "<cdl>") -> dict[str, Cell]:
    cells: dict[str, Cell] = {}
    cell: Cell | None = None
    opened = 0
    for number, line in _logical_lines(text, source):
        where = f"{source}:{number}"
        if not line:
            continue
        upper = line.upper()
        if upper.startswith("*.PININFO"):
            if cell is None:
                raise NetlistError(f"{where}: *.PININFO outside a .SUBCKT")
            for item in line.split()[1:]:
                pin, sep, direction = item.partition(":")
                if not sep or direction.upper() not in ("I", "O", "B"):
                    raise NetlistError(f"{where}: cannot read pin info {item!r}")
                if pin not in cell.ports:
                    raise NetlistError(f"{where}: pin {pin} is not a port of {cell.name}")
                cell.directions[pin] = direction.upper()
            continue
        if _is_comment(line):
            continue
        if upper.startswith(".SUBCKT"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            if cell is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {cell.name}")
            if words[1] in cells:
                raise NetlistError(f"{where}: .SUBCKT {words[1]} is defined twice")
            opened = number
            cell = Cell(name=words[1], ports=words[2:], directions={}, path=source)
            if len(set(cell.ports)) != len(cell.ports):
                raise NetlistError(f"{where}: a port is named twice")
            continue
        if upper.startswith(".ENDS"):
            if cell is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            _close(cell, where)
            cells[cell.name] = cell
            cell = None
            continue
        if cell is None:
            raise NetlistError(f"{where}: {line.split()[0]!r} outside a .SUBCKT")
        if upper[0] == "M":
            mos = _mos(line, where, number)
            for other in cell.devices:
                # SPICE instance names are case-insensitive.
                if other.name.upper() == mos.name.upper():
                    raise NetlistError(f"{where}: {mos.name} is named twice (first on line {other.line})")
            cell.devices.append(mos)
            continue
        raise NetlistError(f"{where}: cannot read {line!r}")
    if cell is not None:
        raise NetlistError(f"{source}:{opened}: .SUBCKT {cell.name} has no .ENDS")
    return cells


def _mos(line: str, where: str, number: int) -> Mos:
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS line needs name, drain, gate, source, bulk and model")
    name, d, g, s, b, model = words[:6]
    if model not in tech.DEVICES:
        raise NetlistError(f"{where}: unknown device model {model!r} (known: {', '.join(tech.DEVICES)})")
    params: dict[str, str] = {}
    for item in words[6:]:
        key, sep, value = item.partition("=")
        if not sep or not value:
            raise NetlistError(f"{where}: cannot read parameter {item!r}")
        params[key.lower()] = value
    unknown = set(params) - {"w", "l", "nf", "ng", "m"}
    if unknown:
        raise NetlistError(f"{where}: unknown parameter(s) {', '.join(sorted(unknown))}")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: {name} needs w and l")
    if params.get("m", "1") != "1":
        raise NetlistError(f"{where}: {name}: m other than 1 is not drawn; use nf")
    if "nf" in params and "ng" in params and params["nf"] != params["ng"]:
        raise NetlistError(f"{where}: {name}: nf={params['nf']} and ng={params['ng']} disagree")
    nf = params.get("nf", params.get("ng", "1"))
    if not nf.isdigit() or int(nf) < 1:
        raise NetlistError(f"{where}: {name}: cannot read nf={nf}")
    return Mos(name=name, model=model, drain=d, gate=g, source=s, bulk=b,
               w=_length_nm(params["w"], where), l=_length_nm(params["l"], where),
               nf=int(nf), line=number)


def _close(cell: Cell, where: str) -> None:
    missing = [p for p in cell.ports if p not in cell.directions]
    if missing:
        raise NetlistError(f"{where}: {cell.name}: no *.PININFO direction for {', '.join(missing)}")
    supplies = set(cell.supplies)
    for d in cell.devices:
        at = f"{cell.path}:{d.line}"
        if d.bulk not in cell.ports:
            raise NetlistError(f"{at}: {d.name} has its bulk on {d.bulk}, which is not a port of {cell.name}")
        if d.bulk not in supplies:
            raise NetlistError(f"{at}: {d.name} has its bulk on {d.bulk}, which is not a supply port")
        for net in (d.drain, d.gate, d.source):
            if net.upper() in ("VDD", "VSS", "VPWR", "VGND") and net not in cell.ports:
                raise NetlistError(f"{at}: {d.name} is on {net}, which is not a port of {cell.name}")
    used = set(cell.nets)
    for p in cell.ports:
        if p not in used and p not in supplies:
            raise NetlistError(f"{where}: {cell.name}: port {p} reaches no device")


def read(path: str | Path) -> dict[str, Cell]:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such CDL file")
    return parse(path.read_text(), str(path))


def read_cell(path: str | Path, name: str | None = None) -> Cell:
    cells = read(path)
    name = name or Path(path).stem
    if name not in cells:
        raise NetlistError(f"{path}: no .SUBCKT {name}")
    return cells[name]
