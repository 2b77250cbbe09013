from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from alder import liberty, word
from alder.word import WordError

CASES = Path(__file__).resolve().parent / "cases" / "word"
KIT = CASES / "kit_word.lib"
ALDER = CASES / "alder_word.lib"
ALDER_NO_GC_ARC = CASES / "alder_word_no_gc_arc.lib"
ALDER_NO_GCB_ARC = CASES / "alder_word_no_gcb_arc.lib"
# as the committed Liberty stands until alder_slice2f1_1 is characterised
ALDER_FORCE0 = CASES / "alder_word_force0.lib"
CORNER = "typ_1p20V_25C"
FORCE0 = word.WORDS["alder8"]
FORCE1 = word.WORDS["alder8f1"]
BLOCK = word.WORDS["alder8block"]
GCBMAX = word.GCBMAX
GCBMAX_LOG = CASES / "gcbmax_run.log"
ROOT = Path(__file__).resolve().parents[1]

# the hand-written cases: inv_1 driver, then decoder S1 and slice S1 -> OUT for SIN, slice
# GC -> OUT for GC (the decoder's GC arcs to the selects are disabled), in ns
STA = {"sin_out_rise": 0.04 + 0.14 + 0.2, "sin_out_fall": 0.03 + 0.15 + 0.18,
       "gc_out_fall": 0.04 + 0.25, "gc_out_rise": 0.03 + 0.3}
NGSPICE = {"sin_out_rise": 0.4, "sin_out_fall": 0.3, "gc_out_fall": 0.3, "gc_out_rise": 0.35}
KIT_NGSPICE = {"nor4": {"sin_out_rise": 0.25, "sin_out_fall": 0.25, "gc_out_fall": 0.2, "gc_out_rise": 0.25},
               "inv1": {"sin_out_rise": 0.24, "sin_out_fall": 0.26, "gc_out_fall": 0.2, "gc_out_rise": 0.25}}
# the force-1 word: SIN rising lowers the far OUT through the decoder's S0 and the slice's
# S0; GC goes through the decoder's GCB and the slice's GCB arc
STA_F1 = {"sin_out_fall": 0.04 + 0.08 + 0.2, "sin_out_rise": 0.03 + 0.1 + 0.22,
          "gc_out_rise": 0.04 + 0.05 + 0.16, "gc_out_fall": 0.03 + 0.05 + 0.27}
NGSPICE_F1 = {"sin_out_fall": 0.3, "sin_out_rise": 0.28, "gc_out_rise": 0.24, "gc_out_fall": 0.4}
KIT_F1_NGSPICE = {"nor4": {"sin_out_fall": 0.26, "sin_out_rise": 0.27, "gc_out_rise": 0.15, "gc_out_fall": 0.2},
                  "inv1": {"sin_out_fall": 0.25, "sin_out_rise": 0.26, "gc_out_rise": 0.15, "gc_out_fall": 0.19}}
FORCE1_MEASURES = [name for name in word.measure_names() if "f1_" in name]


@pytest.fixture(scope="module")
def report(tmp_path_factory) -> str:
    return word.run_sta(FORCE0, [KIT, ALDER], tmp_path_factory.mktemp("sta"))


@pytest.fixture(scope="module")
def report_f1(tmp_path_factory) -> str:
    return word.run_sta(FORCE1, [KIT, ALDER], tmp_path_factory.mktemp("sta_f1"))


def with_gc_arc(folder: Path, rise: float, fall: float) -> Path:
    text = ALDER.read_text()
    arc = 'related_pin : "GC";\n        timing_sense : negative_unate;\n        cell_rise (scalar) { values ("0.3"); }'
    assert text.count(arc) == 1 and text.count('cell_fall (scalar) { values ("0.25"); }') == 1
    text = text.replace(arc, arc.replace("0.3", str(rise))).replace('values ("0.25")', f'values ("{fall}")')
    path = folder / "alder_word_gc_arc.lib"
    path.write_text(text)
    return path


def test_opensta_reads_each_arc_from_the_drivers_input(report):
    assert word.parse_sta(FORCE0, report) == pytest.approx(STA, abs=1e-6)


def test_opensta_times_the_force1_word_through_gcb(report_f1):
    assert word.parse_sta(FORCE1, report_f1) == pytest.approx(STA_F1, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(0.45, 0.4), (0.05, 0.04)])
