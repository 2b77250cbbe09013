from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

from alder import block
from alder.block import BlockError

ROOT = Path(__file__).resolve().parent.parent
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"

REPORT = """\
master sg13g2_mux2_1 3
master alder_slice2f0_1 8
master alder_mux2f0_1x 1
core_um2 7762.003
utilisation 0.5220
[INFO ANT-0002] Found 0 net violations.
"""


@pytest.mark.parametrize("cut", ["core_um2", "utilisation", "ANT-0002"])
def test_report_without_a_figure_fails(cut):
    text = "\n".join(line for line in REPORT.splitlines() if cut not in line)
    with pytest.raises(BlockError, match="has no"):
        block.read_report(text)


def test_garbled_master_line_fails():
    with pytest.raises(BlockError, match="cannot read"):
        block.read_report(REPORT.replace("master alder_slice2f0_1 8", "master alder_slice2f0_1 eight"))


def test_missing_database_fails(tmp_path):
    with pytest.raises(BlockError, match="no block database"):
        block.run_report(tmp_path / "6_final.odb")


def test_openroad_lists_the_masters_of_a_placed_design():
    # the antenna case: one alder_slice2f0_1 on a long Metal2 run
    lefs = [KIT_LEF / "sg13g2_tech.lef", KIT_LEF / "sg13g2_stdcell.lef", ROOT / "lef" / "alder_slice2f0_1.lef"]
    report = block.run_report(ROOT / "tests" / "cases" / "antenna" / "gc_long_metal2.def", lefs)
    assert report["masters"] == {"alder_slice2f0_1": 1}
    assert report["antenna_nets"] == 1


def test_route_log_gives_the_last_violation_count(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert block.route_violations(log) == 0
    log.write_text("[INFO DRT-0199]   Number of violations = 3.\n")
    assert block.route_violations(log) == 3
    log.write_text("routing finished\n")
    with pytest.raises(BlockError, match="no violation count"):
        block.route_violations(log)
    with pytest.raises(BlockError, match="no detailed-route log"):
        block.route_violations(tmp_path / "missing.log")


def test_metrics_give_each_slack_and_fail_without_it(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({block.SETUP: 1.25, block.HOLD: 0.08}))
    assert block.worst_slack(metrics, block.SETUP) == 1.25
    assert block.worst_slack(metrics, block.HOLD) == 0.08
    metrics.write_text(json.dumps({block.SETUP: 1.25}))
    with pytest.raises(BlockError, match=f"no {block.HOLD}"):
        block.worst_slack(metrics, block.HOLD)


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": "N/A"}', '{"finish__timing__setup__ws": null}',
                                  '{"finish__timing__setup__ws": 1.2', ""])
def test_unreadable_slack_fails(tmp_path, text):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(text)
    with pytest.raises(BlockError, match="cannot read|not a number"):
        block.worst_slack(metrics, block.SETUP)


def test_a_clean_block_has_no_failure():
    assert block.failures(0, 0, 0.0, 0.0) == []
    assert block.failures(0, 0, 1.305, 0.05) == []


@pytest.mark.parametrize("figures, named", [
    ((1, 0, 1.0, 1.0), "1 detailed-route violations"),
    ((0, 1, 1.0, 1.0), "1 nets with antenna violations"),
    ((0, 0, -0.001, 1.0), "worst setup slack -0.001 ns"),
    ((0, 0, 1.0, -0.001), "worst hold slack -0.001 ns"),
])
def test_one_violation_or_slack_just_below_zero_fails(figures, named):
    assert block.failures(*figures) == [named]


def write_run(tmp_path: Path, violations: int, setup: float, hold: float) -> list[str]:
    log = tmp_path / "5_2_route.log"
    log.write_text(f"[INFO DRT-0199]   Number of violations = {violations}.\n")
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({block.SETUP: setup, block.HOLD: hold}))
    return [str(tmp_path / "6_final.odb"), "--route-log", str(log), "--metrics", str(metrics)]


def test_make_block_fails_on_violations_antennas_and_negative_slack(tmp_path, monkeypatch, capsys):
    report = REPORT.replace("Found 0 net violations", "Found 7 net violations")
    monkeypatch.setattr(block, "run_report", lambda db: block.read_report(report))
    assert block.main(write_run(tmp_path, 42, -0.9, 0.05)) == 1
    err = capsys.readouterr().err
    assert "42 detailed-route violations" in err
    assert "7 nets with antenna violations" in err
    assert "worst setup slack -0.900 ns" in err


def test_make_block_passes_a_clean_block_and_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(block, "run_report", lambda db: block.read_report(REPORT))
    assert block.main(write_run(tmp_path, 0, 1.25, 0.05)) == 0
    out = capsys.readouterr().out
    assert "alder_slice2f0_1" in out and "worst setup slack: 1.250 ns" in out


def test_make_block_fails_when_the_hold_slack_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(block, "run_report", lambda db: block.read_report(REPORT))
    args = write_run(tmp_path, 0, 1.25, 0.05)
    (tmp_path / "6_report.json").write_text(json.dumps({block.SETUP: 1.25}))
    assert block.main(args) == 1
    assert f"no {block.HOLD}" in capsys.readouterr().err
