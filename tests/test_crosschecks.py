from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import pytest

from alder.views.liberty import Group, Table, cells, pins, read_liberty, table, timings

LIBERTY = Path(__file__).resolve().parents[1] / "lib" / "alder_typ_1p20V_25C.lib"
CELL = "alder_slice2f0_1"
TOLERANCE = 1.5

# hand and second-simulation values, as in the characteriser cross-checks reference
NMOS_SLOPE_NS_PER_PF = 2.273    # 0.69 * 0.75 * 1.2 V / 273.2 uA (MI2N, 700 nm)
PMOS_SLOPE_NS_PER_PF = 2.719    # 0.69 * 0.75 * 1.2 V / 228.4 uA (MI2P, 1080 nm)
OP0_CAPACITANCE_PF = 0.00755
RISE_ENERGY_PJ = 0.002388
FALL_ENERGY_PJ = 0.007592


@lru_cache(maxsize=None)
def slice_cell() -> Group:
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    found = cells(read_liberty(LIBERTY))
    assert CELL in found, f"{LIBERTY.name} has no cell {CELL}"
    return found[CELL]


def pin(name: str) -> Group:
    found = pins(slice_cell())
    assert name in found, f"{CELL} has no pin {name}"
    return found[name]


def one_table(group: Group, kind: str) -> Table:
    found = group.subgroups(kind)
    assert len(found) == 1, f"{group.where()}: {len(found)} {kind} tables, expected 1"
    return table(found[0])


def arc_table(kind: str) -> Table:
    found = [t.group for t in timings(pin("OUT")) if t.related_pin == "OP0"]
    assert len(found) == 1, f"{CELL}: {len(found)} timing groups of OUT from OP0, expected 1"
    return one_table(found[0], kind)


def power_table(kind: str) -> Table:
    found = [g for g in pin("OUT").subgroups("internal_power")
             if g.attributes.get("related_pin") == "OP0"]
    assert len(found) == 1, f"{CELL}: {len(found)} internal_power groups of OUT from OP0, expected 1"
    return one_table(found[0], kind)


def at(t: Table, slew: float, load: float) -> float:
    assert slew in t.index_1 and load in t.index_2, f"no point at {slew} ns, {load} pF"
    return t.values[t.index_1.index(slew)][t.index_2.index(load)]


def slope_ns_per_pf(kind: str) -> float:
    t = arc_table(kind)
    return (at(t, 0.0186, 0.3) - at(t, 0.0186, 0.18)) / (0.3 - 0.18)


def within(value: float, reference: float) -> bool:
    return reference / TOLERANCE <= value <= reference * TOLERANCE


def test_cell_fall_slope_matches_inv2_nmos_estimate():
    assert within(slope_ns_per_pf("cell_fall"), NMOS_SLOPE_NS_PER_PF)


def test_cell_rise_slope_matches_inv2_pmos_estimate():
    assert within(slope_ns_per_pf("cell_rise"), PMOS_SLOPE_NS_PER_PF)


def test_rise_is_the_slower_edge_as_the_pmos_estimate_says():
    # the two estimates differ by less than the tolerance, so only their order shows a
    # swapped edge
    assert PMOS_SLOPE_NS_PER_PF / NMOS_SLOPE_NS_PER_PF < TOLERANCE
    assert PMOS_SLOPE_NS_PER_PF > NMOS_SLOPE_NS_PER_PF
    assert slope_ns_per_pf("cell_rise") > slope_ns_per_pf("cell_fall")


@pytest.mark.parametrize("attribute", ["rise_capacitance", "fall_capacitance"])
def test_op0_capacitance_matches_hand_sum(attribute):
    op0 = pin("OP0")
    assert attribute in op0.attributes, f"{CELL} OP0 has no {attribute}"
    assert within(float(op0.attributes[attribute]), OP0_CAPACITANCE_PF)


@pytest.mark.parametrize("kind, energy_pj", [("rise_power", RISE_ENERGY_PJ),
                                             ("fall_power", FALL_ENERGY_PJ)])
def test_op0_internal_energy_matches_second_simulation(kind, energy_pj):
    assert within(at(power_table(kind), 0.0966, 0.0234), energy_pj)
