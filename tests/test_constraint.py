from __future__ import annotations

from pathlib import Path

import pytest

from alder.char import constraint, liberty
from alder.char.bench import KIT_GRID, CellView, StaticResult
from alder.char.constraint import PROBES, SLEWS_NS, STEPS, ConstraintResult, Probe, bisect, reaches, span
from alder.char.libcheck import Fresh, rewrite
from alder.char.spice import CharError, Corner, kit_root, run, values
from alder.function import Expr
from alder.liberty import cells, parse_liberty, pins, table

CASES = Path(__file__).resolve().parent / "cases" / "char"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
DECODER_FUNCTIONS = {"S0": "!(SIN|GC)", "S0B": "SIN|GC", "S1": "!(!SIN|GC)", "S1B": "!SIN|GC", "GCB": "!GC"}
FASTEST = (0, 0)


def decoder(netlist: Path = CASES / "t_gcdec.spice") -> CellView:
    return CellView("t_gcdec", ["SIN", "GC", "S0", "S0B", "S1", "S1B", "GCB", "VDD", "VSS"], ["SIN", "GC"],
                    {name: Expr(text) for name, text in DECODER_FUNCTIONS.items()}, None, netlist, 1.0)


def edge(boundaries: dict[Probe, float], vdd: float = TYP.vdd):
    """A complement that reaches VSS for a SIN edge before its probe's boundary and stays at
    VDD from it on; counts the runs."""
    calls = []

    def simulate(offsets):
        calls.append(dict(offsets))
        return {key: 0.0 if offset < boundaries[key[1]] else vdd for key, offset in offsets.items()}

    return simulate, calls


BOUNDARIES = {Probe(True, "setup"): -0.0123, Probe(True, "hold"): 0.0456,
              Probe(False, "setup"): -0.0789, Probe(False, "hold"): -0.0012}


def test_a_dip_below_the_level_counts_and_one_above_does_not():
    assert reaches(0.9 * 1.2 - 1e-6, 0.9, 1.2)
    assert not reaches(0.9 * 1.2 + 1e-6, 0.9, 1.2)
    assert not reaches(0.9 * 1.2, 0.9, 1.2)
    assert reaches(0.1 * 1.2 - 1e-6, 0.1, 1.2)
    assert not reaches(0.1 * 1.2 + 1e-6, 0.1, 1.2)


def test_hold_judges_a_dip_from_vdd_and_setup_a_full_select():
    assert Probe(True, "hold").level == 0.9 and Probe(True, "setup").level == 0.1
    assert Probe(True, "hold").complement == "S1B" and Probe(False, "hold").complement == "S0B"


def test_bisection_takes_a_fixed_count_of_steps_and_brackets_each_boundary():
    assert STEPS == 12
    simulate, calls = edge(BOUNDARIES)
    brackets = bisect([FASTEST], simulate, TYP.vdd, "t")
    assert len(calls) == STEPS + 2
    width = 2 * span(FASTEST) / 2 ** STEPS
    for probe, boundary in BOUNDARIES.items():
        low, high = brackets[(FASTEST, probe)]
        assert low < boundary <= high
        assert high - low == pytest.approx(width)


def test_an_edge_one_step_inside_the_hold_disturbs_and_one_at_it_does_not():
    simulate, _ = edge(BOUNDARIES)
    found = constraint.result(bisect([FASTEST], simulate, TYP.vdd, "t"))
    width = 2 * span(FASTEST) / 2 ** STEPS
    for rise in (True, False):
        hold = found.hold[rise][0][0]
        inside = simulate({(FASTEST, Probe(rise, "hold")): hold - width})
        at = simulate({(FASTEST, Probe(rise, "hold")): hold})
        assert reaches(list(inside.values())[0], 0.9, TYP.vdd)
        assert not reaches(list(at.values())[0], 0.9, TYP.vdd)


