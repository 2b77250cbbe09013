from __future__ import annotations

from pathlib import Path

import pytest

from alder.char import bench, run, spice
from alder.char.bench import CellView, Driver, Grid, Hold
from alder.char.logic import Expr, LogicError, arcs, moves
from alder.char.spice import CharError, Corner

CASES = Path(__file__).resolve().parent / "cases" / "char"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLICE_LEGAL = "(S0 ^ S0B) & (S1 ^ S1B) & !(S0 & S1) & (GC ^ (S0 | S1))"
SLICE_INPUTS = ["OP0", "OP1", "S0", "S0B", "S1", "S1B", "GC"]
ONE_POINT = Grid((0.0966,), (0.0234,))
TWO_POINTS = Grid((0.0186, 0.0966), (0.001, 0.0234))


def mux_view(netlist: Path = Path("none.spice")) -> CellView:
    return CellView("t_mux", ["X", "A0", "A1", "S", "VDD", "VSS"], ["A0", "A1", "S"],
                    {"X": Expr("(!S&A0)|(S&A1)")}, None, netlist, 1.0)


def test_expression_takes_liberty_precedence():
    e = Expr("A ^ B & C")
    assert e({"A": True, "B": False, "C": False}) is False     # (A ^ B) & C
    assert Expr("A' + B")({"A": True, "B": False}) is False
    assert Expr("!(A | B)")({"A": False, "B": False}) is True


@pytest.mark.parametrize("text", ["A &", "A $ B", "(A | B", "", "A B", "A * 2"])
def test_garbled_expression_fails(text):
    with pytest.raises(LogicError):
        Expr(text)


def test_slice_select_moves_with_its_decoder_partners():
    legal = Expr(SLICE_LEGAL)
    gated = {"OP0": True, "OP1": False, "S0": False, "S0B": True, "S1": False, "S1B": True, "GC": True}
    found = [m for m in moves("S0", SLICE_INPUTS, legal) if m.start == gated]
    assert [m.group for m in found] == [("S0", "S0B", "GC")]
    selected1 = {**gated, "S1": True, "S1B": False, "GC": False}
    found = [m for m in moves("S0", SLICE_INPUTS, legal) if m.start == selected1]
    assert [m.group for m in found] == [("S0", "S0B", "S1", "S1B")]


def test_select_edge_against_its_sense_belongs_to_the_other_select():
    legal = Expr(SLICE_LEGAL)
    f = Expr("(S0&OP0)|(S1&OP1)")
    s0 = [a for a in arcs("OUT", f, SLICE_INPUTS, legal) if a.pin == "S0"][0]
    assert s0.sense == "positive_unate"
    for move, rises in s0.moves:
        assert move.rise == rises
    assert not [a for a in arcs("OUT", f, SLICE_INPUTS, legal) if a.pin in ("S0B", "GC")]


def test_arc_with_no_switching_move_fails():
    with pytest.raises(LogicError, match="no legal move switches it"):
        arcs("Y", Expr("A&B"), ["A", "B"], Expr("!B"))


def test_unparsed_value_line_fails():
    with pytest.raises(CharError, match="t_mux arc S at typ.*cannot read"):
        spice.values("d1_0 = 1.2e-10\nd2_0 = garbage\n", ["d1_0", "d2_0"], "t_mux arc S at typ")


def test_failed_measure_fails():
    text = "d1_0 = 1.2e-10\n meas tran d2_0 trig v(up) val=0.6 rise=3 targ v(o) val=0.6 rise=1 failed!\n"
    with pytest.raises(CharError, match="measure failed"):
        spice.values(text, ["d1_0", "d2_0"], "t_mux arc S at typ")


def test_missing_and_doubled_values_fail():
    with pytest.raises(CharError, match="no value for d2_0"):
        spice.values("d1_0 = 1e-10\n", ["d1_0", "d2_0"], "label")
    with pytest.raises(CharError, match="printed twice"):
        spice.values("d1_0 = 1e-10\nd1_0 = 2e-10\n", ["d1_0"], "label")


def filled(plan: bench.ArcPlan) -> dict[str, float]:
    """Every measure of a one-point run, settled outputs, 10 ps delays and slews."""
    _, names = bench.arc_deck(plan, Path("/nonexistent"))
    got = {}
    for name in names:
        kind = name[0]
        if kind == "v":
            c = next(c for c in plan.copies if f"_{c.tag}_" in name[2:] + "_")
            out = name.rsplit("_", 1)[1].upper()
            edge = int(name[1])
            up = c.switching[out]
            got[name] = plan.corner.vdd if (up if edge == 1 else not up) else 0.0
        elif kind in "dt":
            got[name] = 10e-12
        else:
            got[name] = 0.0
    return got


