from __future__ import annotations

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from alder.char import liberty
from alder.char.bench import TABLES, ArcResult, CellView, Grid, PinEnergy, StaticResult
from alder.char.libcheck import Fresh, main, rewrite
from alder.char.spice import CharError, Corner
from alder.function import Expr
from alder.liberty import LibertyError

GRID = Grid((0.01, 0.1, 1.0), (0.001, 0.01, 0.1))
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
NAND = CellView("t_nand2", ["Y", "A", "B", "VDD", "VSS"], ["A", "B"], {"Y": Expr("!(A&B)")}, None,
                Path("none.spice"), 4.0)


def arc(pin: str, base: float) -> ArcResult:
    other = "B" if pin == "A" else "A"
    tables, sides = {}, {}
    for k, name in enumerate(TABLES):
        rows = [[base + 100 * k + 10 * s + load for load in range(3)] for s in range(3)]
        tables[name] = rows
        if name in liberty.SLOWEST:
            sides[name] = {(s, load): {other: rows[s][load]} for s in range(3) for load in range(3)}
    return ArcResult("Y", pin, "negative_unate", tables, sides)


def static(base: float) -> StaticResult:
    states = [{"A": a, "B": b} for a in (False, True) for b in (False, True)]
    return StaticResult([(s, base + k) for k, s in enumerate(states)],
                        {"A": base + 0.5, "B": base + 0.6}, {"A": base + 0.7, "B": base + 0.8})


def energy(pin: str, base: float) -> PinEnergy:
    return PinEnergy(pin, [base + s for s in range(3)], [base + 10 + s for s in range(3)])


def committed(arcs=("A", "B")) -> str:
    group = liberty.cell_group(NAND, GRID, static(1.0), [arc(p, 1.0) for p in arcs],
                               [energy("A", 1.0)])
    return liberty.header("t_lib", TYP, GRID, "committed") + group + "}\n"


def fresh(with_static: bool = True) -> dict[str, Fresh]:
    return {"t_nand2": Fresh([arc("A", 5000.0), arc("B", 7000.0)], {"A": energy("A", 3000.0)},
                             static(2000.0) if with_static else None)}


def numbers(library) -> dict[str, str]:
    """Every attribute of every group by its path, as text."""
    found = {}

    def walk(group, path):
        for a in group.attributes:
            found[f"{path}/{a.name}"] = str(a.value)
        for g in group.groups:
            name = g.args[0] if g.args else ""
            when = g.get("related_pin") or g.get("when") or ""
            walk(g, f"{path}/{g.group_name}({name}){when}")

    walk(library, "")
    return found


def test_rewrite_replaces_exactly_the_sampled_values():
    before = numbers(parse_liberty(committed()))
    after = numbers(rewrite(committed(), fresh(), GRID))
    assert before.keys() == after.keys()
    changed = {k for k in before if before[k] != after[k]}
    tables = {k for k in changed if k.endswith("/values")}
    # six tables of each of two arcs, and the two of the pin energy of A
    assert len(tables) == 2 * 6 + 2
    for k in tables:
        rows_before = re.findall(r'"([^"]*)"', before[k])
        rows_after = re.findall(r'"([^"]*)"', after[k])
        cells_before = [row.split(", ") for row in rows_before]
        cells_after = [row.split(", ") for row in rows_after]
        differ = [(r, c) for r in range(len(cells_before)) for c in range(len(cells_before[r]))
                  if cells_before[r][c] != cells_after[r][c]]
        assert differ == ([(1, 1)] if len(rows_before) == 3 else [(0, 1)])
    rest = changed - tables
    assert rest == {k for k in before if k.endswith(("/capacitance", "/rise_capacitance", "/fall_capacitance",
                                                      "/cell_leakage_power"))
                    or ("leakage_power" in k and k.endswith("/value"))}


def test_rewrite_without_static_keeps_capacitance_and_leakage():
    before = numbers(parse_liberty(committed()))
    after = numbers(rewrite(committed(), fresh(with_static=False), GRID))
    assert {k for k in before if before[k] != after[k]} == {k for k in before if k.endswith("/values")
                                                           and before[k] != after[k]}
    assert all(before[k] == after[k] for k in before if "capacitance" in k or "leakage" in k)


