from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

from alder import block
from alder.block import BlockError

ROOT = Path(__file__).resolve().parent.parent
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
CELLS = ["alder_mux2f0_1", "alder_slice2f0_1"]

REPORT = """\
master sg13g2_mux2_1 3
master alder_slice2f0_1 8
master alder_mux2f0_1x 1
core_um2 7762.003
utilisation 0.5220
[INFO ANT-0002] Found 0 net violations.
"""


def test_block_lacking_a_listed_master_fails_naming_it():
    report = block.read_report(REPORT)
    assert block.missing_cells(report["masters"], CELLS) == ["alder_mux2f0_1"]


def test_kit_master_and_lookalike_do_not_count_as_the_alder_cell():
    masters = {"sg13g2_mux2_1": 5, "alder_mux2f0_1x": 2, "alder_slice2f0_1": 1}
    assert block.missing_cells(masters, CELLS) == ["alder_mux2f0_1"]
    assert block.missing_cells({**masters, "alder_mux2f0_1": 1}, CELLS) == []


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
    # the antenna case: one alder_slice2f0_1 on a long Metal2 run, no alder_mux2f0_1
    lefs = [KIT_LEF / "sg13g2_tech.lef", KIT_LEF / "sg13g2_stdcell.lef", ROOT / "lef" / "alder_slice2f0_1.lef"]
    report = block.run_report(ROOT / "tests" / "cases" / "antenna" / "gc_long_metal2.def", lefs)
    assert report["masters"] == {"alder_slice2f0_1": 1}
    assert block.missing_cells(report["masters"], CELLS) == ["alder_mux2f0_1"]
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


def test_metrics_without_slack_fail(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({"finish__timing__setup__ws": 1.25}))
    assert block.worst_slack(metrics) == 1.25
    metrics.write_text(json.dumps({"finish__design__core__area": 7762}))
    with pytest.raises(BlockError, match="no finish__timing__setup__ws"):
        block.worst_slack(metrics)


def test_make_block_check_exits_non_zero_naming_the_unused_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(block, "run_report", lambda db: block.read_report(REPORT))
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({"finish__timing__setup__ws": 1.25}))
    code = block.main([str(tmp_path / "6_final.odb"), "--cells", *CELLS,
                       "--route-log", str(log), "--metrics", str(metrics)])
    assert code == 1
    assert "does not use alder_mux2f0_1" in capsys.readouterr().err