def test_setup_and_hold_each_err_on_the_safe_side_of_their_bracket():
    low, high = -0.03, 0.02
    brackets = {(FASTEST, probe): (low, high) for probe in PROBES}
    found = constraint.result(brackets)
    assert found.hold[True][0][0] == high and found.hold[False][0][0] == high
    assert found.setup[True][0][0] == -low and found.setup[False][0][0] == -low
    assert found.hold[True][1][1] is None


@pytest.mark.parametrize("quiet_end", [False, True])
def test_a_run_that_never_shows_the_disturbance_or_never_loses_it_fails(quiet_end):
    level = TYP.vdd if not quiet_end else 0.0

    def simulate(offsets):
        return {key: level for key in offsets}

    with pytest.raises(CharError, match="no bracket"):
        bisect([FASTEST], simulate, TYP.vdd, "t")


def test_a_missing_level_fails():
    simulate, _ = edge(BOUNDARIES)

    def losing(offsets):
        got = simulate(offsets)
        got.pop(next(iter(got)))
        return got

    with pytest.raises(CharError, match="no level"):
        bisect([FASTEST], losing, TYP.vdd, "t")


def test_a_missing_measure_in_the_log_fails():
    with pytest.raises(CharError, match="no value for m_0_0_rh"):
        values("m_0_0_rs = 1.1\n", ["m_0_0_rs", "m_0_0_rh"], "t")


def test_only_a_cell_with_both_complements_has_a_setup_and_hold():
    assert constraint.applies(decoder())
    slice_view = CellView("t_slice", ["OP0", "OP1", "S0", "S0B", "S1", "S1B", "GC", "OUT", "VDD", "VSS"],
                          ["OP0", "OP1", "S0", "S0B", "S1", "S1B", "GC"], {"OUT": Expr("S0&OP0|S1&OP1")},
                          None, Path("none.spice"), 1.0)
    assert not constraint.applies(slice_view)
    with pytest.raises(CharError, match="no SIN and GC"):
        constraint.characterise(slice_view, TYP, Path("unused"), Path("unused"))


def test_deck_runs_each_point_in_its_own_transient_with_its_own_offsets():
    offsets = {((s, g), probe): 0.001 * (s + 1) for s, g in ((0, 0), (2, 1)) for probe in PROBES}
    text, names = constraint.deck(decoder(), TYP, Path("models"), offsets)
    assert text.count("\nreset\n") == 2 and text.count("\ntran ") == 2
    assert "alterparam orh=0.003n" in text and "alterparam rsin=" in text
    assert len(names) == 8 and "m_2_1_fh" in names
    assert "min v(orh_s1b)" in text and "min v(ofh_s0b)" in text


def test_deck_refuses_a_port_it_cannot_drive():
    cell = decoder()
    cell.ports = cell.ports + ["EN"]
    with pytest.raises(CharError, match="port EN is neither input"):
        constraint.deck(cell, TYP, Path("models"), {(FASTEST, probe): 0.0 for probe in PROBES})


def tables(base: float) -> ConstraintResult:
    n = len(SLEWS_NS)

    def rows(offset):
        return [[base + offset + 0.01 * s + 0.001 * g for g in range(n)] for s in range(n)]

    return ConstraintResult({True: rows(0.1), False: rows(0.2)}, {True: rows(0.3), False: rows(0.4)})


def library(found: ConstraintResult | None) -> str:
    cell = decoder()
    static = StaticResult([({"SIN": False, "GC": False}, 1.0)], {"SIN": 0.002, "GC": 0.003},
                          {"SIN": 0.002, "GC": 0.003})
    return (liberty.header("t_lib", TYP, KIT_GRID, "test")
            + liberty.cell_group(cell, KIT_GRID, static, [], [], found) + "}\n")


def constraint_value(text: str, kind: str, table_name: str, row: int, column: int) -> float:
    parsed = parse_liberty(text, "test")
    pin = pins(cells(parsed)["t_gcdec"])["SIN"]
    for timing in pin.subgroups("timing"):
        if str(timing.attributes["timing_type"]) == kind:
            assert timing.attributes["related_pin"] == "GC"
            (group,) = timing.subgroups(table_name)
            return table(group).values[row][column]
    raise AssertionError(f"no {kind}")


