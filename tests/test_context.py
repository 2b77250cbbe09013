from __future__ import annotations

import os
from pathlib import Path

import pytest

from alder import context
from alder.context import Arc
from alder.word import WordError

ROOT = Path(__file__).resolve().parents[1]
ALDER = ROOT / "tests" / "cases" / "word" / "alder_word.lib"
CORNER = "typ_1p20V_25C"

# the hand-written cases from the driver's output: the slice's GC arc alone for GC, the
# decoder's S1 arc and the slice's S1 arc for SIN where OUT follows SIN's edge, the decoder's
# S0 arc and the slice's S0 arc where OUT takes the other edge, the decoder's GCB arc and the
# slice's GCB arc for GC in a force-1 slice, in ns
EXPECTED = {
    "gc_rise_f0_fall": 0.25,
    "gc_fall_f0_rise": 0.3,
    "sin_fall_f0_fall": 0.15 + 0.18,
    "sin_rise_f0_rise": 0.14 + 0.2,
    "sin_fall_f0_rise": 0.1 + 0.21,
    "sin_rise_f0_fall": 0.08 + 0.19,
    "gc_rise_f1_rise": 0.05 + 0.16,
    "gc_fall_f1_fall": 0.05 + 0.27,
    "sin_fall_f1_fall": 0.15 + 0.19,
    "sin_rise_f1_rise": 0.14 + 0.21,
    "sin_fall_f1_rise": 0.1 + 0.22,
    "sin_rise_f1_fall": 0.08 + 0.2,
}


def kit() -> Path:
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / \
        f"sg13g2_stdcell_{CORNER}.lib"
    assert path.is_file()
    return path


def measures(values: dict[str, dict[str, float]]) -> str:
    lines = []
    for word in context.WORDS.values():
        for arc in word.arcs():
            for i in word.bits(arc):
                lines.append(f"{arc.name}_{word.name}_{i} = {values[word.name][arc.name]:.6g}")
    return "\n".join(lines) + "\n"


def test_committed_deck_is_the_generators():
    assert (ROOT / "benches" / "word_context.sp").read_text() == context.deck()


def test_every_measure_of_the_deck_is_printed_in_ns():
    text = context.deck()
    for name in context.measure_names():
        assert f".meas tran {name} param='t_{name}*1e9'" in text


def test_force0_word_moves_every_out_on_each_edge():
    word = context.WORDS["f0x8buf4"]
    assert [arc.name for arc in word.arcs()] == ["gc_rise_f0_fall", "gc_fall_f0_rise", "sin_fall_f0_fall",
                                                 "sin_rise_f0_rise"]
    assert all(word.bits(arc) == list(range(1, 9)) for arc in word.arcs())


def test_block_words_force1_slices_take_the_other_edge_from_sin():
    word = context.WORDS["blocknor4"]
    force1 = [arc for arc in word.arcs() if arc.force == 1]
    assert [arc.name for arc in force1] == ["gc_rise_f1_rise", "gc_fall_f1_fall", "sin_fall_f1_rise",
                                            "sin_rise_f1_fall"]
    assert all(word.bits(arc) == [9, 10] for arc in force1)


def test_wide_word_holds_gc_and_moves_every_other_out_each_way():
    word = context.WORDS["f0x32nor4"]
    assert [arc.name for arc in word.arcs()] == ["sin_fall_f0_fall", "sin_fall_f0_rise", "sin_rise_f0_rise",
                                                 "sin_rise_f0_fall"]
    assert word.bits(word.arcs()[0]) == list(range(2, 33, 2))
    assert word.bits(word.arcs()[1]) == list(range(1, 33, 2))
    wide = context.deck().split(".subckt word_f0x32nor4")[1].split(".ends")[0]
    assert "xgc GC VSS VDD VSS sg13g2_buf_2" in wide
    assert "cS0 S0 0 28f" in wide and "cgcb" not in wide
    assert "xslice_32 " in wide and "xslice_33 " not in wide
    text = context.script(word, [ALDER], Path("word.v"))
    assert "set_load 0.028 [get_nets {S0 S0B S1 S1B}]" in text
    assert "_from [get_ports GCI]" not in text
    assert "sg13g2_buf_2 drive_gc (.A(1'b0), .X(GC));" in context.verilog(word)


def test_one_force1_slice_holding_op1_at_1_has_no_gc_arc():
    word = context.WORDS["onef1"]
    assert [arc.name for arc in word.arcs()] == ["sin_fall_f1_fall", "sin_rise_f1_rise"]


def test_deck_gates_force1_slices_with_gcb_and_loads_gcb_only_where_they_are():
    text = context.deck()
    block = text.split(".subckt word_blocknor4")[1].split(".ends")[0]
    assert "xslice_9 OP0_9 OP1_9 S0 S0B S1 S1B GCB OUT_9 VDD VSS alder_slice2f1_1" in block
    assert "cgcb GCB 0 7f" in block
    eight = text.split(".subckt word_f0x8buf1")[1].split(".ends")[0]
    assert "cgcb" not in eight and "cgc " not in eight


def test_the_slow_gc_word_carries_its_extra_gc_load_in_both_simulators():
    word = context.WORDS["blockslowgc"]
    block = context.deck().split(".subckt word_blockslowgc")[1].split(".ends")[0]
    assert "cgc GC 0 50f" in block and "xgc GC GCI VDD VSS sg13g2_buf_1" in block
    assert "set_load 0.05 [get_nets GC]" in context.script(word, [ALDER], Path("word.v"))
    assert "[get_nets GC]" not in context.script(context.WORDS["blocknor4"], [ALDER], Path("word.v"))


