from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import pytest

from alder.draw.netlist import parse

_PATH = Path(__file__).resolve().parents[1] / "benches" / "decoder_sizing.py"
_SPEC = importlib.util.spec_from_file_location("decoder_sizing", _PATH)
sizing = importlib.util.module_from_spec(_SPEC)
sys.modules[_SPEC.name] = sizing
_SPEC.loader.exec_module(sizing)
SweepError = sizing.SweepError

KIT = {"kit_sin_out_rise": 0.24, "kit_sin_out_fall": 0.24, "kit_gc_out_fall": 0.2, "kit_gc_out_rise": 0.2}
SITE = sizing.SITE_UM2


def figures(scale8: float, scale4: float = 1.0) -> dict[str, float]:
    out = dict(KIT)
    for arc in sizing.ARCS:
        out[arc] = KIT[f"kit_{arc}"] * scale8
        out[f"{arc}_4"] = KIT[f"kit_{arc}"] * scale4
    return out


def log(values: dict[str, float]) -> str:
    return "\n".join(f"{name:<20} = {value:.6e}" for name, value in values.items()) + "\n"


def test_log_gives_every_measure():
    values = figures(1.2, 0.9)
    assert sizing.parse_measures("Note: no compatibility mode\n" + log(values)) == pytest.approx(values)


def test_missing_measure_fails_naming_it():
    values = figures(1.2)
    del values["kit_gc_out_rise"]
    with pytest.raises(SweepError, match="^kit_gc_out_rise: no ngspice measure"):
        sizing.parse_measures(log(values))


def test_failed_measure_fails_naming_it():
    text = log(figures(1.2)).replace("gc_out_fall_4", "gc_out_fall_4 = failed\nnothing", 1)
    with pytest.raises(SweepError, match="^gc_out_fall_4: ngspice measure failed"):
        sizing.parse_measures(text)


def test_measure_printed_twice_fails():
    values = figures(1.2)
    with pytest.raises(SweepError, match="^sin_out_rise: ngspice measure printed 2 times"):
        sizing.parse_measures(log(values) + "sin_out_rise = 1e-1\n")


def test_area_from_the_lef_size():
    assert sizing.parse_area("MACRO x\n  SIZE 9.120 BY 3.780 ;\nEND x\n") == pytest.approx(9.12 * 3.78)


def test_lef_without_size_fails():
    with pytest.raises(SweepError, match="0 SIZE lines"):
        sizing.parse_area("MACRO x\nEND x\n")


def test_worst_ratio_is_the_slowest_arc_over_the_kit():
    values = figures(1.0)
    values["gc_out_rise"] = 0.3
    assert sizing.worst_ratio(values) == pytest.approx(1.5)
    assert sizing.worst_ratio(values, 4) == pytest.approx(1.0)


def test_worst_ratio_without_a_kit_figure_fails():
    values = figures(1.0)
    del values["kit_sin_out_fall"]
    with pytest.raises(SweepError, match="^kit_sin_out_fall: no figure"):
        sizing.worst_ratio(values)


@pytest.mark.parametrize("first", [0, 1])
def test_least_area_that_meets_the_kit_is_picked(first):
    entries = [("small", (20 * SITE, figures(0.99))), ("large", (30 * SITE, figures(0.9)))]
    if first:
        entries.reverse()
    assert sizing.best(dict(entries)) == ("small", True)


@pytest.mark.parametrize("first", [0, 1])
def test_fastest_is_picked_when_none_meets_the_kit(first):
    entries = [("slow", (20 * SITE, figures(1.3))), ("fast", (30 * SITE, figures(1.1)))]
    if first:
        entries.reverse()
    assert sizing.best(dict(entries)) == ("fast", False)


def test_candidate_one_site_past_the_budget_is_left_out():
    results = {"fits": (34 * SITE, figures(1.2)), "over": (35 * SITE, figures(0.8))}
    assert sizing.best(results) == ("fits", False)
    results = {"fits": (17 * SITE, figures(1.0, 1.2)), "over": (18 * SITE, figures(1.0, 0.8))}
    assert sizing.best(results, 4) == ("fits", False)


def test_no_candidate_in_the_budget_fails():
    with pytest.raises(SweepError, match="no candidate fits 17 sites"):
        sizing.best({"over": (18 * SITE, figures(0.8, 0.8))}, 4)


@pytest.mark.parametrize("candidate", sizing.CANDIDATES, ids=lambda s: s.name)
def test_each_candidate_is_the_decoder_in_its_column_order(candidate):
    cell = parse(sizing.cdl(candidate))[sizing.CELL]
    named = [n for pair in sizing.order(candidate) for n in pair]
    assert sorted(named) == sorted(d.name for d in cell.devices)
    gates = {d.name: d.gate for d in cell.devices}
    assert all(gates[n] == gates[p] for n, p in sizing.order(candidate))
    assert len(cell.devices) == 6 + 8 * (candidate.nor_halves + candidate.nand_halves)