def delay_name(plan, start_a1: bool, edge: int) -> str:
    c = next(c for c in plan.copies if c.load == 0 and c.move.start["A1"] == start_a1)
    return f"d{edge}_0_{c.tag}_x"


@pytest.mark.parametrize("slow_side", [False, True])
def test_worst_side_state_is_taken_in_either_order(slow_side):
    plan = bench.plan_arc(mux_view(), "A0", TYP, ONE_POINT)
    got = filled(plan)
    got[delay_name(plan, slow_side, 1)] = 30e-12
    got[delay_name(plan, not slow_side, 1)] = 20e-12
    (arc,), _ = bench.read_arcs(plan, got)
    assert arc.cell_rise[0][0] == pytest.approx(0.030)
    assert arc.cell_fall[0][0] == pytest.approx(0.010)


def test_output_that_did_not_settle_fails():
    plan = bench.plan_arc(mux_view(), "A0", TYP, ONE_POINT)
    got = filled(plan)
    name = next(n for n in got if n.startswith("v1_"))
    got[name] = 0.5 * TYP.vdd
    with pytest.raises(CharError, match="t_mux arc A0 at typ_1p20V_25C: X did not settle"):
        bench.read_arcs(plan, got)


def test_pin_that_takes_no_charge_fails():
    plan = bench.plan_static(mux_view(), TYP, TWO_POINTS)
    _, names = bench.static_deck(plan, Path("/nonexistent"))
    got = {n: (-1e-15 if n.startswith("qr") else 1e-15) for n in names}
    got["qr0"] = 0.0
    with pytest.raises(CharError, match="A0 takes no charge"):
        bench.read_static(plan, got)


def test_fingerprint_follows_the_netlist(tmp_path):
    netlist = tmp_path / "t_mux.spice"
    netlist.write_text("* one\n")
    view = mux_view(netlist)
    first = run.fingerprint(view, TYP, ONE_POINT)
    assert run.fingerprint(view, TYP, ONE_POINT) == first
    netlist.write_text("* two\n")
    assert run.fingerprint(view, TYP, ONE_POINT) != first
    assert run.fingerprint(mux_view(netlist), TYP, Grid((0.0186,), (0.0234,))) != run.fingerprint(view, TYP, ONE_POINT)


def inverter() -> CellView:
    return CellView("t_inv", ["Y", "A", "VDD", "VSS"], ["A"], {"Y": Expr("!A")}, None,
                    CASES / "t_inv.spice", 5.4432)


def test_missing_model_file_stops_the_run_naming_cell_arc_and_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "kit_root", lambda: tmp_path / "ngspice")
    with pytest.raises(CharError, match="t_inv arc A at typ_1p20V_25C: model file missing"):
        run.characterise({"t_inv": inverter()}, [TYP], tmp_path / "lib", tmp_path / "work", 1,
                         TWO_POINTS)


def test_inverter_in_ngspice_and_its_fragment_reused(tmp_path):
    done = run.characterise({"t_inv": inverter()}, [TYP], tmp_path / "lib", tmp_path / "work", 2, TWO_POINTS)
    assert list(done) == [("t_inv", TYP.name)]
    text = (tmp_path / "lib" / TYP.name / "t_inv.lib").read_text()
    assert 'related_pin : "A";' in text and "timing_sense : negative_unate;" in text
    assert run.characterise({"t_inv": inverter()}, [TYP], tmp_path / "lib", tmp_path / "work", 2, TWO_POINTS) == {}


def test_merge_refuses_a_missing_fragment(tmp_path, capsys):
    from alder.char.__main__ import main

    config = Path(__file__).resolve().parents[1] / "signoff" / "alder.toml"
    code = main(["--config", str(config), "--library-cells", "alder_slice2f0_1",
                 "--corners", "typ_1p20V_25C", "--lef", "lef/{cell}.lef",
                 "--fragments", str(tmp_path / "frag"), "--work", str(tmp_path / "work"),
                 "--library", "alder_{corner}", "--out", str(tmp_path / "{library}.lib")])
    assert code == 1
    assert "no fragment" in capsys.readouterr().err
    assert not (tmp_path / "alder_typ_1p20V_25C.lib").exists()


def test_unknown_corner_is_refused(tmp_path, capsys):
    from alder.char.__main__ import main

    config = Path(__file__).resolve().parents[1] / "signoff" / "alder.toml"
    code = main(["--config", str(config), "--library-cells", "alder_slice2f0_1",
                 "--corners", "nokit_corner", "--lef", "lef/{cell}.lef",
                 "--fragments", str(tmp_path), "--work", str(tmp_path),
                 "--library", "alder_{corner}", "--out", str(tmp_path / "{library}.lib")])
    assert code == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_corner_takes_its_figures_and_its_lib_from_both_files():
    from alder.char import cells

    config = cells.read_config(Path(__file__).resolve().parents[1] / "signoff" / "alder.toml")
    corners = cells.corners(config)
    assert corners["slow_1p08V_125C"] == Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
    assert cells.legal(config, "alder_slice2f0_1").pins == {"S0", "S0B", "S1", "S1B", "GC"}
    assert cells.legal(config, "alder_mux2f0_1") is None


