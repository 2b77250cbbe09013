from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from alder import word
from alder.word import WordError

CASES = Path(__file__).resolve().parent / "cases" / "word"
KIT = CASES / "kit_word.lib"
ALDER = CASES / "alder_word.lib"
ALDER_NO_GC_ARC = CASES / "alder_word_no_gc_arc.lib"
CORNER = "typ_1p20V_25C"

# the hand-written cases: decoder S1 plus slice S1 -> OUT, in ns
STA = {"sin_out_rise": 0.14 + 0.2, "sin_out_fall": 0.15 + 0.18,
       "gc_out_fall": 0.105 + 0.18, "gc_out_rise": 0.12 + 0.2}
NGSPICE = {"sin_out_rise": 0.4, "sin_out_fall": 0.3, "gc_out_fall": 0.3, "gc_out_rise": 0.32}


@pytest.fixture(scope="module")
def report(tmp_path_factory) -> str:
    return word.run_sta([KIT, ALDER], tmp_path_factory.mktemp("sta"))


def test_opensta_reads_each_arc_through_the_far_slice(report):
    assert word.parse_sta(report) == pytest.approx(STA, abs=1e-6)


def test_ngspice_log_gives_each_far_slice_delay():
    assert word.parse_ngspice((CASES / "run.log").read_text()) == pytest.approx(NGSPICE)


def test_gap_is_relative_to_ngspice():
    pct = word.gaps(STA, NGSPICE)
    assert pct["sin_out_rise"] == pytest.approx(15.0)
    assert pct["sin_out_fall"] == pytest.approx(10.0)
    assert pct["gc_out_fall"] == pytest.approx(5.0)
    assert pct["gc_out_rise"] == pytest.approx(0.0)


def test_missing_opensta_path_stops_naming_the_arc(tmp_path):
    with pytest.raises(WordError, match="^gc_out_fall: OpenSTA found no path"):
        word.parse_sta(word.run_sta([KIT, ALDER_NO_GC_ARC], tmp_path))


def test_failed_ngspice_measure_stops_naming_the_arc():
    with pytest.raises(WordError, match="^sin_out_fall: ngspice measure failed"):
        word.parse_ngspice((CASES / "run_failed.log").read_text())


def test_absent_ngspice_measure_stops_naming_the_arc():
    text = "\n".join(l for l in (CASES / "run.log").read_text().splitlines()
                     if not l.startswith("gc_out_rise "))
    with pytest.raises(WordError, match="^gc_out_rise: no ngspice measure"):
        word.parse_ngspice(text)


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
    ("0.340000   data arrival time", "0.34x000   data arrival time", "sin_out_rise"),
    ("0.340000   data arrival time", "", "sin_out_rise"),
    ("^ slice_8/OUT (alder_slice2f0_1)", "^ slice_7/OUT (alder_slice2f0_1)", "sin_out_rise"),
    ("Startpoint: SIN (input port)", "Startpoint: GC (input port)", "sin_out_rise"),
    ("end of arcs", "", "gc_out_rise"),
])
def test_garbled_opensta_report_fails_naming_the_arc(report, old, new, arc):
    assert old in report
    with pytest.raises(WordError, match=f"^{arc}: "):
        word.parse_sta(report.replace(old, new, 1))


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(WordError, match="not on PATH"):
        word.run_sta([KIT, ALDER], tmp_path)


def test_missing_decoder_in_liberty_fails(tmp_path):
    # OpenSTA links an unknown cell as a black box with only a warning
    with pytest.raises(WordError, match="OpenSTA failed: Warning"):
        word.run_sta([KIT], tmp_path)


def signoff_run(tmp_path, monkeypatch, log: Path) -> Path:
    """A project root and kit with the hand-written Liberty, and a run folder as sign-off leaves it."""
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    kit.mkdir(parents=True)
    shutil.copy(KIT, kit / f"sg13g2_stdcell_{CORNER}.lib")
    (tmp_path / "root" / "lib").mkdir(parents=True)
    shutil.copy(ALDER, tmp_path / "root" / "lib" / f"alder_{CORNER}.lib")
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(log, run / "run.log")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    return tmp_path / "root"


def test_post_prints_the_largest_gap(tmp_path, monkeypatch, capsys):
    root = signoff_run(tmp_path, monkeypatch, CASES / "run.log")
    assert word.main(["gap", "--root", str(root)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gap_pct"]) == pytest.approx(15.0)
    assert float(printed["liberty_gc_out_fall"]) == pytest.approx(0.285)


def test_post_with_a_failed_measure_exits_non_zero_naming_the_arc(tmp_path, monkeypatch, capsys):
    root = signoff_run(tmp_path, monkeypatch, CASES / "run_failed.log")
    assert word.main(["gap", "--root", str(root)]) == 1
    captured = capsys.readouterr()
    assert "gap_pct" not in captured.out
    assert "sin_out_fall" in captured.err
