from __future__ import annotations

import re
from pathlib import Path

import pytest

from alder.char import bench, run, spice
from alder.char.bench import KIT_GRID, CellView, Driver, Grid, Hold
from alder.char.logic import arcs, moves
from alder.char.offsets import offsets
from alder.char.spice import CharError, Corner
from alder.function import Expr, LogicError
from alder.liberty import cells, parse_liberty, pins, table, timings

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


def filled(plan: bench.ArcPlan, points=None) -> dict[str, float]:
    """Every measure of a run, settled outputs, 10 ps delays and slews."""
    _, names = bench.arc_deck(plan, Path("/nonexistent"), points or plan.points())
    got = {}
    for name in names:
        kind = name[0]
        if kind == "v":
            _, _, _, tag, out = name.split("_")
            c = next(c for c in plan.copies if c.tag == tag)
            out = out.upper()
            edge = int(name[1])
            up = c.switching[out]
            got[name] = plan.corner.vdd if (up if edge == 1 else not up) else 0.0
        elif kind in "dt":
            got[name] = 10e-12
        else:
            got[name] = 0.0
    return got


def delay_name(plan, start_a1: bool, edge: int) -> str:
    c = next(c for c in plan.copies if c.move.start["A1"] == start_a1)
    return f"d{edge}_0_0_{c.tag}_x"


@pytest.mark.parametrize("slow_side", [False, True])
def test_worst_side_state_is_taken_in_either_order(slow_side):
    plan = bench.plan_arc(mux_view(), "A0", TYP, ONE_POINT)
    got = filled(plan)
    got[delay_name(plan, slow_side, 1)] = 30e-12
    got[delay_name(plan, not slow_side, 1)] = 20e-12
    (arc,) = bench.read_arcs(plan, got, plan.points())
    assert arc.tables["cell_rise"][0][0] == pytest.approx(0.030)
    assert arc.tables["cell_fall"][0][0] == pytest.approx(0.010)
    assert arc.slowest("cell_rise", bench.Point(0, 0)) == ("A1&!S" if slow_side else "!A1&!S")


def test_output_that_did_not_settle_is_named():
    plan = bench.plan_arc(mux_view(), "A0", TYP, ONE_POINT)
    got = filled(plan)
    assert bench.unsettled(plan, bench.Point(0, 0), got) is None
    name = next(n for n in got if n.startswith("v1_"))
    got[name] = (1 - 1.5 * bench.SETTLED) * TYP.vdd
    assert bench.unsettled(plan, bench.Point(0, 0), got).startswith("X at 1.1910 V, slew 0.0966 ns")
    got[name] = (1 - 0.5 * bench.SETTLED) * TYP.vdd
    assert bench.unsettled(plan, bench.Point(0, 0), got) is None


def fake_ngspice(monkeypatch, settles_on_try: int):
    """Runs no ngspice: every measure as `filled` gives it, the outputs short of their rail
    until the window has been doubled `settles_on_try` times; returns the decks."""
    decks = []

    def fake_run(deck, folder, label, models):
        decks.append(deck)
        return deck

    def fake_values(text, names, label):
        plan = bench.plan_arc(mux_view(), "A0", TYP, ONE_POINT)
        got = filled(plan)
        if len(decks) <= settles_on_try:
            for name in got:
                if name.startswith("v2_"):
                    got[name] = 0.02 * TYP.vdd
        return got

    monkeypatch.setattr(run, "run", fake_run)
    monkeypatch.setattr(run, "values", fake_values)
    return decks


def test_a_point_that_did_not_settle_runs_again_with_a_doubled_window(monkeypatch):
    decks = fake_ngspice(monkeypatch, settles_on_try=2)
    job = run.Job(mux_view(), TYP, ONE_POINT, "A0", Path("/nonexistent"), Path("/nonexistent"))
    got, points, sims = run._sweep(job, bench.plan_arc(mux_view(), "A0", TYP, ONE_POINT))
    assert points == [bench.Point(0, 0)] and len(decks) == 3 and sims == 3 * 2
    windows = [float(re.search(r"alterparam t2=([\d.]+)n", d).group(1)) for d in decks]
    settle = [w - bench.START_NS - 0.0966 / 0.6 for w in windows]
    assert settle[1] == pytest.approx(2 * settle[0]) and settle[2] == pytest.approx(4 * settle[0])


def test_an_output_that_never_settles_stops_the_run_naming_the_point(monkeypatch):
    decks = fake_ngspice(monkeypatch, settles_on_try=bench.SETTLE_TRIES)
    job = run.Job(mux_view(), TYP, ONE_POINT, "A0", Path("/nonexistent"), Path("/nonexistent"))
    with pytest.raises(CharError, match="t_mux arc A0 at typ_1p20V_25C: an output did not settle within 4 "
                                        "windows: X at 0.0240 V, slew 0.0966 ns, load 0.0234 pF"):
        run._sweep(job, bench.plan_arc(mux_view(), "A0", TYP, ONE_POINT))
    assert len(decks) == bench.SETTLE_TRIES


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


def test_fingerprint_follows_the_function_parser_and_the_liberty_reader(tmp_path, monkeypatch):
    netlist = tmp_path / "t_mux.spice"
    netlist.write_text("* one\n")
    copies = []
    for source in run.sources():
        copy = tmp_path / "sources" / source.name
        copy.parent.mkdir(exist_ok=True)
        copy.write_bytes(source.read_bytes())
        copies.append(copy)
    monkeypatch.setattr(run, "sources", lambda: copies)
    first = run.fingerprint(mux_view(netlist), TYP, ONE_POINT)
    for name in ("function.py", "liberty.py"):
        (tmp_path / "sources" / name).write_text("# edited\n")
        assert run.fingerprint(mux_view(netlist), TYP, ONE_POINT) != first, name
        first = run.fingerprint(mux_view(netlist), TYP, ONE_POINT)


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


# t_inv's saturation currents, from the deck of the characteriser cross-checks reference,
# section 5
INVERTER_NMOS_IDSAT_UA = 289.97
INVERTER_PMOS_IDSAT_UA = 236.71

# at 0.18 pF the inverter's own output capacitance, about 2.3 fF, is 1 % of the load
INVERTER_POINT = Grid((0.0186,), (0.18,))