def test_gc_path_is_the_slices_gc_arc_alone(tmp_path, rise, fall):
    # at 0.05 and 0.04 ns a path through the decoder's S1 (0.12 and 0.105 ns, then the
    # slice's S1 table) would be later, were the decoder's GC arcs not disabled
    found = word.parse_sta(FORCE0, word.run_sta(FORCE0, [KIT, with_gc_arc(tmp_path, rise, fall)], tmp_path))
    assert found["gc_out_rise"] == pytest.approx(0.03 + rise, abs=1e-6)
    assert found["gc_out_fall"] == pytest.approx(0.04 + fall, abs=1e-6)


@pytest.mark.parametrize("timed", [FORCE0, FORCE1, BLOCK, GCBMAX])
def test_script_disables_the_decoders_gc_arcs_to_every_select_and_keeps_gcb(timed):
    text = word.script(timed, [KIT, ALDER], Path("word.v"))
    for pin in ("S0", "S0B", "S1", "S1B"):
        assert f"set_disable_timing -from GC -to {pin} [get_cells decoder]" in text
    assert "-to GCB" not in text
    assert text.index("set_disable_timing") > text.index("link_design word")


@pytest.mark.parametrize("timed, gate", [(FORCE0, "GC"), (FORCE1, "GCB")])
def test_the_gating_net_carries_the_wire_like_the_selects(timed, gate):
    text = word.script(timed, [KIT, ALDER], Path("word.v"))
    assert f"set_load 0.00714367 [get_nets {{S0 S0B S1 S1B {gate}}}]" in text


def test_the_block_words_selects_and_gcb_run_on_to_the_force1_slices():
    text = word.script(BLOCK, [KIT, ALDER], Path("word.v"))
    assert "set_load 0.00892959 [get_nets {S0 S0B S1 S1B}]" in text
    assert "set_load 0.00714367 [get_nets GC]" in text
    assert "set_load 0.00892959 [get_nets GCB]" in text


def test_gcbmax_word_carries_gcbs_max_capacitance_alone():
    text = word.script(GCBMAX, [KIT, ALDER], Path("word.v"))
    assert "set_load 0.00714367 [get_nets {S0 S0B S1 S1B}]" in text
    assert "set_load 0.3 [get_nets GCB]" in text


def test_block_netlist_adds_two_force1_slices_on_the_selects_and_gcb():
    text = word.verilog(BLOCK)
    assert text.count("alder_slice2f0_1 slice_") == 8 and text.count("alder_slice2f1_1 slice_") == 2
    assert "alder_slice2f1_1 slice_9 " in text and "alder_slice2f1_1 slice_10 " in text
    assert text.count(".GCB(GCB)") == 3 and text.count(".GC(GC)") == 9
    assert "sg13g2_nand4_1 drive_OP0_8 " in text and "sg13g2_nor4_1 drive_OP1_8 " in text


def test_opensta_times_the_loaded_words_far_force0_out(tmp_path):
    for timed in (BLOCK, GCBMAX):
        found = word.parse_sta(timed, word.run_sta(timed, [KIT, ALDER], tmp_path / timed.name))
        assert found == pytest.approx(STA, abs=1e-6)


def test_deck_and_word_put_the_liberty_max_capacitance_of_gcb_on_gcb():
    # the gcbmax word is the largest GCB load that the committed Liberty allows
    deck = (ROOT / "benches" / "word_gcbmax.sp").read_text()
    assert ".param tramp=0.161n cload=0.0234p cgcbmax=0.3p\n" in deck and GCBMAX.gcb_pf == 0.3
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        cells = liberty.cells(liberty.read_liberty(ROOT / "lib" / f"alder_{corner}.lib"))
        pin = liberty.pins(cells["alder_gcdec_1"])["GCB"]
        assert float(pin.attributes["max_capacitance"]) == GCBMAX.gcb_pf


def test_force1_netlist_gates_every_slice_with_gcb_and_holds_the_far_slice_at_op0():
    text = word.verilog(FORCE1)
    assert text.count("alder_slice2f1_1 slice_") == 8 and "alder_slice2f0_1" not in text
    assert text.count(".GCB(GCB)") == 9 and ".GC(GC)" in text
    assert "sg13g2_nor4_1 drive_OP0_8 " in text and "sg13g2_nand4_1 drive_OP1_8 " in text
    assert "sg13g2_nand4_1 drive_OP0_7 " in text and "sg13g2_nor4_1 drive_OP1_7 " in text


