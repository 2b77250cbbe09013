from __future__ import annotations

from pathlib import Path

import pytest

from alder.char import bench, run, spice
from alder.char.bench import CellView, Grid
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
