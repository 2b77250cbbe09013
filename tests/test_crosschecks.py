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


# decoder S0 rise and S1B fall against their series stacks, as in the characteriser
# cross-checks reference, section 4: the slope at the fastest edge leaves out the
# decoder's own capacitance
DECODER = "alder_gcdec_1"
S0_PULLUP_UA = 113.92       # MS0PA, MS0PB in series, S0 held at VSS
S1B_PULLDOWN_UA = 167.29    # MS1BNA, MS1BNB in series, S1B held at VDD


def decoder_arc(output: str, related: str, kind: str) -> Table:
    found = pins(library_cell(DECODER))
    assert output in found, f"{DECODER} has no pin {output}"
    arcs = [t.group for t in timings(found[output]) if t.related_pin == related]
    assert len(arcs) == 1, f"{DECODER}: {len(arcs)} timing groups of {output} from {related}, expected 1"
    return one_table(arcs[0], kind)


def stack_slope_ns_per_pf(current_ua: float) -> float:
    return 0.69 * 0.75 * 1.2 / (current_ua * 1e-3)


def table_slope_ns_per_pf(t: Table) -> float:
    return (at(t, 0.0186, 0.3) - at(t, 0.0186, 0.18)) / (0.3 - 0.18)


def test_decoder_s0_rise_slope_matches_its_series_pullup():
    assert within(table_slope_ns_per_pf(decoder_arc("S0", "GC", "cell_rise")), stack_slope_ns_per_pf(S0_PULLUP_UA))


def test_decoder_s1b_fall_slope_matches_the_nand_pulldown():
    assert within(table_slope_ns_per_pf(decoder_arc("S1B", "SIN", "cell_fall")),
                  stack_slope_ns_per_pf(S1B_PULLDOWN_UA))


def test_decoder_edges_of_the_weaker_stack_are_the_slower():
    # the series PMOS pull-up of S0 is weaker than the series NMOS pull-down of S1B
    estimates = {("S0", "GC", "cell_rise"): S0_PULLUP_UA, ("S1B", "SIN", "cell_fall"): S1B_PULLDOWN_UA}
    weaker = min(estimates, key=estimates.get)
    stronger = max(estimates, key=estimates.get)
    assert table_slope_ns_per_pf(decoder_arc(*weaker)) > table_slope_ns_per_pf(decoder_arc(*stronger))


# the decoder's delays in the 8-slice word from its own SIN or GC pin, ns, from the word
# bench (Characteriser cross-checks, section 6): (input, its edge, output) -> delay
WORD_BENCH_DECODER_NS = {
    ("SIN", "rise", "S1B"): 0.0874, ("SIN", "rise", "S1"): 0.1656,
    ("SIN", "fall", "S1B"): 0.0842, ("SIN", "fall", "S1"): 0.1413,
    ("GC", "rise", "S1"): 0.1201, ("GC", "rise", "S1B"): 0.1754,
    ("GC", "fall", "S1"): 0.1338, ("GC", "fall", "S1B"): 0.1594,
}


@lru_cache(maxsize=None)
def decoder_in_the_word() -> dict[tuple[str, str, str], float]:
    from alder.char import cells
    from alder.char import offsets as module

    root = Path(__file__).resolve().parents[1]
    netlist = root / "build" / "extracted" / "alder_gcdec_1.spice"
    assert netlist.is_file(), f"{netlist} is missing (make extract)"
    config = cells.read_config(root / "signoff" / "alder.toml")
    corner = cells.corners(config)["typ_1p20V_25C"]
    view = cells.view(config, CELL, root / "build" / "extracted" / f"{CELL}.spice",
                      [root / "lef" / f"{CELL}.lef"])
    word = module.WORDS[CELL]
    decoder, capacitances = module._read(word, view, LIBERTY, "cross-check")
    loads = module.loads(word, capacitances, word.fanout)
    found = {}
    for (before, after, pin), (delay, _) in module.measure(decoder, netlist, corner, loads, word.slew_ns).items():
        before, after = dict(before), dict(after)
        source = "SIN" if before["SIN"] != after["SIN"] else "GC"
        # SIN moves with GC low; GC moves with SIN high, where S1 and S1B switch
        if source == "SIN" and before["GC"] or source == "GC" and not before["SIN"]:
            continue
        found[(source, "rise" if after[source] else "fall", pin)] = delay
    return found


@pytest.mark.parametrize("key", sorted(WORD_BENCH_DECODER_NS))
def test_decoder_delay_in_the_word_matches_the_word_bench(key):
    assert within(decoder_in_the_word()[key], WORD_BENCH_DECODER_NS[key])


@pytest.mark.parametrize("source, edge", [("SIN", "rise"), ("SIN", "fall"), ("GC", "rise"), ("GC", "fall")])
def test_decoder_in_the_word_keeps_the_bench_order_of_select_and_complement(source, edge):
    # SIN reaches S1B through one NAND2 and S1 through an inverter and a NOR2; GC the reverse
    found = decoder_in_the_word()
    first, second = ("S1B", "S1") if source == "SIN" else ("S1", "S1B")
    assert WORD_BENCH_DECODER_NS[(source, edge, first)] < WORD_BENCH_DECODER_NS[(source, edge, second)]
    assert found[(source, edge, first)] < found[(source, edge, second)]
