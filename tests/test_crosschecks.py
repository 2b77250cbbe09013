from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import pytest

from alder.liberty import Group, Table, cells, pins, read_liberty, table, timings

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
def library_cell(name: str) -> Group:
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    found = cells(read_liberty(LIBERTY))
    assert name in found, f"{LIBERTY.name} has no cell {name}"
    return found[name]


def slice_cell() -> Group:
    return library_cell(CELL)


def pin(name: str) -> Group:
    found = pins(slice_cell())
    assert name in found, f"{CELL} has no pin {name}"
    return found[name]


def one_table(group: Group, kind: str) -> Table:
    found = group.subgroups(kind)
    assert len(found) == 1, f"{group.where}: {len(found)} {kind} tables, expected 1"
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


def test_edge_of_the_weaker_device_is_the_slower():
    # the two estimates differ by less than the tolerance, so only their order shows a
    # swapped edge
    estimates = {"cell_fall": NMOS_SLOPE_NS_PER_PF, "cell_rise": PMOS_SLOPE_NS_PER_PF}
    slower = max(estimates, key=estimates.get)
    faster = min(estimates, key=estimates.get)
    assert slope_ns_per_pf(slower) > slope_ns_per_pf(faster)


@pytest.mark.parametrize("attribute", ["rise_capacitance", "fall_capacitance"])
def test_op0_capacitance_matches_hand_sum(attribute):
    op0 = pin("OP0")
    assert attribute in op0.attributes, f"{CELL} OP0 has no {attribute}"
    assert within(float(op0.attributes[attribute]), OP0_CAPACITANCE_PF)


@pytest.mark.parametrize("kind, energy_pj", [("rise_power", RISE_ENERGY_PJ),
                                             ("fall_power", FALL_ENERGY_PJ)])
def test_op0_internal_energy_matches_second_simulation(kind, energy_pj):
    assert within(at(power_table(kind), 0.0966, 0.0234), energy_pj)


# decoder S0 rise against its series pull-up, as in the characteriser cross-checks reference
DECODER = "alder_gcdec_1"
SLICES = 8
WIRE_PF = SLICES * 5.28 * 1.69121e-4    # the flow's layer RC for Metal2, one slice pitch each
# hand sum of the characteriser cross-checks reference, section 4, on the netlist of
# `signoff extract signoff/alder.toml alder_gcdec_1` (2026-12-20)
DECODER_S0_OWN_PF = 0.00752
S0_PULLUP_UA = 126.85                   # MS0PA + MS0PB, both halves, S0 held at VSS
FAST_SLEW_NS = 0.0186


def decoder_cell() -> Group:
    return library_cell(DECODER)


def at_load(t: Table, slew: float, load: float) -> float:
    """Linear in load between the two index points around it, at an index slew."""
    assert slew in t.index_1, f"no row at {slew} ns"
    row = t.values[t.index_1.index(slew)]
    for i in range(len(t.index_2) - 1):
        low, high = t.index_2[i], t.index_2[i + 1]
        if low <= load <= high:
            return row[i] + (row[i + 1] - row[i]) * (load - low) / (high - low)
    raise AssertionError(f"{load} pF lies outside the table's loads")


def select_load_pf() -> float:
    s0 = pin("S0")
    assert "rise_capacitance" in s0.attributes, f"{CELL} S0 has no rise_capacitance"
    return SLICES * float(s0.attributes["rise_capacitance"]) + WIRE_PF


def decoder_s0_rise_ns() -> float:
    found = pins(decoder_cell())
    assert "S0" in found, f"{DECODER} has no pin S0"
    arcs = [t.group for t in timings(found["S0"]) if t.related_pin == "GC"]
    assert len(arcs) == 1, f"{DECODER}: {len(arcs)} timing groups of S0 from GC, expected 1"
    return at_load(one_table(arcs[0], "cell_rise"), FAST_SLEW_NS, select_load_pf())


def series_pullup_rc_ns() -> float:
    r_kohm = 0.75 * 1.2 / (S0_PULLUP_UA * 1e-3)
    return 0.69 * r_kohm * (select_load_pf() + DECODER_S0_OWN_PF)


def test_load_interpolation_is_linear_and_refuses_points_outside():
    t = Table([0.0186], [0.001, 0.0234], [[0.1, 0.2]])
    assert at_load(t, 0.0186, 0.0122) == pytest.approx(0.15)
    with pytest.raises(AssertionError):
        at_load(t, 0.0186, 0.03)


def test_decoder_s0_rise_matches_series_pullup_rc():
    assert within(decoder_s0_rise_ns(), series_pullup_rc_ns())