@pytest.mark.parametrize("name", ["f0x8buf16", "blocknor4", "blockslowgc", "onef1", "f0x32nor4"])
def test_opensta_delay_runs_from_the_drivers_output(tmp_path, name):
    word = context.WORDS[name]
    found = context.parse_sta(word, context.run_sta(word, [kit(), ALDER], tmp_path))
    assert found.keys() == {arc.name for arc in word.arcs()}
    for arc, value in found.items():
        assert value == pytest.approx(EXPECTED[arc], abs=1e-6), arc


def test_script_disables_the_decoders_gc_arcs_to_every_select():
    text = context.script(context.WORDS["onef0"], [ALDER], Path("word.v"))
    for pin in ("S0", "S0B", "S1", "S1B"):
        assert f"set_disable_timing -from GC -to {pin} [get_cells decoder]" in text
    assert "-to GCB" not in text


def test_slowest_out_is_taken_in_either_order():
    word = context.WORDS["blocknor4"]
    arc = Arc("GC", "fall", 1, "fall")
    for nine, ten in ((0.3, 0.31), (0.31, 0.3)):
        delays = {f"{a.name}_{word.name}_{i}": 0.2 for a in word.arcs() for i in word.bits(a)}
        delays[f"{arc.name}_{word.name}_9"] = nine
        delays[f"{arc.name}_{word.name}_10"] = ten
        assert context.slowest(word, delays)[arc.name] == 0.31


def test_missing_out_delay_stops_naming_it():
    word = context.WORDS["onef0"]
    with pytest.raises(WordError, match="gc_rise_f0_fall_onef0_1: no ngspice delay"):
        context.slowest(word, {})


@pytest.mark.parametrize("first, second, worst", [(4.0, 5.01, 5.01), (5.01, 4.0, 5.01)])
def test_case_is_the_largest_optimism_of_its_words_in_either_order(first, second, worst):
    optimism = {name: {"a": -1.0} for name in context.WORDS}
    optimism["onef0"] = {"a": first, "b": -3.0}
    optimism["onef1"] = {"a": second}
    result = context.Result({}, {}, optimism)
    assert result.case_pct("one") == worst
    assert result.case_pct("mixed") == -1.0


def test_report_without_its_end_fails(tmp_path):
    word = context.WORDS["onef1"]
    text = context.run_sta(word, [kit(), ALDER], tmp_path)
    with pytest.raises(WordError, match="report ends inside this arc's report"):
        context.parse_sta(word, text.replace("end of arcs", ""))


def test_report_without_an_arc_stops_naming_it(tmp_path):
    word = context.WORDS["onef1"]
    text = context.run_sta(word, [kit(), ALDER], tmp_path)
    with pytest.raises(WordError, match="sin_rise_f1_rise_onef1: no OpenSTA report"):
        context.parse_sta(word, text.replace("arc sin_rise_f1_rise", "arc something_else"))


def test_path_without_the_drivers_output_fails(tmp_path):
    word = context.WORDS["onef1"]
    text = context.run_sta(word, [kit(), ALDER], tmp_path)
    with pytest.raises(WordError, match="lacks drive_sin/X"):
        context.parse_sta(word, text.replace("drive_sin/X", "drive_sin/Q"))


def test_path_to_an_out_that_the_arc_does_not_move_fails():
    word = context.WORDS["blocknor4"]
    lines = ["Startpoint: GCI (input port)", "Endpoint: OUT_1 (output port)"]
    with pytest.raises(WordError, match="not at an OUT that the arc moves"):
        context._delay(word, Arc("GC", "fall", 1, "fall"), lines)


def test_no_path_fails():
    with pytest.raises(WordError, match="found no path"):
        context._delay(context.WORDS["onef0"], Arc("GC", "rise", 0, "fall"), ["No paths found."])


def test_post_prints_each_case(tmp_path, capsys):
    values = {word.name: {arc.name: EXPECTED[arc.name] * 0.9 for arc in word.arcs()}
              for word in context.WORDS.values()}
    values["onef0"]["sin_rise_f0_rise"] = EXPECTED["sin_rise_f0_rise"] / (1 - 0.0501)
    log = tmp_path / "run.log"
    log.write_text(measures(values))
    result = context.corner_result(log, [kit(), ALDER], tmp_path / "sta")
    context.report(result)
    out = capsys.readouterr().out
    assert "optimism_one_pct = 5.01\n" in out
    assert "optimism_mixed_pct = -11.11\n" in out


def test_missing_log_exits_non_zero(tmp_path, capsys):
    code = context.main(["post", "--corner", CORNER, "--log", str(tmp_path / "run.log"), "--work",
                         str(tmp_path / "sta"), "--root", str(ROOT)])
    assert code == 1
    assert "log is missing" in capsys.readouterr().err


def test_failed_measure_exits_non_zero_naming_it(tmp_path, capsys):
    values = {word.name: {arc.name: 0.3 for arc in word.arcs()} for word in context.WORDS.values()}
    text = measures(values).replace("gc_fall_f1_fall_blocknor4_10 = 0.3",
                                    "gc_fall_f1_fall_blocknor4_10 = failed")
    log = tmp_path / "run.log"
    log.write_text(text)
    code = context.main(["post", "--corner", CORNER, "--log", str(log), "--work", str(tmp_path / "sta"),
                         "--root", str(ROOT)])
    assert code == 1
    assert "gc_fall_f1_fall_blocknor4_10: ngspice measure failed" in capsys.readouterr().err