def rc_estimate_ns(idsat_ua: float, load_pf: float) -> float:
    resistance_kohm = 0.75 * TYP.vdd / (idsat_ua * 1e-3)
    return 0.69 * resistance_kohm * load_pf


def fragment_delays(fragment: Path) -> dict[str, float]:
    library = parse_liberty(f"library (fragment) {{\n{fragment.read_text()}}}\n", str(fragment))
    (arc,) = timings(pins(cells(library)["t_inv"])["Y"])
    delays = {}
    for kind in ("cell_rise", "cell_fall"):
        (group,) = arc.group.subgroups(kind)
        delays[kind] = table(group).values[0][0]
    return delays


def test_inverter_delay_in_ngspice_matches_its_drive(tmp_path):
    run.characterise({"t_inv": inverter()}, [TYP], tmp_path / "lib", tmp_path / "work", 1, INVERTER_POINT)
    delays = fragment_delays(tmp_path / "lib" / TYP.name / "t_inv.lib")
    load = INVERTER_POINT.loads_pf[0]
    estimates = {"cell_fall": rc_estimate_ns(INVERTER_NMOS_IDSAT_UA, load),
                 "cell_rise": rc_estimate_ns(INVERTER_PMOS_IDSAT_UA, load)}
    for kind, estimate in estimates.items():
        assert estimate / 1.5 <= delays[kind] <= estimate * 1.5, \
            f"{kind} {delays[kind]} ns against 0.69 R C = {estimate:.4f} ns"

    # the edge of the weaker device is the slower
    slower = max(estimates, key=estimates.get)
    faster = min(estimates, key=estimates.get)
    assert delays[slower] > delays[faster], delays


def test_merge_refuses_a_missing_fragment(tmp_path, capsys, decoder_stand_in):
    from alder.char.__main__ import main

    argv, root = stale_case(tmp_path)
    (root / "frag" / TYP.name / "alder_gcdec_1.lib").unlink()
    assert main(argv) == 1
    assert "alder_gcdec_1 at typ_1p20V_25C: no fragment" in capsys.readouterr().err
    assert not (root / "alder_typ_1p20V_25C.lib").exists()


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
    deck, _ = bench.arc_deck(plan, Path("/nonexistent"), plan.points())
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
    plan = bench.plan_arc(slice_view(), "OP0", TYP, ONE_POINT)
    deck, _ = bench.arc_deck(plan, Path("/nonexistent"), plan.points())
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


def test_window_grows_with_the_load_and_sets_both_edges_and_the_stop():
    # each edge gets its ramp (the 20-80 % slew over 0.6), then 0.5 ns and 25 ns per pF
    plan = bench.plan_arc(mux_view(), "S", TYP, TWO_POINTS)
    deck, _ = bench.arc_deck(plan, Path("models"), plan.points())
    for ramp, second_edge, load, stop in (("0.031", "0.656", "0.001", "1.212"),
                                          ("0.031", "1.216", "0.0234", "2.332"),
                                          ("0.161", "0.786", "0.001", "1.472"),
                                          ("0.161", "1.346", "0.0234", "2.592")):
        assert (f"alterparam ramp={ramp}n\nalterparam t2={second_edge}n\nalterparam cload={load}p\n"
                f"reset\ntran 10p {stop}n 0 200p") in deck
        assert f"trig v(up) val=0.6 fall=1 td={second_edge}n" in deck
    assert bench.settle_ns(0.3, tries=2) == pytest.approx(32.0)


def test_a_point_alone_is_the_same_deck_block_as_in_the_whole_grid():
    plan = bench.plan_arc(mux_view(), "S", TYP, TWO_POINTS)
    whole, names = bench.arc_deck(plan, Path("models"), plan.points())
    alone, alone_names = bench.arc_deck(plan, Path("models"), plan.middle())
    assert plan.middle() == [bench.Point(1, 1)]
    head = alone.split(".control")[0]
    assert whole.split(".control")[0] == head
    block = alone.split(".control\n")[1].split(".endc")[0]
    assert block in whole
    assert set(alone_names) <= set(names)


def test_a_point_alone_gives_the_values_of_the_whole_grid_in_ngspice(tmp_path):
    models = spice.kit_root() / "models"
    whole = run.Job(inverter(), TYP, TWO_POINTS, "A", tmp_path / "whole", models)
    alone = run.Job(inverter(), TYP, TWO_POINTS, "A", tmp_path / "alone", models, sample=True)
    _, (full,), _, _, _ = run._work(whole)
    _, (sampled,), _, _, _ = run._work(alone)
    for table in bench.TABLES:
        assert sampled.tables[table][1][1] == full.tables[table][1][1]
        assert sampled.tables[table][0][0] is None
    # a delay in ps where ns belong, or zero, would not come this close to the point's
    # own RC: sg13g2_inv_1-sized t_inv into 0.0234 pF is some tens of ps
    assert 0.01 < full.tables["cell_fall"][1][1] < 0.2
    assert full.tables["cell_fall"][0][0] < full.tables["cell_fall"][0][1]


def test_cdl_function_lines_are_read_from_the_cell_alone(tmp_path):
    from alder.char import cells

    cdl = tmp_path / "t.cdl"
    cdl.write_text(".SUBCKT other A Y VDD VSS\n*.FUNCTION Y = A\n.ENDS\n"
                   ".SUBCKT t_inv A Y VDD VSS\n*.PININFO A:I Y:O\n*.FUNCTION Y = !A\n.ENDS\n")
    assert cells.cdl_functions(cdl, "t_inv") == {"Y": "!A"}
    cdl.write_text(".SUBCKT t_inv A Y VDD VSS\n.ENDS\n")
    with pytest.raises(CharError, match="has no \\*.FUNCTION line"):
        cells.cdl_functions(cdl, "t_inv")
    cdl.write_text(".SUBCKT t_inv A Y VDD VSS\n*.FUNCTION Y = !A\n*.FUNCTION Y = A\n.ENDS\n")
    with pytest.raises(CharError, match="function of Y twice"):
        cells.cdl_functions(cdl, "t_inv")
    cdl.write_text(".SUBCKT t_inv A Y VDD VSS\n*.FUNCTION Y !A\n.ENDS\n")
    with pytest.raises(CharError, match="cannot read"):
        cells.cdl_functions(cdl, "t_inv")
    with pytest.raises(CharError, match="no schematic"):
        cells.cdl_functions(tmp_path / "missing.cdl", "t_inv")


