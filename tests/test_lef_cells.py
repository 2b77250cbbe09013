"""LEF of a generated cell against its drawing and its hand-written CDL.

The import of the generator sits inside the test: if it is missing, this fails
rather than stopping collection.
"""

from pathlib import Path

import pytest

from alder.draw import netlist
from alder.draw.lef import lef_text
from lef_reader import read_macro, um

CELLS = Path(__file__).resolve().parents[1] / "cells"


def _on(x, y, r) -> bool:
    return r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1


@pytest.mark.parametrize("name", ["alder_slice2f0_1"])
def test_generated_cell_pins_are_labelled_metal1(name):
    from alder.draw.cells import build

    cell = build(name)
    macro = read_macro(lef_text(cell))
    cdl = netlist.read_cell(CELLS / f"{name}.cdl", name)

    assert macro["name"] == name
    assert list(macro["pins"]) == cdl.ports
    w, h = macro["size"]
    assert round(w * 1000) % 480 == 0 and round(h * 1000) == 3780

    metal1 = cell.on("Metal1")
    for p in cdl.ports:
        pins = cell.pins(p)
        assert sorted(macro["pins"][p]["rects"]) == sorted({um(r) for r in pins}), p
        labels = [lb for lb in cell.labels if lb.layer == "Metal1.text" and lb.text == p]
        assert any(any(_on(lb.x, lb.y, r) for r in pins)
                   and any(_on(lb.x, lb.y, r) for r in metal1 if r.net == p)
                   for lb in labels), f"{p}: no Metal1.text label on its pin and its Metal1"

        # gate area from the CDL, not from the drawing, so a device drawn on the wrong
        # net shows up here
        gate_nm2 = sum(d.w * d.l for d in cdl.devices if d.gate == p)
        got = macro["pins"][p]["gate_area"]
        if gate_nm2 and p not in cdl.supplies:
            assert got == pytest.approx(gate_nm2 / 1e6, abs=1e-9), p
        else:
            assert got is None, p