def test_netlist_without_the_cell_fails(tmp_path):
    from alder.char import cells

    netlist = tmp_path / "x.spice"
    netlist.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="has no .subckt t_inv"):
        cells.subckt_ports(netlist, "t_inv")
    with pytest.raises(CharError, match="no extracted netlist"):
        cells.subckt_ports(tmp_path / "missing.spice", "t_inv")


def held_mux_view(netlist: Path, kit_netlist: Path | None, drivers: Hold | None = None) -> CellView:
    """A mux whose operands A0, A1 are held by kit cells in the arcs of S, listed first."""
    from alder.char.cells import WEAKEST

    hold = drivers or WEAKEST
    return CellView("t_mux", ["X", "S", "A0", "A1", "VDD", "VSS"], ["S", "A0", "A1"],
                    {"X": Expr("(!S&A0)|(S&A1)")}, None, netlist, 1.0,
                    drivers={"A0": hold, "A1": hold}, kit_netlist=kit_netlist)


def slice_view() -> CellView:
    from alder.char.cells import DRIVERS

    return CellView("alder_slice2f0_1", SLICE_INPUTS + ["OUT", "VDD", "VSS"], SLICE_INPUTS,
                    {"OUT": Expr("(S0&OP0)|(S1&OP1)")}, Expr(SLICE_LEGAL), Path("none.spice"), 19.9584,
                    drivers=DRIVERS["alder_slice2f0_1"], kit_netlist=spice.kit_cells())


def test_select_arc_deck_holds_the_operands_by_kit_cells_on_their_own_supply():
    plan = bench.plan_arc(slice_view(), "S0", TYP, ONE_POINT)
    deck, _ = bench.arc_deck(plan, Path("/nonexistent"))
    lines = deck.splitlines()
    assert ".subckt sg13g2_nor4_1 Y A B C D VDD VSS" in lines
    assert ".subckt sg13g2_nand4_1 Y A B C D VDD VSS" in lines
    assert "vdrv drv 0 {vdd}" in lines
    for c in plan.copies:
        cell = next(line for line in lines if line.startswith(f"x{c.tag} "))
        assert cell.split()[1:3] == [f"h{c.tag}_op0", f"h{c.tag}_op1"]
        for pin in ("OP0", "OP1"):
            if c.move.start[pin]:
                expected = f"xh{c.tag}_{pin.lower()} h{c.tag}_{pin.lower()} 0 0 0 0 drv 0 sg13g2_nor4_1"
            else:
                expected = f"xh{c.tag}_{pin.lower()} h{c.tag}_{pin.lower()} drv drv drv drv drv 0 sg13g2_nand4_1"
            assert expected in lines


def test_operand_arc_deck_keeps_ideal_sources():
    deck, _ = bench.arc_deck(bench.plan_arc(slice_view(), "OP0", TYP, ONE_POINT), Path("/nonexistent"))
    assert "sg13g2_" not in deck and "drv" not in deck


def test_missing_kit_netlist_stops_the_run_naming_cell_arc_and_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "kit_root", lambda: tmp_path / "ngspice")
    netlist = tmp_path / "t_mux.spice"
    netlist.write_text("* t_mux\n")
    view = held_mux_view(netlist, tmp_path / "missing.spice")
    with pytest.raises(CharError, match="t_mux arc S at typ_1p20V_25C: no kit netlist .*missing.spice"):
        run.characterise({"t_mux": view}, [TYP], tmp_path / "lib", tmp_path / "work", 1, ONE_POINT)


def test_made_up_driver_cell_is_refused(tmp_path, monkeypatch):
    from alder.char.cells import WEAKEST

    monkeypatch.setattr(run, "kit_root", lambda: tmp_path / "ngspice")
    netlist = tmp_path / "t_mux.spice"
    netlist.write_text("* t_mux\n")
    view = held_mux_view(netlist, spice.kit_cells(), Hold(Driver("nokit_cell", "Y", "VSS"), WEAKEST.low))
    with pytest.raises(CharError, match="t_mux arc S at typ_1p20V_25C: driver nokit_cell is not a cell"):
        run.characterise({"t_mux": view}, [TYP], tmp_path / "lib", tmp_path / "work", 1, ONE_POINT)