def test_every_drawn_cell_states_its_function_beside_its_cdl():
    from alder.char import cells

    root = Path(__file__).resolve().parents[1]
    config = cells.read_config(root / "signoff" / "alder.toml")
    for cdl in sorted((root / "cells").glob("*.cdl")):
        found = cells.functions(config, cdl.stem)
        assert found and all(Expr(f) for f in found.values())
    assert cells.functions(config, "alder_mux2f0_1") == {"OUT": "!GC&((!SIN&OP0)|(SIN&OP1))"}


def test_kit_cell_function_comes_from_the_kit_liberty():
    from alder.char import cells

    config = cells.read_config(Path(__file__).resolve().parents[1] / "signoff" / "kitref.toml")
    assert cells.functions(config, "sg13g2_nor3_1") == {"Y": "!(A+B+C)"}
    with pytest.raises(CharError, match="nokit_cell is not a cell of the kit's Liberty"):
        cells.functions(config, "nokit_cell")


def fake_measure(delays: dict[tuple[str, str, str], float] | None = None, ns_per_pf: float = 0.0):
    """A stand-in for the decoder's ngspice run: (output, input, cell_rise or cell_fall) -> ns,
    0.05 ns where not given, plus `ns_per_pf` times the output's load; each output's slew
    0.02 ns and 2 ns per pF of its load."""
    from alder.char import offsets as module

    delays = delays or {}

    def measure(decoder, netlist, corner, loads, slew_ns):
        found = {}
        for before, after in module._events(decoder.inputs):
            source = next(pin for pin in decoder.inputs if before[pin] != after[pin])
            for pin, function in decoder.functions.items():
                if function(before) != function(after):
                    kind = "cell_rise" if function(after) else "cell_fall"
                    found[(tuple(sorted(before.items())), tuple(sorted(after.items())), pin)] = (
                        delays.get((pin, source, kind), 0.05) + ns_per_pf * loads.get(pin, 0.0),
                        0.02 + 2.0 * loads.get(pin, 0.0))
        return found

    return measure


@pytest.fixture
def decoder_stand_in(monkeypatch):
    from alder.char import offsets as module

    monkeypatch.setattr(module, "measure", fake_measure())


