"""The library's cells: each name, its hand-written CDL in cells/, and its family."""

from __future__ import annotations

from pathlib import Path

from ..generate import build_layout
from ..layout import CellLayout
from ..netlist import read_cell
from . import i2mux

ROOT = Path(__file__).resolve().parents[3]
CDL_DIR = ROOT / "cells"

FAMILIES = {**i2mux.FAMILIES}
CELLS = sorted(FAMILIES)


def build(name: str, cdl_dir: Path | None = None) -> CellLayout:
    if name not in FAMILIES:
        raise KeyError(f"{name} is not an alder cell (known: {', '.join(CELLS)})")
    cdl = read_cell((cdl_dir or CDL_DIR) / f"{name}.cdl", name)
    return build_layout(cdl, FAMILIES[name])