def test_fingerprint_follows_the_drivers_and_their_kit_netlist(tmp_path):
    from alder.char.cells import WEAKEST

    netlist = tmp_path / "t_mux.spice"
    netlist.write_text("* t_mux\n")
    kit = tmp_path / "kit.spice"
    kit.write_text(spice.kit_cells().read_text())
    first = run.fingerprint(held_mux_view(netlist, kit), TYP, ONE_POINT)
    assert run.fingerprint(held_mux_view(netlist, kit), TYP, ONE_POINT) == first
    inverters = Hold(Driver("sg13g2_inv_1", "Y", "VDD"), Driver("sg13g2_inv_1", "Y", "VSS"))
    assert run.fingerprint(held_mux_view(netlist, kit, inverters), TYP, ONE_POINT) != first
    assert run.fingerprint(held_mux_view(netlist, kit, Hold(WEAKEST.high, WEAKEST.high)), TYP, ONE_POINT) != first
    kit.write_text(kit.read_text().replace("XP3 Y D net1 VDD sg13_lv_pmos w=1.12u", "XP3 Y D net1 VDD sg13_lv_pmos w=2.24u"))
    assert run.fingerprint(held_mux_view(netlist, kit), TYP, ONE_POINT) != first


def test_only_the_slice_has_its_operands_held(tmp_path):
    from alder.char import cells

    config = cells.read_config(Path(__file__).resolve().parents[1] / "signoff" / "alder.toml")
    lef = tmp_path / "cells.lef"
    lef.write_text("".join(f"MACRO {c}\n  SIZE 5.28 BY 3.78 ;\nEND {c}\n"
                           for c in ("alder_slice2f0_1", "alder_mux2f0_1", "alder_mux2f0_2")))
    ports = {"alder_slice2f0_1": "OP0 OP1 S0 S0B S1 S1B GC OUT VDD VSS",
             "alder_mux2f0_1": "OP0 OP1 SIN GC OUT VDD VSS", "alder_mux2f0_2": "OP0 OP1 SIN GC OUT VDD VSS"}
    views = {}
    for cell, pins in ports.items():
        netlist = tmp_path / f"{cell}.spice"
        netlist.write_text(f".subckt {cell} {pins}\n.ends\n")
        views[cell] = cells.view(config, cell, netlist, [lef])
    view = views["alder_slice2f0_1"]
    assert view.held("S0") == view.held("S1") == ["OP0", "OP1"]
    assert view.held("OP0") == view.held("OP1") == []
    assert view.kit_netlist == spice.kit_cells()
    for cell in ("alder_mux2f0_1", "alder_mux2f0_2"):
        assert all(views[cell].held(p) == [] for p in views[cell].inputs)


def test_decoder_has_an_arc_from_each_input_it_depends_on_to_each_output(tmp_path):
    from alder.char import cells

    netlist = tmp_path / "alder_gcdec_1.spice"
    netlist.write_text(".subckt alder_gcdec_1 SIN GC S0 S0B S1 S1B GCB VDD VSS\n.ends\n")
    lef = tmp_path / "alder_gcdec_1.lef"
    lef.write_text("MACRO alder_gcdec_1\n  SIZE 5.28 BY 3.78 ;\nEND alder_gcdec_1\n")
    config = cells.read_config(Path(__file__).resolve().parents[1] / "signoff" / "alder.toml")
    view = cells.view(config, "alder_gcdec_1", netlist, [lef])
    assert view.inputs == ["SIN", "GC"]
    found = {(a.pin, a.output): a.sense for pin in view.arc_pins() for a in view.arcs(pin)}
    assert found == {("SIN", "S0"): "negative_unate", ("SIN", "S0B"): "positive_unate",
                     ("SIN", "S1"): "positive_unate", ("SIN", "S1B"): "negative_unate",
                     ("GC", "S0"): "negative_unate", ("GC", "S0B"): "positive_unate",
                     ("GC", "S1"): "negative_unate", ("GC", "S1B"): "positive_unate",
                     ("GC", "GCB"): "negative_unate"}


@pytest.mark.parametrize("settle", [bench.SETTLE_NS, 15.0])
def test_settle_window_sets_both_edges_and_the_stop(settle):
    view = mux_view()
    view.settle_ns = settle
    plan = bench.plan_arc(view, "S", TYP, ONE_POINT)
    deck, _ = bench.arc_deck(plan, Path("models"))
    ramp, t1, t2, stop = bench.ramp_times(0.0966, settle)
    assert t2 - t1 == pytest.approx(ramp + settle)
    assert stop - t2 == pytest.approx(ramp + settle)
    assert f"tran {bench.STEP_PS}p {stop:.6g}n" in deck
    assert f"alterparam t2={t2:.6g}n" in deck