def stale_case(tmp_path) -> tuple[list[str], Path]:
    """A copy of the project's CDLs with netlists of their ports and up-to-date fragments of
    every drawn cell at typ, as `make lib` leaves them; returns main's arguments."""
    from alder.char import cells, run

    root = Path(__file__).resolve().parents[1]
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "alder.toml").write_text((root / "signoff" / "alder.toml").read_text())
    (tmp_path / "signoff" / "alder.limits.toml").write_text((root / "signoff" / "alder.limits.toml").read_text())
    (tmp_path / "cells").mkdir()
    names = sorted(p.stem for p in (root / "cells").glob("*.cdl"))
    config = cells.read_config(tmp_path / "signoff" / "alder.toml")
    for cell in names:
        cdl = (root / "cells" / f"{cell}.cdl").read_text()
        (tmp_path / "cells" / f"{cell}.cdl").write_text(cdl)
        ports = next(line.split()[2:] for line in cdl.splitlines() if line.upper().startswith(".SUBCKT"))
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(ports)}\n* today's layout\n.ends\n")
        (tmp_path / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE 5.28 BY 3.78 ;\nEND {cell}\n")
    corner = cells.corners(config)[TYP.name]
    # the select loads for the slice's offsets from the committed Liberty
    source = tmp_path / "committed_{corner}.lib"
    Path(str(source).format(corner=TYP.name)).write_text((root / "lib" / f"alder_{TYP.name}.lib").read_text())
    for cell in names:
        view = cells.view(config, cell, tmp_path / f"{cell}.spice", [tmp_path / f"{cell}.lef"])
        moved = offsets(view, corner, run.source_of(str(source), corner))
        folder = tmp_path / "frag" / TYP.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.lib").write_text(f"  cell ({cell}) {{\n  }}\n")
        (folder / f"{cell}.json").write_text(
            f'{{"fingerprint": "{run.fingerprint(view, corner, bench.KIT_GRID, moved)}"}}\n')
    argv = ["--config", str(tmp_path / "signoff" / "alder.toml"), "--cells", "alder_slice2f0_1",
            "--library-cells", *names, "--corners", TYP.name,
            "--netlist", str(tmp_path / "{cell}.spice"), "--lef", str(tmp_path / "{cell}.lef"),
            "--fragments", str(tmp_path / "frag"), "--work", str(tmp_path / "work"),
            "--library", "alder_{corner}", "--out", str(tmp_path / "{library}.lib"),
            "--offsets", str(source)]
    return argv, tmp_path


def test_merge_of_fragments_made_from_todays_netlists_writes_the_library(tmp_path, decoder_stand_in):
    from alder.char.__main__ import main

    argv, root = stale_case(tmp_path)
    assert main(argv) == 0
    assert "cell (alder_mux2f0_1)" in (root / "alder_typ_1p20V_25C.lib").read_text()


def test_merge_stops_on_the_stale_fragment_of_a_cell_whose_cdl_was_edited(tmp_path, capsys, decoder_stand_in):
    from alder.char.__main__ import main

    # make lib CELLS=alder_slice2f0_1 after an edit of cells/alder_mux2f0_1.cdl: the mux is
    # drawn and extracted anew, and its netlist is no longer the one its fragment was made from
    argv, root = stale_case(tmp_path)
    cdl = root / "cells" / "alder_mux2f0_1.cdl"
    cdl.write_text(cdl.read_text().replace("MN1 N1 GC VSS VSS sg13_lv_nmos w=150n", "MN1 N1 GC VSS VSS sg13_lv_nmos w=300n"))
    netlist = root / "alder_mux2f0_1.spice"
    netlist.write_text(netlist.read_text().replace("* today's layout", "* MN1 at 300 nm"))
    assert main(argv) == 1
    err = capsys.readouterr().err
    assert "alder_mux2f0_1 at typ_1p20V_25C: the fragment" in err and "make lib CELLS=alder_mux2f0_1" in err
    assert not (root / "alder_typ_1p20V_25C.lib").exists()


def test_merge_stops_on_a_fragment_made_before_the_function_changed(tmp_path, capsys, decoder_stand_in):
    from alder.char.__main__ import main

    argv, root = stale_case(tmp_path)
    cdl = root / "cells" / "alder_mux2f0_1.cdl"
    cdl.write_text(cdl.read_text().replace("*.FUNCTION OUT = !GC&((!SIN&OP0)|(SIN&OP1))",
                                           "*.FUNCTION OUT = !GC&((SIN&OP0)|(!SIN&OP1))"))
    assert main(argv) == 1
    assert "alder_mux2f0_1 at typ_1p20V_25C: the fragment" in capsys.readouterr().err


DECODER_FUNCTIONS = {"S0": "!(SIN|GC)", "S0B": "SIN|GC", "S1": "!(!SIN|GC)", "S1B": "!SIN|GC"}


def word_liberty(path: Path, slice_cap_pf: float = 0.001,
                 cells_in: tuple[str, ...] = ("alder_gcdec_1", "alder_slice2f0_1"),
                 slice_inputs: list[str] = SLICE_INPUTS, max_pf: dict[str, float] | None = None) -> Path:
    """A Liberty with the decoder's functions and max_capacitance, 0.3 pF where `max_pf`
    names no other, and a slice with pin capacitances only; the slice is the last name of
    `cells_in`."""
    decoder = ["  cell (alder_gcdec_1) {"]
    for output, function in {**DECODER_FUNCTIONS, "GCB": "!GC"}.items():
        decoder += [f"    pin ({output}) {{", '      direction : "output";', f'      function : "{function}";',
                    f"      max_capacitance : {(max_pf or {}).get(output, 0.3)};", "    }"]
    decoder += [f'    pin ({pin}) {{\n      direction : "input";\n      capacitance : 0.005;\n    }}'
                for pin in ("SIN", "GC")]
    decoder.append("  }")
    slice_pins = [f'    pin ({pin}) {{\n      direction : "input";\n      capacitance : {slice_cap_pf};\n    }}'
                  for pin in slice_inputs]
    name = cells_in[-1]
    groups = {"alder_gcdec_1": decoder, name: [f"  cell ({name}) {{", *slice_pins, "  }"]}
    path.write_text("library (word) {\n" + "\n".join(line for cell in cells_in for line in groups[cell]) + "\n}\n")
    return path


def gated_slice_view() -> CellView:
    view = slice_view()
    view.outputs = {"OUT": Expr("!GC&((S0&OP0)|(S1&OP1))")}
    return view


def s1_falls_with_gc(move) -> bool:
    """S1 falls as GC rises, while OP1 = 1 and OP0 = 0: OUT falls."""
    return (move.pin == "S1" and not move.rise and "GC" in move.group
            and move.start["OP1"] and not move.start["OP0"])


def sin_swaps_to_s1(move) -> bool:
    """S1 rises as SIN rises, S0 falling, while OP1 = 1 and OP0 = 0: OUT rises."""
    return (move.pin == "S1" and move.rise and "S0" in move.group
            and move.start["OP1"] and not move.start["OP0"])


def test_partners_of_a_select_take_the_decoder_delays_in_the_word(tmp_path, monkeypatch):
    # SIN rises: S1B falls 0.07 ns later, S1 rises 0.18 ns later, so on S1's arc S1B leads
    # by 0.11 ns at every slew, with its own slew; GC rises: S1 falls 0.1 ns later and S1B
    # rises 0.25 ns later, on GC's arc at GC's ramp
    from alder.char import offsets as module

    monkeypatch.setattr(module, "measure", fake_measure({
        ("S1B", "SIN", "cell_fall"): 0.07, ("S1", "SIN", "cell_rise"): 0.18,
        ("S1", "GC", "cell_fall"): 0.1, ("S1B", "GC", "cell_rise"): 0.25}))
    found = offsets(gated_slice_view(), TYP, word_liberty(tmp_path / "word.lib"), TWO_POINTS.slews_ns)
    swap = next(m for m in found if sin_swaps_to_s1(m))
    # a variant for each slew of SIN, each with a partner map for each slew of the table
    assert len(found[swap]) == 3 and all(len(variant) == 2 for variant in found[swap])
    for partners in (p for variant in found[swap] for p in variant):
        assert set(partners) == {"S0", "S0B", "S1B"}
        assert partners["S1B"][0] == pytest.approx(-0.11) and partners["S1B"][1] > 0
    gc = next(m for m in found if m.pin == "GC" and m.rise and "S1" in m.group)
    assert found[gc] == (({"S1": (pytest.approx(0.1), None), "S1B": (pytest.approx(0.25), None)},) * 2,)
    assert not any(m.pin in ("OP0", "OP1") for m in found)


def test_select_partners_follow_the_word_that_the_related_selects_slew_names(tmp_path, monkeypatch):
    # S1 and S1B each 0.1 ns plus 10 ns per pF: S1B leads S1 by nothing in any word, and
    # the slews follow the word's load (1 fF of pin and 0.893 fF of wire per slice), so the
    # table's two slews take the word of one slice (0.0186 ns is under its slew) and a
    # word between 1 and 2 slices
    from alder.char import offsets as module

    monkeypatch.setattr(module, "measure", fake_measure({
        ("S1B", "SIN", "cell_fall"): 0.1, ("S1", "SIN", "cell_rise"): 0.1}, ns_per_pf=10.0))
    source = word_liberty(tmp_path / "word.lib")
    found = offsets(gated_slice_view(), TYP, source, (0.0186, 0.0266))
    swap = next(m for m in found if sin_swaps_to_s1(m))
    light, heavier = found[swap][0]
    per_slice = 0.001 + module.WORDS["alder_slice2f0_1"].wire_pf / 8
    assert light["S1B"] == (pytest.approx(0.0), pytest.approx(0.02 + 2.0 * per_slice, abs=1e-6))
    assert heavier["S1B"][1] == pytest.approx(0.0266, abs=1e-6)
    assert heavier["S1B"][0] == pytest.approx(0.0)


def test_slews_that_do_not_grow_with_the_word_fail_naming_the_arc(tmp_path, monkeypatch):
    from alder.char import offsets as module

    def measure(decoder, netlist, corner, loads, slew_ns):
        return {key: (delay, 0.05) for key, (delay, _) in fake_measure()(decoder, netlist, corner, loads,
                                                                          slew_ns).items()}

    monkeypatch.setattr(module, "measure", measure)
    with pytest.raises(CharError, match=r"alder_slice2f0_1 arc S0 .*slew does not grow with the word's slices"):
        offsets(gated_slice_view(), TYP, word_liberty(tmp_path / "word.lib"))


def test_a_move_that_gc_makes_belongs_to_the_gc_arc_alone(tmp_path, decoder_stand_in):
    found = offsets(gated_slice_view(), TYP, word_liberty(tmp_path / "word.lib"))
    assert not any(s1_falls_with_gc(m) for m in found)
    assert all("GC" not in m.group for m in found if m.pin in ("S0", "S1"))
    plan = bench.plan_arc(gated_slice_view(), "S1", TYP, ONE_POINT, found)
    assert plan.copies and all(c.move.group == ("S0", "S0B", "S1", "S1B") for c in plan.copies)
    gc = bench.plan_arc(gated_slice_view(), "GC", TYP, ONE_POINT, found)
    assert {c.move.group for c in gc.copies} == {("S0", "S0B", "GC"), ("S1", "S1B", "GC")}
    # without offsets (a cell that no decoder drives) every legal move stays
    alone = bench.plan_arc(gated_slice_view(), "S1", TYP, ONE_POINT)
    assert any("GC" in c.move.group for c in alone.copies)


def test_select_loads_in_the_decoder_run_come_from_the_slice_capacitance(tmp_path, monkeypatch):
    # 1 to 64 slices of 2 fF and a slice pitch of wire each on every select, and the 103
    # that 0.3 pF admits, GCB open: the force-0 slice has no GCB; the word of 8 carries the
    # word bench's wire
    from alder.char import offsets as module
    from alder.char.offsets import WORDS

    seen = []

    def measure(decoder, netlist, corner, loads, slew_ns):
        seen.append((loads, slew_ns, netlist))
        return fake_measure()(decoder, netlist, corner, loads, slew_ns)

    monkeypatch.setattr(module, "measure", measure)
    offsets(gated_slice_view(), TYP, word_liberty(tmp_path / "word.lib", slice_cap_pf=0.002))
    word = WORDS["alder_slice2f0_1"]
    assert word.contexts == (1, 2, 4, 8, 10, 16, 32, 64) and word.input_slews_ns == (0.0186, 0.0966, 0.3294)
    assert int(0.3 / (0.002 + word.wire_pf / 8)) == 103
    # every word at each slew of SIN; GC's arc takes the word of 8 at 0.0966 ns among them
    assert [(loads, slew) for loads, slew, _ in seen] == [
        ({pin: pytest.approx(n * (0.002 + word.wire_pf / 8)) for pin in ("S0", "S0B", "S1", "S1B")}, slew)
        for slew in word.input_slews_ns for n in word.contexts + (103,)]
    assert seen[3][0]["S1"] == pytest.approx(8 * 0.002 + word.wire_pf)
    assert all(netlist.name == "alder_gcdec_1.spice" for _, _, netlist in seen)


def decoder_of(tmp_path, max_pf: dict[str, float]):
    from alder.char import offsets as module
    from alder.char.offsets import WORDS

    label = "alder_slice2f0_1 arcs"
    source = word_liberty(tmp_path / "word.lib", max_pf=max_pf)
    decoder, _ = module._read(WORDS["alder_slice2f0_1"], gated_slice_view(), source, label)
    return module, WORDS["alder_slice2f0_1"], decoder


def test_the_widest_word_is_the_most_slices_that_max_capacitance_admits(tmp_path):
    # 2 fF a slice and its pitch of wire: 100 slices on S0 need 0.289296 pF
    module, word, _ = decoder_of(tmp_path, {})
    assert 100 * (0.002 + word.wire_pf / 8) == pytest.approx(0.289296, abs=1e-6)
    capacitances = {pin: 0.002 for pin in ("S0", "S0B", "S1", "S1B")}
    for limit, widest in ((0.28930, 100), (0.28929, 99)):
        _, _, decoder = decoder_of(tmp_path, {"S0": limit})
        assert module.contexts(word, decoder, capacitances, "arcs") == (1, 2, 4, 8, 10, 16, 32, 64, widest)


@pytest.mark.parametrize("max_pf", [{"S0": 0.2, "S1B": 0.25}, {"S0": 0.25, "S1B": 0.2}])
def test_the_widest_word_takes_the_tightest_select(tmp_path, max_pf):
    # 0.2 pF admits 69 slices of 2 fF and their wire, 0.25 pF 86, in either order
    module, word, decoder = decoder_of(tmp_path, max_pf)
    capacitances = {pin: 0.002 for pin in ("S0", "S0B", "S1", "S1B")}
    assert module.contexts(word, decoder, capacitances, "arcs")[-1] == 69


def test_a_decoder_that_drives_none_of_the_cells_pins_has_no_widest_word(tmp_path):
    module, word, decoder = decoder_of(tmp_path, {})
    with pytest.raises(CharError, match="alder_gcdec_1 drives none of the cell's pins"):
        module.contexts(word, decoder, {}, "arcs")


def test_a_decoder_without_max_capacitance_stops_the_run(tmp_path, decoder_stand_in):
    source = word_liberty(tmp_path / "word.lib")
    text = source.read_text()
    assert text.count("      max_capacitance : 0.3;") == 5
    source.write_text(text.replace("      max_capacitance : 0.3;", "", 1))
    with pytest.raises(CharError, match=r"alder_slice2f0_1 arcs .*pin S0 has no max_capacitance that can be read"):
        offsets(gated_slice_view(), TYP, source)
    source.write_text(text.replace("max_capacitance : 0.3;", "max_capacitance : plenty;", 1))
    with pytest.raises(CharError, match=r"pin S0 has no max_capacitance that can be read"):
        offsets(gated_slice_view(), TYP, source)


def test_a_decoder_that_admits_fewer_slices_than_the_gating_word_stops_the_run(tmp_path, decoder_stand_in):
    # 2 fF and 0.89 fF of wire a slice: 8 slices need 0.0231 pF, and 0.022 pF admits 7
    with pytest.raises(CharError, match=r"alder_gcdec_1's max_capacitance on S1 admits 7 slices, fewer than "
                                        r"the word of 8"):
        offsets(gated_slice_view(), TYP, word_liberty(tmp_path / "word.lib", slice_cap_pf=0.002,
                                                       max_pf={"S1": 0.022}))
    assert offsets(gated_slice_view(), TYP, word_liberty(tmp_path / "word.lib", slice_cap_pf=0.002,
                                                          max_pf={"S1": 0.0232}))


def test_leading_and_trailing_partners_move_their_own_sources_in_the_deck():
    move = next(m for m in moves("S1", SLICE_INPUTS, Expr(SLICE_LEGAL)) if s1_falls_with_gc(m))
    forward = bench.reverse(move)
    plan = bench.plan_arc(gated_slice_view(), "S1", TYP, ONE_POINT,
                          {move: (({"S1B": (0.15, None), "GC": (-0.1, None)},),),
                           forward: (({"S1B": (0.08, 0.12), "GC": (-0.2, None)},),)})
    deck, _ = bench.arc_deck(plan, Path("models"), plan.points())
    copy = next(c for c in plan.copies if c.move == forward)
    lines = deck.splitlines()
    # S1B rises on the first edge (S1's rise) 0.08 ns late at its own 0.12 ns slew, falls on
    # the second 0.15 ns late at S1's ramp; each ramp starts so that its middle comes then
    assert (f"vu{copy.tag}_s1b u{copy.tag}_s1b 0 pwl(0 {{vdd}} {{t1+pa_{copy.tag}_s1b}} {{vdd}} "
            f"{{t1+pa_{copy.tag}_s1b+pb_{copy.tag}_s1b}} 0 {{t2+pc_{copy.tag}_s1b}} 0 "
            f"{{t2+pc_{copy.tag}_s1b+pd_{copy.tag}_s1b}} {{vdd}})") in lines
    ramp = 0.0966 / 0.6
    starts = plan.starts(copy, 0)
    assert starts["S1B"] == pytest.approx((0.08 + (ramp - 0.2) / 2, 0.2, 0.15, ramp))
    assert starts["GC"] == pytest.approx((-0.2, ramp, -0.1, ramp))
    params = dict(bench._partner_params(plan, 0))
    assert params[f"pa_{copy.tag}_gc"] == pytest.approx(-0.2e-9)
    assert f"alterparam pa_{copy.tag}_gc=-2.000000e-10" in lines
    cell = next(line for line in lines if line.startswith(f"x{copy.tag} ")).split()
    assert [cell[1 + SLICE_INPUTS.index(p)] for p in ("S1", "S1B", "GC")] == ["up", f"u{copy.tag}_s1b",
                                                                               f"u{copy.tag}_gc"]
    # the windows open 0.2 ns before each of S1's edges, and the first edge comes that much later
    assert plan.lead() == pytest.approx(0.2)
    assert plan.lag() == pytest.approx(max(0.15 + ramp, starts["S1B"][0] + 0.2))
    ramp_, t1, t2, stop = bench.window(plan, plan.points()[0])
    assert t1 - plan.lead() == pytest.approx(bench.START_NS)
    assert f"trig v(up) val=0.6 rise=1 td={t1 - 0.2:.6g}n" in deck
    assert f"trig v(up) val=0.6 fall=1 td={t2 - 0.2:.6g}n" in deck


def test_each_variant_of_a_move_runs_a_copy_and_the_slowest_makes_the_table():
    move = next(m for m in moves("S1", SLICE_INPUTS, Expr(SLICE_LEGAL)) if s1_falls_with_gc(m))
    forward = bench.reverse(move)
    early = {"S1B": (0.0, None), "GC": (0.0, None)}
    late = {"S1B": (0.1, None), "GC": (0.0, None)}
    plan = bench.plan_arc(gated_slice_view(), "S1", TYP, ONE_POINT,
                          {move: ((early,), (late,)), forward: ((early,), (late,))})
    copies = [c for c in plan.copies if c.move == forward]
    assert [c.variant for c in copies] == [0, 1] and copies[0].tag != copies[1].tag
    with pytest.raises(CharError, match="its edges have 1 and 2 partner variants"):
        bench.plan_arc(gated_slice_view(), "S1", TYP, ONE_POINT, {move: ((early,), (late,)), forward: ((early,),)})


def test_moves_without_offsets_keep_one_source_and_todays_window():
    plan = bench.plan_arc(gated_slice_view(), "S1", TYP, ONE_POINT)
    deck, _ = bench.arc_deck(plan, Path("models"), plan.points())
    assert "vu" not in deck.replace("vup up", "")
    assert bench.window(plan, plan.points()[0]) == bench.ramp_times(0.0966, bench.settle_ns(0.0234))


def test_fingerprint_follows_the_offsets(tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text("* slice\n")
    view = gated_slice_view()
    view.netlist = netlist
    move = next(m for m in moves("S1", SLICE_INPUTS, Expr(SLICE_LEGAL)) if s1_falls_with_gc(m))
    first = run.fingerprint(view, TYP, ONE_POINT, {move: {"S1": 0.0, "S1B": 0.15, "GC": -0.1}})
    assert run.fingerprint(view, TYP, ONE_POINT, {move: {"S1": 0.0, "S1B": 0.15, "GC": -0.1}}) == first
    assert run.fingerprint(view, TYP, ONE_POINT, {move: {"S1": 0.0, "S1B": 0.151, "GC": -0.1}}) != first
    assert run.fingerprint(view, TYP, ONE_POINT) != first


def test_missing_offset_source_fails_naming_the_cell_and_its_arcs(tmp_path, decoder_stand_in):
    with pytest.raises(CharError, match=r"alder_slice2f0_1 arcs S0, S1, GC at typ_1p20V_25C: .*no Liberty"):
        offsets(gated_slice_view(), TYP, tmp_path / "none.lib")
    with pytest.raises(CharError, match=r"alder_slice2f0_1 arcs S0, S1, GC .* no Liberty named"):
        offsets(gated_slice_view(), TYP, None)
    # a library made for the slice alone has no decoder
    alone = word_liberty(tmp_path / "alone.lib", cells_in=("alder_slice2f0_1",))
    with pytest.raises(CharError, match=r"alder_slice2f0_1 arcs .* has no cell alder_gcdec_1"):
        offsets(gated_slice_view(), TYP, alone)


def test_decoder_run_that_misses_an_output_fails_naming_the_slice_arc(tmp_path, monkeypatch):
    from alder.char import offsets as module

    def measure(decoder, netlist, corner, loads, slew_ns):
        found = fake_measure()(decoder, netlist, corner, loads, slew_ns)
        return {key: value for key, value in found.items() if key[2] != "S1B"}

    monkeypatch.setattr(module, "measure", measure)
    with pytest.raises(CharError, match=r"alder_slice2f0_1 arc S0 .*gave no delay of alder_gcdec_1 to S1B"):
        offsets(gated_slice_view(), TYP, word_liberty(tmp_path / "word.lib"))


def test_decoder_run_without_its_netlist_fails_naming_the_slice_arcs(tmp_path):
    view = gated_slice_view()
    view.netlist = tmp_path / "alder_slice2f0_1.spice"
    with pytest.raises(CharError, match=r"alder_slice2f0_1 arcs S0, S1, GC at typ_1p20V_25C: .*"
                                        r"no extracted netlist .*alder_gcdec_1\.spice"):
        offsets(view, TYP, word_liberty(tmp_path / "word.lib"))


def test_make_lib_characterises_a_slice_again_when_its_merge_moves_the_offsets(tmp_path, monkeypatch):
    import json

    import alder.char.__main__ as entry

    from alder.char import offsets as module

    # the slice's fresh fragment has S1 at twice today's capacitance, so the merged Liberty
    # gives a heavier select net and later partners than the one that it was made from
    monkeypatch.setattr(module, "measure", fake_measure(ns_per_pf=5.0))
    argv, root = stale_case(tmp_path)
    out = str(root / "{library}.lib")
    argv[argv.index("--offsets") + 1] = out.replace("{library}", "alder_{corner}")
    committed = (Path(__file__).resolve().parents[1] / "lib" / f"alder_{TYP.name}.lib").read_text()
    (root / f"alder_{TYP.name}.lib").write_text(committed)
    groups = committed.split("\n  cell (")[1:]
    for group in groups:
        name = group.split(")")[0]
        text = "  cell (" + group.rsplit("\n}", 1)[0] + "\n"
        if name == "alder_slice2f0_1":
            today = re.search(r"pin \(S1\) \{\n[^}]*?capacitance : ([0-9.]+);", text)[1]
            doubled = f"{2 * float(today):.6g}"
            assert text.count(f"capacitance : {today};") == 1
            text = text.replace(f"capacitance : {today};", f"capacitance : {doubled};")
        (root / "frag" / TYP.name / f"{name}.lib").write_text(text)
    calls = []

    def characterise(views, corners, fragments, work, workers, grid, source=None):
        calls.append(sorted(views))
        for name, view in views.items():
            for corner in corners:
                moved = offsets(view, corner, run.source_of(source, corner))
                (fragments / corner.name / f"{name}.json").write_text(
                    json.dumps({"fingerprint": run.fingerprint(view, corner, grid, moved)}))
        return {}

    monkeypatch.setattr(entry, "characterise", characterise)
    assert entry.main(argv) == 0
    assert calls == [["alder_slice2f0_1"], ["alder_slice2f0_1"]]
    assert f"capacitance : {doubled};" in (root / f"alder_{TYP.name}.lib").read_text()


def test_make_lib_stops_naming_the_slice_arc_when_its_merge_gives_no_decoder(tmp_path, monkeypatch, capsys,
                                                                             decoder_stand_in):
    import alder.char.__main__ as entry

    argv, root = stale_case(tmp_path)
    argv[argv.index("--offsets") + 1] = str(root / "alder_{corner}.lib")
    committed = (Path(__file__).resolve().parents[1] / "lib" / f"alder_{TYP.name}.lib").read_text()
    (root / f"alder_{TYP.name}.lib").write_text(committed)
    # today's fragments are empty groups, so the merged Liberty gives the slice no decoder delays
    monkeypatch.setattr(entry, "characterise", lambda *args, **kwargs: {})
    assert entry.main(argv) == 1
    assert re.search(r"alder_slice2f0_1 arc S0 .*: S0 is neither an input nor an output of alder_gcdec_1",
                     capsys.readouterr().err)


def test_slice_without_a_select_pin_in_the_liberty_fails(tmp_path, decoder_stand_in):
    source = word_liberty(tmp_path / "word.lib")
    text = source.read_text()
    assert text.count('pin (S1B) {\n      direction : "input"') == 1
    source.write_text(text.replace('pin (S1B) {\n      direction : "input"', 'pin (S1X) {\n      direction : "input"'))
    with pytest.raises(CharError, match=r"alder_slice2f0_1 arcs .* gives alder_slice2f0_1 no pin S1B"):
        offsets(gated_slice_view(), TYP, source)


def test_garbled_select_capacitance_fails(tmp_path, decoder_stand_in):
    source = word_liberty(tmp_path / "word.lib", slice_cap_pf=0.001)
    select = 'pin (S0) {\n      direction : "input";\n      capacitance : 0.001;'
    text = source.read_text()
    assert text.count(select) == 1
    source.write_text(text.replace(select, select.replace("0.001", "much")))
    with pytest.raises(CharError, match=r"alder_slice2f0_1 arcs .*pin S0 has no capacitance that can be read"):
        offsets(gated_slice_view(), TYP, source)


def t_gcdec():
    from alder.char import offsets as module

    functions = {pin: Expr(text) for pin, text in DECODER_FUNCTIONS.items()}
    functions["GCB"] = Expr("!GC")
    return module._Decoder("t_gcdec", ["SIN", "GC"], functions)


def test_decoder_run_moves_one_input_at_a_time_from_the_level_the_last_event_left():
    from alder.char import offsets as module

    deck, measures = module.decoder_deck(t_gcdec(), Path(__file__).parent / "cases" / "char" / "t_gcdec.spice",
                                         TYP, Path("models"), {"S1": 0.01}, 0.0966)
    events = module._events(["SIN", "GC"])
    assert len(events) == 8

    def level(pin: str, at_ns: float) -> bool:
        line = next(l for l in deck.splitlines() if l.startswith(f"v{pin.lower()} "))
        words = line[line.index("pwl(") + 4:-1].split()
        points = [(float(t.rstrip("n")), v == "{vdd}") for t, v in zip(words[::2], words[1::2])]
        return [v for t, v in points if t <= at_ns][-1]

    # each input sits at the event's start level just before it and at its end level after the
    # ramp; events come twice the ramp and the settling of 0.01 pF apart
    period = module.period_ns({"S1": 0.01}, 0.0966 / 0.6)
    assert period == pytest.approx(2 * (bench.settle_ns(0.01, 1) + 0.0966 / 0.6))
    for k, (before, after) in enumerate(events):
        t = (k + 1) * period
        assert {pin: level(pin, t - 0.01) for pin in before} == before
        assert {pin: level(pin, t + 0.5) for pin in after} == after
    assert "cs1 s1 0 0.01p" in deck and "cgcb" not in deck and "cs0 " not in deck
    assert len([m for m in measures if m[2] == "GCB"]) == 4


def test_decoder_delays_in_ngspice_put_each_select_one_stage_behind_its_complement():
    from alder.char import offsets as module

    netlist = Path(__file__).parent / "cases" / "char" / "t_gcdec.spice"
    loads = {pin: 0.0181 for pin in ("S0", "S0B", "S1", "S1B")}
    found = module.measure(t_gcdec(), netlist, TYP, loads, 0.0966)

    def delay(before, after, pin):
        return found[(tuple(sorted(before.items())), tuple(sorted(after.items())), pin)][0]

    low, sin, gc = {"SIN": False, "GC": False}, {"SIN": True, "GC": False}, {"SIN": True, "GC": True}
    # SIN rising: S1B one NAND2 after SIN, S1 after SINB's inverter and the NOR2
    assert 0.02 < delay(low, sin, "S1B") < delay(low, sin, "S1") < 0.5
    # GC rising: S1 one NOR2 after GC, S1B after GCB's inverter and the NAND2
    assert 0.02 < delay(sin, gc, "S1") < delay(sin, gc, "S1B") < 0.5
    assert all(0 < delay < 1 and 0 < slew < 1 for delay, slew in found.values())


def force1_slice_view() -> CellView:
    from alder.char.cells import DRIVERS

    inputs = ["OP0", "OP1", "S0", "S0B", "S1", "S1B", "GCB"]
    return CellView("alder_slice2f1_1", inputs + ["OUT", "VDD", "VSS"], inputs,
                    {"OUT": Expr("!GCB|(S0&OP0)|(S1&OP1)")},
                    Expr("(S0 ^ S0B) & (S1 ^ S1B) & !(S0 & S1) & !(GCB ^ (S0 | S1))"), Path("none.spice"),
                    19.9584, drivers=DRIVERS["alder_slice2f1_1"], kit_netlist=spice.kit_cells())


def test_a_move_that_gc_makes_belongs_to_the_gcb_arc_in_a_force_1_slice(tmp_path, monkeypatch):
    # GC rises: GCB falls 0.04 ns later, S1 falls 0.1 ns later and S1B rises 0.25 ns later,
    # so on GCB's arc S1 trails by 0.06 ns and S1B by 0.21 ns, at GCB's ramp
    from alder.char import offsets as module

    monkeypatch.setattr(module, "measure", fake_measure({
        ("GCB", "GC", "cell_fall"): 0.04, ("S1", "GC", "cell_fall"): 0.1, ("S1B", "GC", "cell_rise"): 0.25}))
    view = force1_slice_view()
    source = word_liberty(tmp_path / "word.lib", cells_in=("alder_gcdec_1", view.name), slice_inputs=view.inputs)
    found = offsets(view, TYP, source, ONE_POINT.slews_ns)
    gated = next(m for m in found if m.pin == "GCB" and not m.rise and "S1" in m.group)
    assert found[gated] == (({"S1": (pytest.approx(0.06), None), "S1B": (pytest.approx(0.21), None)},),)
    assert all("GCB" not in m.group for m in found if m.pin in ("S0", "S1"))
    plan = bench.plan_arc(force1_slice_view(), "GCB", TYP, ONE_POINT, found)
    assert {c.move.group for c in plan.copies} == {("S0", "S0B", "GCB"), ("S1", "S1B", "GCB")}


@pytest.mark.parametrize("slew, weights", [
    (0.019, {0: 1.0}), (0.02, {0: 1.0}), (0.0225, {0: 0.75, 1: 0.25}), (0.03, {1: 1.0}), (0.031, {1: 1.0})])
def test_a_slew_picks_its_neighbouring_words_or_the_nearest_end(slew, weights):
    from alder.char import offsets as module

    found = module._tied([0.02, 0.03], slew, "arc", "S1")
    assert found == {k: pytest.approx(w) for k, w in weights.items()}


@pytest.mark.parametrize("slews", [[0.02, 0.02], [0.03, 0.02]])
def test_slews_that_stand_still_or_fall_with_the_word_fail(slews):
    from alder.char import offsets as module

    with pytest.raises(CharError, match="S1's slew does not grow"):
        module._tied(slews, 0.025, "arc", "S1")


def test_a_partner_at_the_related_pins_edge_at_one_slew_keeps_its_own_source_at_every_slew():
    move = next(m for m in moves("S1", SLICE_INPUTS, Expr(SLICE_LEGAL)) if s1_falls_with_gc(m))
    forward = bench.reverse(move)
    level = {"S1B": (0.0, None), "GC": (0.0, None)}
    later = {"S1B": (0.05, None), "GC": (0.0, None)}
    plan = bench.plan_arc(gated_slice_view(), "S1", TYP, TWO_POINTS,
                          {move: ((level, later),), forward: ((level, later),)})
    copy = next(c for c in plan.copies if c.move == forward)
    assert set(plan.starts(copy, 0)) == set(plan.starts(copy, 1)) == {"S1B", "GC"}
    deck, _ = bench.arc_deck(plan, Path("models"), plan.points())
    assert f"vu{copy.tag}_s1b " in deck and f"alterparam pa_{copy.tag}_s1b=5.000000e-11" in deck