def test_force0_netlist_holds_the_far_slice_at_op1():
    text = word.verilog(FORCE0)
    assert text.count("alder_slice2f0_1 slice_") == 8 and text.count(".GC(GC)") == 9
    assert "sg13g2_nand4_1 drive_OP0_8 " in text and "sg13g2_nor4_1 drive_OP1_8 " in text


def test_ngspice_log_gives_each_words_far_delay():
    found = word.parse_ngspice((CASES / "run.log").read_text())
    assert len(found) == 52
    assert found["gc_out_rise_alder4_inv1_bit8"] == pytest.approx(0.28)
    delays = word.word_delays(found)
    assert word.timed_delays(FORCE0, delays) == pytest.approx(NGSPICE)
    assert word.timed_delays(FORCE1, delays) == pytest.approx(NGSPICE_F1)
    for kit, values in (("kit", KIT_NGSPICE), ("kitf1", KIT_F1_NGSPICE)):
        for drivers, arcs in values.items():
            for arc, delay in arcs.items():
                assert delays[f"{arc}_{kit}_{drivers}"] == pytest.approx(delay)


@pytest.mark.parametrize("bit4, bit8", [(0.33, 0.34), (0.34, 0.33)])
def test_a_word_with_two_far_bits_takes_the_slower_in_either_order(bit4, bit8):
    found = word.parse_ngspice((CASES / "run.log").read_text())
    found.update({"sin_out_rise_alder4_nor4_bit4": bit4, "sin_out_rise_alder4_nor4_bit8": bit8})
    assert word.word_delays(found)["sin_out_rise_alder4_nor4"] == 0.34


def test_missing_far_bit_stops_naming_it():
    found = word.parse_ngspice((CASES / "run.log").read_text())
    del found["gc_out_fall_alder4_inv1_bit4"]
    with pytest.raises(WordError, match="^gc_out_fall_alder4_inv1_bit4: no ngspice delay"):
        word.word_delays(found)


def test_gap_is_relative_to_ngspice():
    pct = word.gaps(word.FORCE0.arcs, STA, NGSPICE)
    assert pct["sin_out_rise"] == pytest.approx(5.0)
    assert pct["sin_out_fall"] == pytest.approx(20.0)
    # OpenSTA under ngspice counts as much as over it
    assert pct["gc_out_fall"] == pytest.approx(100 * 0.01 / 0.3)
    assert pct["gc_out_rise"] == pytest.approx(100 * 0.02 / 0.35)


@pytest.mark.parametrize("pct", [
    {"sin_out_rise": 9.9, "sin_out_fall": 10.1, "gc_out_fall": 2.0, "gc_out_rise": 0.0},
    {"sin_out_rise": 10.1, "sin_out_fall": 9.9, "gc_out_fall": 0.0, "gc_out_rise": 2.0},
])
def test_word_gap_is_the_largest_arc_in_either_order(pct):
    assert word.Gap({}, {}, {"alder8": pct}, {}, {}, {}).worst_pct == 10.1


@pytest.mark.parametrize("force0, force1, worst", [
    (10.1, 9.9, 10.1),
    (9.9, 10.1, 10.1),
])
@pytest.mark.parametrize("order", [("alder8", "alder8f1"), ("alder8f1", "alder8")])
def test_gap_is_the_largest_over_both_words_in_either_order(force0, force1, worst, order):
    by_word = {"alder8": {"sin_out_rise": force0, "gc_out_fall": 1.0},
               "alder8f1": {"sin_out_fall": 2.0, "gc_out_rise": force1}}
    gap = word.Gap({}, {}, {name: by_word[name] for name in order}, {}, {}, {})
    assert gap.worst_pct == worst
    assert gap.word_pct("alder8") == force0 and gap.word_pct("alder8f1") == force1


def test_gap_without_a_word_fails():
    with pytest.raises(WordError, match="no word's gap"):
        word.Gap({}, {}, {}, {}, {}, {}).worst_pct


