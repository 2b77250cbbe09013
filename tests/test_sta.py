from __future__ import annotations

from alder import sta

REPORT = """arc a
Startpoint: SINN (input port)
Endpoint: OUT_8 (output port)
arc b
No paths found.
end of arcs
"""


def test_sections_split_at_each_head_up_to_the_end_line():
    found, twice, ended = sta.sections(REPORT, "arc", "end of arcs")
    assert list(found) == ["a", "b"] and not twice and ended
    assert found["a"] == ["Startpoint: SINN (input port)", "Endpoint: OUT_8 (output port)"]


def test_a_key_printed_twice_and_a_missing_end_are_told():
    found, twice, ended = sta.sections(REPORT.replace("arc b", "arc a").replace("end of arcs\n", ""),
                                       "arc", "end of arcs")
    assert twice == ["a"] and not ended


def test_one_path_and_its_failures():
    found, _, _ = sta.sections(REPORT, "arc", "end of arcs")
    assert sta.not_one_path(found["a"], "SINN", "OUT_8") is None
    assert sta.not_one_path(found["a"], "GCN", "OUT_8") == "report is not one path"
    assert sta.not_one_path(found["a"] * 2, "SINN", "OUT_8") == "report is not one path"
    assert sta.not_one_path(found["b"], "SINN", "OUT_8") == "found no path"