def test_liberty_places_rows_by_sin_slew_and_rise_for_sin_rising():
    text = library(tables(1.0))
    assert "lu_table_template (CONSTRAINT_4x4)" in text
    assert constraint_value(text, "non_seq_hold_rising", "rise_constraint", 3, 1) == pytest.approx(1.331)
    assert constraint_value(text, "non_seq_hold_rising", "fall_constraint", 0, 2) == pytest.approx(1.402)
    assert constraint_value(text, "non_seq_setup_rising", "rise_constraint", 2, 0) == pytest.approx(1.12)


def test_liberty_refuses_a_table_with_points_not_run():
    found = tables(1.0)
    found.hold[False][1][1] = None
    with pytest.raises(CharError, match="not run"):
        library(found)


def test_libcheck_replaces_the_middle_point_alone():
    text = str(rewrite(library(tables(1.0)), {"t_gcdec": Fresh([], {}, None, tables(5.0))}, KIT_GRID, "test"))
    sin, gc = constraint.middle()
    assert constraint_value(text, "non_seq_hold_rising", "rise_constraint", sin, gc) == pytest.approx(5.322)
    assert constraint_value(text, "non_seq_setup_rising", "fall_constraint", sin, gc) == pytest.approx(5.222)
    assert constraint_value(text, "non_seq_hold_rising", "rise_constraint", 0, 0) == pytest.approx(1.3)


@pytest.mark.parametrize("committed,fresh", [(True, False), (False, True)])
def test_libcheck_stops_where_one_side_has_a_setup_and_hold_and_the_other_not(committed, fresh):
    text = library(tables(1.0) if committed else None)
    with pytest.raises(CharError, match="setup and hold"):
        rewrite(text, {"t_gcdec": Fresh([], {}, None, tables(5.0) if fresh else None)}, KIT_GRID, "test")


def test_setup_and_hold_found_in_ngspice_hold_at_their_value_and_fail_one_step_inside(tmp_path):
    cell = decoder()
    models = kit_root() / "models"
    found, simulations = constraint.characterise(cell, TYP, tmp_path, models, [FASTEST])
    assert simulations == 4 * (STEPS + 2)
    width = 2 * span(FASTEST) / 2 ** STEPS
    at, inside = {}, {}
    for rise in (True, False):
        hold, setup = found.hold[rise][0][0], found.setup[rise][0][0]
        at[(FASTEST, Probe(rise, "hold"))] = hold
        inside[(FASTEST, Probe(rise, "hold"))] = hold - width
        at[(FASTEST, Probe(rise, "setup"))] = -setup
        inside[(FASTEST, Probe(rise, "setup"))] = -setup + width
    for name, offsets, expect in (("at", at, False), ("inside", inside, True)):
        text, names = constraint.deck(cell, TYP, models, offsets)
        got = values(run(text, tmp_path / name, "t", models), names, "t")
        for (point, probe) in offsets:
            dipped = reaches(got[f"m_0_0_{probe.tag}"], probe.level, TYP.vdd)
            # a full select at the setup is the safe side, as a quiet complement at the hold
            assert dipped == (expect if probe.side == "hold" else not expect), (name, probe)


def test_a_cell_with_its_own_decoder_has_no_setup_and_hold(tmp_path):
    # its S0B and S1B are inverted from S0 and S1, which GC holds low
    netlist = tmp_path / "t_mux.spice"
    netlist.write_text(".subckt t_mux OP0 OP1 SIN GC OUT VDD VSS\n.ends\n")
    cell = CellView("t_mux", ["OP0", "OP1", "SIN", "GC", "OUT", "VDD", "VSS"], ["OP0", "OP1", "SIN", "GC"],
                    {"OUT": Expr("!GC&(SIN&OP1|!SIN&OP0)")}, None, netlist, 1.0)
    assert not constraint.applies(cell)