def test_optimism_is_above_zero_where_opensta_is_faster():
    pct = word.optimism(word.FORCE0.arcs, STA, NGSPICE)
    assert pct["sin_out_rise"] == pytest.approx(5.0)
    assert pct["sin_out_fall"] == pytest.approx(-20.0)
    assert pct["gc_out_fall"] == pytest.approx(100 * 0.01 / 0.3)


def test_optimism_just_past_five_percent_is_printed_past_it():
    ngspice = dict(STA, gc_out_rise=STA["gc_out_rise"] / 0.9499)
    assert word.optimism(word.FORCE0.arcs, STA, ngspice)["gc_out_rise"] == pytest.approx(5.01, abs=0.005)


@pytest.mark.parametrize("fall, rise, worst", [(5.1, 4.9, 5.1), (4.9, 5.1, 5.1), (-3.0, -1.0, -1.0)])
def test_word_optimism_is_the_largest_arc_in_either_order(fall, rise, worst):
    arcs = {"sin_out_rise": -8.0, "gc_out_fall": fall, "gc_out_rise": rise, "sin_out_fall": -9.0}
    gap = word.Gap({}, {}, {}, {}, {}, {"alder8block": arcs})
    assert gap.word_optimism_pct("alder8block") == worst


def test_word_optimism_without_the_word_fails():
    with pytest.raises(WordError, match="alder8block: no optimism"):
        word.Gap({}, {}, {}, {}, {}, {}).word_optimism_pct("alder8block")


@pytest.mark.parametrize("low, high", [(0.0099, 0.9901), (-0.0099, 1.0099), (0.0, 1.0)])
def test_gcb_settled_within_one_percent_of_each_rail(low, high):
    assert word.settled(f"gcb_low = {low}\ngcb_high = {high}\n") == {"gcb_low": low, "gcb_high": high}


@pytest.mark.parametrize("low, high, name", [(0.0101, 1.0, "gcb_low"), (-0.0101, 1.0, "gcb_low"),
                                             (0.0, 0.9899, "gcb_high"), (0.0, 1.0101, "gcb_high")])
def test_gcb_just_past_one_percent_of_its_rail_has_not_settled(low, high, name):
    with pytest.raises(WordError, match=f"^{name}: GCB at .* had not settled"):
        word.settled(f"gcb_low = {low}\ngcb_high = {high}\n")


@pytest.mark.parametrize("text, name", [("gcb_high = 1.0\n", "gcb_low"), ("gcb_low = 0.0\n", "gcb_high"),
                                        ("gcb_low = failed\ngcb_high = 1.0\n", "gcb_low"),
                                        ("gcb_low = 0.0\ngcb_low = 0.0\ngcb_high = 1.0\n", "gcb_low")])
def test_missing_or_garbled_gcb_level_fails_naming_it(text, name):
    with pytest.raises(WordError, match=f"^{name}: "):
        word.settled(text)


