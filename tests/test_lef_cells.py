from pathlib import Path

import pytest

from alder.draw import netlist
from alder.draw.cells import CELLS
from lef_reader import read_macro

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", CELLS)
def test_committed_lef_gate_area_is_the_cdl_gate_area(name):
    # gate area from the CDL, not from the drawing, so a device drawn on the wrong net
    # shows up here; sign-off's lef check does not read ANTENNAGATEAREA
    macro = read_macro((ROOT / "lef" / f"{name}.lef").read_text())
    cdl = netlist.read_cell(ROOT / "cells" / f"{name}.cdl", name)
    assert sorted(macro["pins"]) == sorted(cdl.ports)
    for port in cdl.ports:
        gate_nm2 = sum(device.w * device.l for device in cdl.devices if device.gate == port)
        got = macro["pins"][port]["gate_area"]
        if gate_nm2 and port not in cdl.supplies:
            assert got == pytest.approx(gate_nm2 / 1e6, abs=1e-9), port
        else:
            assert got is None, port