def test_a_sampled_committed_value_comes_out_as_the_fresh_one():
    library = rewrite(committed(), fresh(), GRID)
    cell = library.get_groups("cell")[0]
    pin = cell.get_groups("pin", "Y")[0]
    timing = next(t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == "B")
    values = timing.get_groups("cell_fall")[0].get_array("values")
    assert values[1][1] == pytest.approx(arc("B", 7000.0).tables["cell_fall"][1][1])
    assert values[0][0] == pytest.approx(arc("B", 1.0).tables["cell_fall"][0][0])
    a = cell.get_groups("pin", "A")[0]
    assert float(a["rise_capacitance"]) == pytest.approx(2000.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_recorded_side_state_picks_the_fresh_value_in_either_order(order):
    text = committed()
    values = (5.0, 9.0)
    run = fresh()
    for a in run["t_nand2"].arcs:
        a.sides["cell_rise"][(1, 1)] = {"B" if a.pin == "A" else "A": values[order[0]],
                                        "X": values[order[1]]}
    library = rewrite(text, run, GRID)
    pin = library.get_groups("cell")[0].get_groups("pin", "Y")[0]
    timing = next(t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == "A")
    assert timing.get_groups("cell_rise")[0].get_array("values")[1][1] == values[order[0]]


def test_a_committed_library_missing_a_fresh_arc_fails():
    with pytest.raises(CharError, match="cell t_nand2: no arc Y from B, which the fresh run makes"):
        rewrite(committed(arcs=("A",)), fresh(), GRID)


def test_a_committed_arc_the_fresh_run_does_not_make_fails():
    run = fresh()
    run["t_nand2"].arcs = run["t_nand2"].arcs[:1]
    with pytest.raises(CharError, match="cell t_nand2, pin Y, timing from B: the committed arc is not made"):
        rewrite(committed(), run, GRID)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace('"211, 212, 213"', '"211, x212, 213"', 1),
    lambda t: t.replace('"211, 212, 213"', '"211, 212"', 1),
    lambda t: t.replace('index_2 ("0.001, 0.01, 0.1");\n          values ( \\\n            "201',
                        'index_2 ("0.001, 0.02, 0.1");\n          values ( \\\n            "201', 1),
    lambda t: t.replace("cell_fall (", "cell_fell (", 1),
    lambda t: t[: t.rindex("}")],
])
def test_a_garbled_committed_table_fails(garble):
    text = committed()
    bad = garble(text)
    assert bad != text
    with pytest.raises((CharError, LibertyError), match="^the committed Liberty"):
        rewrite(bad, fresh(), GRID)


def test_a_missing_or_unknown_recorded_side_state_fails():
    text = committed()
    with pytest.raises(CharError, match="no alder_slowest_cell_rise"):
        rewrite(re.sub(r'\s*alder_slowest_cell_rise : "[^"]*";', "", text, count=1), fresh(), GRID)
    with pytest.raises(CharError, match="recorded side state 'C' of cell_rise is no move"):
        rewrite(text.replace('alder_slowest_cell_rise : "B";', 'alder_slowest_cell_rise : "C";', 1),
                fresh(), GRID)


def test_a_cell_missing_from_the_committed_library_fails():
    run = fresh()
    run["t_inv"] = run["t_nand2"]
    with pytest.raises(CharError, match="has no cell t_inv"):
        rewrite(committed(), run, GRID)


def test_a_missing_committed_liberty_fails(tmp_path, capsys):
    config = Path(__file__).resolve().parents[1] / "signoff" / "alder.toml"
    code = main(["--config", str(config), "--cells", "alder_slice2f0_1", "--corners", "typ_1p20V_25C",
                 "--lef", "lef/{cell}.lef", "--committed", str(tmp_path / "none_{corner}.lib"),
                 "--out", str(tmp_path / "out_{corner}.lib"), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "no committed Liberty" in capsys.readouterr().err
    assert not list(tmp_path.glob("out_*"))


def test_a_committed_liberty_without_the_decoder_fails_naming_the_slice_arcs(tmp_path, capsys):
    # the slice's select and GC arcs are re-made with the decoder's delays from the committed Liberty
    root = Path(__file__).resolve().parents[1]
    ports = "OP0 OP1 S0 S0B S1 S1B GC OUT VDD VSS"
    (tmp_path / "alder_slice2f0_1.spice").write_text(f".subckt alder_slice2f0_1 {ports}\n.ends\n")
    (tmp_path / "alder_slice2f0_1.lef").write_text("MACRO alder_slice2f0_1\n  SIZE 5.28 BY 3.78 ;\nEND alder_slice2f0_1\n")
    (tmp_path / "alone_typ_1p20V_25C.lib").write_text(
        "library (alone) {\n  cell (alder_slice2f0_1) {\n  }\n}\n")
    code = main(["--config", str(root / "signoff" / "alder.toml"), "--cells", "alder_slice2f0_1",
                 "--corners", "typ_1p20V_25C", "--netlist", str(tmp_path / "{cell}.spice"),
                 "--lef", str(tmp_path / "{cell}.lef"), "--committed", str(tmp_path / "alone_{corner}.lib"),
                 "--out", str(tmp_path / "out_{corner}.lib"), "--work", str(tmp_path / "work")])
    assert code == 1
    assert re.search(r"alder_slice2f0_1 arcs S0, S1, GC at typ_1p20V_25C: .*has no cell alder_gcdec_1",
                     capsys.readouterr().err)
    assert not (tmp_path / "work").exists()