def test_gcbmax_post_prints_the_optimism_of_each_arc(tmp_path, monkeypatch, capsys):
    root = signoff_run(tmp_path, monkeypatch, GCBMAX_LOG)
    assert word.main(["gcbmax", "--root", str(root)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["optimism_gc_out_rise_alder8gcbmax_pct"]) == pytest.approx(100 * 0.07 / 0.4)
    assert float(printed["optimism_sin_out_fall_alder8gcbmax_pct"]) == pytest.approx(-20.0)
    assert float(printed["optimism_alder8gcbmax_pct"]) == pytest.approx(100 * 0.07 / 0.4)
    assert float(printed["liberty_gc_out_fall_alder8gcbmax"]) == pytest.approx(0.29)


def test_gcbmax_post_on_an_unsettled_gcb_exits_non_zero(tmp_path, monkeypatch, capsys):
    log = tmp_path / "unsettled.log"
    log.write_text(GCBMAX_LOG.read_text().replace("gcb_low             =  1.00000e-03",
                                                  "gcb_low             =  2.00000e-02"))
    root = signoff_run(tmp_path, monkeypatch, log)
    assert word.main(["gcbmax", "--root", str(root)]) == 1
    captured = capsys.readouterr()
    assert "optimism" not in captured.out and "gcb_low" in captured.err


def test_gcbmax_post_without_a_measure_exits_non_zero_naming_it(tmp_path, monkeypatch, capsys):
    log = tmp_path / "missing.log"
    log.write_text("\n".join(l for l in GCBMAX_LOG.read_text().splitlines()
                             if not l.startswith("gc_out_rise_alder8gcbmax_nor4")))
    root = signoff_run(tmp_path, monkeypatch, log)
    assert word.main(["gcbmax", "--root", str(root)]) == 1
    assert "gc_out_rise_alder8gcbmax_nor4: no ngspice measure" in capsys.readouterr().err


def test_missing_opensta_delay_stops_the_optimism_naming_the_arc():
    with pytest.raises(WordError, match="^gc_out_rise: no OpenSTA delay"):
        word.optimism(word.FORCE0.arcs, {k: v for k, v in STA.items() if k != "gc_out_rise"}, NGSPICE)


def test_missing_opensta_path_stops_naming_the_arc(tmp_path):
    # a slice without a GC arc leaves GC no path, the decoder's GC arcs being disabled
    with pytest.raises(WordError, match="^gc_out_fall_alder8: OpenSTA found no path"):
        word.parse_sta(FORCE0, word.run_sta(FORCE0, [KIT, ALDER_NO_GC_ARC], tmp_path))


def test_force1_slice_without_its_gcb_arc_leaves_gc_no_path(tmp_path):
    with pytest.raises(WordError, match="^gc_out_rise_alder8f1: OpenSTA found no path"):
        word.parse_sta(FORCE1, word.run_sta(FORCE1, [KIT, ALDER_NO_GCB_ARC], tmp_path))


def test_liberty_without_the_force1_slice_stops_naming_it(tmp_path):
    assert word.parse_sta(FORCE0, word.run_sta(FORCE0, [KIT, ALDER_FORCE0], tmp_path / "f0")) == pytest.approx(STA)
    with pytest.raises(WordError, match="^alder8f1: OpenSTA failed: .*alder_slice2f1_1"):
        word.run_sta(FORCE1, [KIT, ALDER_FORCE0], tmp_path / "f1")


def test_failed_ngspice_measure_stops_naming_it():
    with pytest.raises(WordError, match="^sin_out_fall_alder8_nor4: ngspice measure failed"):
        word.parse_ngspice((CASES / "run_failed.log").read_text())


@pytest.mark.parametrize("name", ["gc_out_rise_alder8_nor4", "sin_out_fall_kit_inv1", "gc_out_fall_kit_nor4",
                                  "sin_out_rise_alder4_nor4_bit8", "gc_out_fall_alder8block_nor4"]
                         + FORCE1_MEASURES)
def test_absent_ngspice_measure_stops_naming_it(name):
    text = "\n".join(l for l in (CASES / "run.log").read_text().splitlines() if not l.startswith(f"{name} "))
    with pytest.raises(WordError, match=f"^{name}: no ngspice measure"):
        word.parse_ngspice(text)


@pytest.mark.parametrize("value", ["0", "-1e-10", "1e400"])
def test_a_delay_that_is_not_positive_and_finite_stops_naming_it(value):
    text = f"tpd_sin_out_rise = {value}\n"
    with pytest.raises(WordError, match="^tpd_sin_out_rise: ngspice delay .* is not positive and finite"):
        word.read_delays(text, {"tpd_sin_out_rise": "SIN to OUT"})


def hand_measures() -> dict[str, float]:
    return word.word_delays(word.parse_ngspice((CASES / "run.log").read_text()))


def test_alder_slower_than_the_kit_is_positive_and_faster_negative():
    pct = word.against_kit(hand_measures())
    assert pct["sin_out_rise_vs_kit_alder8_nor4_pct"] == pytest.approx(100 * (0.4 - 0.25) / 0.25)
    assert pct["sin_out_fall_vs_kit_alder4_inv1_pct"] == pytest.approx(100 * (0.25 - 0.26) / 0.26)
    assert pct["sin_out_fall_vs_kit_alder4_inv1_pct"] < 0


@pytest.mark.parametrize("rise, fall, worst", [(0.30, 0.26, 20.0), (0.26, 0.30, 20.0), (0.24, 0.20, 0.0)])
def test_worst_against_the_kit_is_the_largest_arc_in_either_order(rise, fall, worst):
    measures = hand_measures()
    measures.update({"sin_out_rise_alder4_nor4": rise, "sin_out_fall_alder4_nor4": fall,
                     "gc_out_fall_alder4_nor4": 0.2, "gc_out_rise_alder4_nor4": 0.25})
    measures.update({"sin_out_rise_kit_nor4": 0.25, "sin_out_fall_kit_nor4": 0.25})
    pct = word.against_kit(measures)
    assert pct["worst_vs_kit_alder4_nor4_pct"] == pytest.approx(worst)


def test_force1_word_is_held_against_the_kits_force1_word():
    pct = word.against_kit(hand_measures())
    assert pct["sin_out_fall_vs_kit_alder8f1_nor4_pct"] == pytest.approx(100 * (0.3 - 0.26) / 0.26)
    assert pct["sin_out_rise_vs_kit_alder8f1_inv1_pct"] == pytest.approx(100 * (0.27 - 0.26) / 0.26)
    assert pct["worst_vs_kit_alder8f1_nor4_pct"] == pytest.approx(100 * (0.4 - 0.2) / 0.2)
    assert pct["worst_vs_kit_alder8f1_inv1_pct"] == pytest.approx(100 * (0.38 - 0.19) / 0.19)


@pytest.mark.parametrize("name", ["gc_out_rise_kit_inv1", "gc_out_fall_kitf1_nor4", "sin_out_fall_kitf1_inv1"])
def test_missing_kit_delay_stops_naming_it(name):
    measures = hand_measures()
    del measures[name]
    with pytest.raises(WordError, match=f"^{name}: no ngspice delay"):
        word.against_kit(measures)


def test_missing_force1_delay_stops_the_gap_naming_it():
    measures = hand_measures()
    del measures["gc_out_fall_alder8f1_nor4"]
    with pytest.raises(WordError, match="^gc_out_fall_alder8f1_nor4: no ngspice delay"):
        word.timed_delays(FORCE1, measures)


@pytest.mark.parametrize("gaps, worst", [
    ({"typ_1p20V_25C": 4.0, "slow_1p08V_125C": 12.5, "fast_1p32V_m40C": 3.0}, "slow_1p08V_125C"),
    ({"fast_1p32V_m40C": 3.0, "slow_1p08V_125C": 12.5, "typ_1p20V_25C": 4.0}, "slow_1p08V_125C"),
    ({"typ_1p20V_25C": 9.0, "slow_1p08V_125C": 2.0, "fast_1p32V_m40C": 8.9}, "typ_1p20V_25C"),
    ({"fast_1p32V_m40C": 8.9, "slow_1p08V_125C": 2.0, "typ_1p20V_25C": 9.0}, "typ_1p20V_25C"),
])
def test_worst_corner_is_the_largest_gap_in_either_order(gaps, worst):
    assert word.worst_corner(gaps) == (worst, gaps[worst])


def test_unreadable_corner_gap_fails():
    with pytest.raises(WordError, match="slow_1p08V_125C"):
        word.worst_corner({"typ_1p20V_25C": 4.0, "slow_1p08V_125C": float("nan")})


@pytest.mark.parametrize("old, new, arc", [
    ("0.380000   data arrival time", "0.38x000   data arrival time", "sin_out_rise"),
    ("0.380000   data arrival time", "", "sin_out_rise"),
    ("^ slice_8/OUT (alder_slice2f0_1)", "^ slice_7/OUT (alder_slice2f0_1)", "sin_out_rise"),
    ("^ drive_sin/Y (sg13g2_inv_1)", "^ SIN (in)", "sin_out_rise"),
    ("Startpoint: SINN (input port)", "Startpoint: GCN (input port)", "sin_out_rise"),
    ("arc gc_out_fall", "arc gc_out_fal", "gc_out_fall"),
    ("end of arcs", "", "gc_out_rise"),
])
def test_garbled_opensta_report_fails_naming_the_arc(report, old, new, arc):
    assert old in report
    with pytest.raises(WordError, match=f"^{arc}_alder8: "):
        word.parse_sta(FORCE0, report.replace(old, new, 1))


@pytest.mark.parametrize("old, new, arc", [
    ("v slice_8/OUT (alder_slice2f1_1)", "v slice_8/OUT (alder_slice2f0_1)", "sin_out_fall"),
    ("^ drive_gc/Y (sg13g2_inv_1)", "^ GC (in)", "gc_out_rise"),
    ("arc gc_out_fall", "arc gc_out_rise", "gc_out_rise"),
    ("end of arcs", "", "gc_out_fall"),
])
def test_garbled_force1_report_fails_naming_the_arc(report_f1, old, new, arc):
    assert old in report_f1
    with pytest.raises(WordError, match=f"^{arc}_alder8f1: "):
        word.parse_sta(FORCE1, report_f1.replace(old, new, 1))


def test_force0_report_is_no_force1_report(report):
    with pytest.raises(WordError, match="^sin_out_fall_alder8f1: "):
        word.parse_sta(FORCE1, report)


def test_empty_opensta_report_fails():
    with pytest.raises(WordError, match="no arc in the OpenSTA report"):
        word.parse_sta(FORCE0, "")


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(WordError, match="not on PATH"):
        word.run_sta(FORCE0, [KIT, ALDER], tmp_path)


def test_missing_decoder_in_liberty_fails(tmp_path):
    # OpenSTA links an unknown cell as a black box with only a warning
    with pytest.raises(WordError, match="OpenSTA failed: Warning"):
        word.run_sta(FORCE0, [KIT], tmp_path)


def signoff_run(tmp_path, monkeypatch, log: Path, alder: Path = ALDER) -> Path:
    """A project root and kit with the hand-written Liberty, and a run folder as sign-off leaves it."""
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    kit.mkdir(parents=True)
    shutil.copy(KIT, kit / f"sg13g2_stdcell_{CORNER}.lib")
    (tmp_path / "root" / "lib").mkdir(parents=True)
    shutil.copy(alder, tmp_path / "root" / "lib" / f"alder_{CORNER}.lib")
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(log, run / "run.log")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    return tmp_path / "root"


def test_post_prints_the_largest_gap_and_the_kit_comparison(tmp_path, monkeypatch, capsys):
    root = signoff_run(tmp_path, monkeypatch, CASES / "run.log")
    assert word.main(["gap", "--root", str(root)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gap_alder8_pct"]) == pytest.approx(20.0)
    assert float(printed["gap_alder8f1_pct"]) == pytest.approx(25.0)
    assert float(printed["gap_pct"]) == pytest.approx(25.0)
    assert float(printed["liberty_gc_out_fall_alder8"]) == pytest.approx(0.29)
    assert float(printed["liberty_gc_out_rise_alder8f1"]) == pytest.approx(0.25)
    assert float(printed["gap_gc_out_fall_alder8f1_pct"]) == pytest.approx(12.5)
    assert float(printed["gc_out_fall_vs_kit_alder8_inv1_pct"]) == pytest.approx(55.0)
    assert float(printed["gc_out_rise_vs_kit_alder8f1_nor4_pct"]) == pytest.approx(60.0)
    assert float(printed["sin_out_rise_alder4_nor4"]) == pytest.approx(0.34)
    assert float(printed["sin_out_fall_alder4_nor4"]) == pytest.approx(0.26)
    assert len([name for name in printed if "_vs_kit_" in name]) == 3 * 2 * 5
    assert float(printed["optimism_gc_out_fall_alder8block_pct"]) == pytest.approx(100 * 0.03 / 0.32)
    assert float(printed["optimism_alder8block_pct"]) == pytest.approx(100 * 0.03 / 0.32)
    assert "optimism_alder8gcbmax_pct" not in printed


def test_post_with_a_failed_measure_exits_non_zero_naming_it(tmp_path, monkeypatch, capsys):
    root = signoff_run(tmp_path, monkeypatch, CASES / "run_failed.log")
    assert word.main(["gap", "--root", str(root)]) == 1
    captured = capsys.readouterr()
    assert "gap_pct" not in captured.out
    assert "sin_out_fall_alder8_nor4" in captured.err


def test_post_on_a_liberty_without_the_force1_slice_exits_non_zero_naming_it(tmp_path, monkeypatch, capsys):
    root = signoff_run(tmp_path, monkeypatch, CASES / "run.log", ALDER_FORCE0)
    assert word.main(["gap", "--root", str(root)]) == 1
    captured = capsys.readouterr()
    assert "gap_pct" not in captured.out
    assert "alder_slice2f1_1" in captured.err
