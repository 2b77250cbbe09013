from __future__ import annotations

import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alder import liberty
from alder.liberty import LibertyError
from alder.views import datasheet, kit
from alder.views.datasheet import SHEETS
from alder.views.kit import Hop, TimedPath
from alder.views.tables import DatasheetError, greatest, templates

ROOT = Path(__file__).resolve().parents[1]
TYP = "typ_1p20V_25C"
LIB = str(ROOT / "lib" / "alder_{corner}.lib")
LEF = str(ROOT / "lef" / "{cell}.lef")
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / f"sg13g2_stdcell_{TYP}.lib")
DRAWN = subprocess.run([sys.executable, "-m", "alder.draw", "cells"], cwd=ROOT, capture_output=True,
                       text=True, check=True).stdout.split()


@pytest.fixture(scope="module")
def typ(tmp_path_factory) -> datasheet.Sources:
    return datasheet.read_sources([TYP], tmp_path_factory.mktemp("sta"), LIB, LEF)


def group_span(text: str, start: int) -> tuple[int, int]:
    """Where the group whose header begins at `start` ends, past its closing brace."""
    depth, position = 0, text.index("{", start)
    while True:
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return start, position + 1
        position += 1


def without(text: str, header: str, inside: list[str] = ()) -> str:
    """The text less the first group `header` found after each of `inside` in turn."""
    position = 0
    for mark in inside:
        position = text.index(mark, position)
    start, end = group_span(text, text.index(header, position))
    return text[:start] + text[end:]


def with_library(sources: datasheet.Sources, text: str, side: str = "alder") -> datasheet.Sources:
    name = f"alder_{TYP}.lib" if side == "alder" else KIT_LIB.name
    return dataclasses.replace(sources, **{side: {TYP: liberty.parse_liberty(text, name)}})


ALDER_TEXT = (ROOT / "lib" / f"alder_{TYP}.lib").read_text()


# what stops the writer

def test_cell_missing_from_the_liberty_stops_it_naming_the_cell(typ):
    sources = with_library(typ, without(ALDER_TEXT, "cell (alder_mux2f0_2)"))
    with pytest.raises(DatasheetError, match=f"alder_mux2f0_2 is not a cell of alder_{TYP}.lib"):
        datasheet.write_sheets(DRAWN, Path("unused"), sources)


def test_decoder_missing_from_the_liberty_stops_the_slices_sheet_naming_it(typ):
    sources = with_library(typ, without(ALDER_TEXT, "cell (alder_gcdec_1)"))
    with pytest.raises(DatasheetError, match=f"alder_gcdec_1 is not a cell of alder_{TYP}.lib"):
        datasheet.sheet("alder_slice2f0_1", sources, drawn=DRAWN)


def test_kit_cell_missing_from_the_kits_liberty_stops_it_naming_that_cell(typ):
    text = without(KIT_LIB.read_text(), "cell (sg13g2_and2_1)")
    sources = with_library(typ, text, side="kit")
    with pytest.raises(DatasheetError, match=f"sg13g2_and2_1 is not a cell of {KIT_LIB.name}"):
        datasheet.sheet("alder_mux2f0_1", sources, drawn=DRAWN)


def test_cell_without_an_entry_in_the_table_stops_it_naming_the_cell(typ):
    sheets = {name: entry for name, entry in SHEETS.items() if name != "alder_mux2f0_2"}
    with pytest.raises(DatasheetError, match="alder_mux2f0_2: no entry in the datasheet table"):
        datasheet.write_sheets(DRAWN, Path("unused"), typ, sheets)


def test_every_drawn_cell_has_an_entry_in_the_table():
    assert DRAWN and set(DRAWN) <= set(SHEETS)


def test_missing_table_stops_it_naming_the_group(typ):
    text = without(ALDER_TEXT, "cell_fall (", ["cell (alder_mux2f0_1)", 'related_pin : "SIN";'])
    why = "cell alder_mux2f0_1, pin OUT, timing from SIN: has 0 cell_fall tables"
    with pytest.raises(DatasheetError, match=why):
        datasheet.sheet("alder_mux2f0_1", with_library(typ, text), drawn=DRAWN)


def test_garbled_table_stops_it_naming_the_group(typ):
    arc = ALDER_TEXT.index('related_pin : "SIN";', ALDER_TEXT.index("cell (alder_mux2f0_1)"))
    start = ALDER_TEXT.index("cell_rise (", arc)
    row = re.compile(r'"[^"]*", \\')
    found = row.search(ALDER_TEXT, ALDER_TEXT.index("values", start))
    text = ALDER_TEXT[:found.start()] + '"0.1, 0.2", \\' + ALDER_TEXT[found.end():]
    with pytest.raises(DatasheetError, match="pin OUT, timing from SIN, cell_rise.*values row 0 has 2 entries"):
        datasheet.sheet("alder_mux2f0_1", with_library(typ, text), drawn=DRAWN)


def test_reference_point_off_the_table_stops_it(typ):
    cell = ALDER_TEXT.index("cell (alder_gcdec_1)")
    moved = ALDER_TEXT[cell:].replace('index_1 ("0.0186, 0.0966, 0.174', 'index_1 ("0.1, 0.12, 0.174', 1)
    text = ALDER_TEXT[:cell] + moved
    with pytest.raises(DatasheetError, match="slew 0.0966 ns and load 0.0234 pF lie off the table"):
        datasheet.sheet("alder_gcdec_1", with_library(typ, text), drawn=DRAWN)


def test_garbled_or_missing_liberty_file_stops_it_naming_the_file(tmp_path):
    (tmp_path / f"alder_{TYP}.lib").write_text(ALDER_TEXT[: len(ALDER_TEXT) // 2])
    with pytest.raises(LibertyError, match=f"alder_{TYP}.lib: the file ends too early"):
        datasheet.read_sources([TYP], tmp_path, str(tmp_path / "alder_{corner}.lib"), LEF)
    with pytest.raises(LibertyError, match=f"missing_{TYP}.lib: cannot be read"):
        datasheet.read_sources([TYP], tmp_path, str(tmp_path / "missing_{corner}.lib"), LEF)


def test_area_that_the_lef_does_not_give_stops_it(typ, tmp_path):
    for cell in DRAWN:
        (tmp_path / f"{cell}.lef").write_text((ROOT / "lef" / f"{cell}.lef").read_text())
    lef = tmp_path / "alder_mux2f0_1.lef"
    lef.write_text(re.sub(r"SIZE \S+ BY", "SIZE 9.600 BY", lef.read_text()))
    sources = dataclasses.replace(typ, lef=str(tmp_path / "{cell}.lef"))
    with pytest.raises(DatasheetError, match="cell alder_mux2f0_1: area 47.1744 um2, but .* gives 36.288 um2"):
        datasheet.sheet("alder_mux2f0_1", sources, drawn=DRAWN)


def test_command_stops_naming_the_missing_cell_and_writes_nothing(tmp_path):
    (tmp_path / f"alder_{TYP}.lib").write_text(without(ALDER_TEXT, "cell (alder_slice2f0_1)"))
    run = subprocess.run([sys.executable, "-m", "alder.views", "datasheet",
                          "--lib", str(tmp_path / "alder_{corner}.lib"), "--lef", LEF, "--corners", TYP,
                          "--out", str(tmp_path / "out"), *DRAWN],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "alder_slice2f0_1 is not a cell of" in run.stderr
    assert not (tmp_path / "out").exists()


def test_opensta_missing_fails_rather_than_leaving_the_kit_out(typ, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(DatasheetError, match="OpenSTA \\(sta\\) is not on PATH"):
        datasheet.sheet("alder_mux2f0_1", typ, drawn=DRAWN)


# the figures

def opensta_arrival(tmp_path: Path, cell: str, pins: list[str], start: str, edge: str) -> float:
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    inputs = [p for p in pins if p != "OUT"]
    (tmp_path / "one.v").write_text(
        f"module one ({', '.join(pins)});\n  input {', '.join(inputs)};\n  output OUT;\n"
        f"  {cell} dut ({', '.join(f'.{p}({p})' for p in pins)});\nendmodule\n")
    (tmp_path / "one.tcl").write_text(
        f"read_liberty {ROOT / 'lib' / f'alder_{TYP}.lib'}\nread_verilog one.v\nlink_design one\n"
        f"set_input_transition 0.0966 [all_inputs]\nset_load 0.0234 [get_ports OUT]\n"
        f"report_checks -from [get_ports {start}] -{edge}_to [get_ports OUT] -unconstrained -digits 6\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "one.tcl"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    arrivals = re.findall(r"^\s*(\S+)\s+data arrival time\s*$", run.stdout, re.M)
    assert len(arrivals) == 1, run.stdout
    return float(arrivals[0])


def test_delay_of_the_datasheet_is_openstas_for_the_same_arc_and_point(typ, tmp_path):
    text = datasheet.sheet("alder_mux2f0_1", typ, drawn=DRAWN)
    row = re.search(rf"^\| SIN → OUT \| {TYP} \| (\S+) / (\S+) \|", text, re.M)
    assert row, text
    pins = ["OP0", "OP1", "SIN", "GC", "OUT"]
    for edge, figure in zip(("rise", "fall"), row.groups()):
        assert float(figure) == pytest.approx(opensta_arrival(tmp_path, "alder_mux2f0_1", pins, "SIN", edge),
                                              abs=0.0005)


def test_kit_paths_follow_the_kit_cells_in_series(typ):
    text = datasheet.sheet("alder_slice2f0_1", typ, drawn=DRAWN)
    assert "| OP0 → OUT | sg13g2_mux2_1 A0 → X, sg13g2_and2_1 A → X |" in text
    assert "| GC → OUT | sg13g2_inv_1 A → Y, sg13g2_and2_1 B → X |" in text
    assert "| alder_slice2f0_1 + 1/8 alder_gcdec_1 | 27.216 |" in text


def small_library(groups: list[str], leakage: str = "") -> str:
    """A library of one cell, small_gate (A -> OUT), with the given groups in pin OUT."""
    index = 'index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234");'
    return f"""library (small) {{
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    {index}
  }}
  power_lut_template (energy) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    {index}
  }}
  cell (small_gate) {{
    area : 1;
    {leakage}
    pin (A) {{
      direction : input;
      capacitance : 0.001;
    }}
    pin (OUT) {{
      direction : output;
      function : "A";
      {' '.join(groups)}
    }}
  }}
}}
"""


def table(kind: str, template: str, value: float) -> str:
    index = 'index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234");'
    return f'{kind} ({template}) {{ {index} values ("0.01, 0.02", "0.03, {value}"); }}'


def timing(delay: float, transition: float) -> str:
    tables = [table(kind, "delay", value) for kind, value in
              (("cell_rise", delay), ("cell_fall", delay / 2), ("rise_transition", transition),
               ("fall_transition", transition / 2))]
    return f'timing () {{ related_pin : "A"; timing_sense : positive_unate; {" ".join(tables)} }}'


def energy(rise: float, fall: float) -> str:
    return (f'internal_power () {{ related_pin : "A"; {table("rise_power", "energy", rise)} '
            f'{table("fall_power", "energy", fall)} }}')


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_arc_takes_the_greatest_of_its_timing_and_power_groups_in_either_order(order):
    timings = [timing(0.2, 0.3), timing(0.25, 0.1)]
    powers = [energy(0.004, 0.001), energy(0.002, 0.003)]
    text = small_library([timings[i] for i in order] + [powers[i] for i in order])
    library = liberty.parse_liberty(text, "small.lib")
    found = datasheet.arc(liberty.cells(library)["small_gate"], templates(library), "OUT", "A")
    assert found.delay == pytest.approx({"rise": 0.25, "fall": 0.125})
    assert found.transition == pytest.approx({"rise": 0.3, "fall": 0.15})
    assert found.energy == pytest.approx((0.004 + 0.003) / 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kit_path_energy_takes_each_cells_greatest_state_in_either_order(order):
    powers = [energy(0.004, 0.001), energy(0.002, 0.003)]
    library = liberty.parse_liberty(small_library([powers[i] for i in order]), "small.lib")
    cells = liberty.cells(library)
    hop = Hop("first", "small_gate", "A", 0.0966, "OUT", 0.0234, "rise")
    last = Hop("last", "small_gate", "A", 0.0966, "OUT", 0.0234, "rise")
    path = TimedPath(0.1, 0.1, (hop, last))
    # the net between the cells rises: C·V² of its 0.0234 pF at 1.2 V
    assert kit.path_energy(path, library, cells) == pytest.approx(0.004 + 0.004 + 0.0234 * 1.2 ** 2)


def test_table_lookup_between_entries_is_bilinear():
    library = liberty.parse_liberty(small_library([energy(0.004, 0.001)]), "small.lib")
    group = liberty.pins(liberty.cells(library)["small_gate"])["OUT"].subgroups("internal_power")[0]
    middle = greatest([group], "rise_power", templates(library), (0.0186 + 0.0966) / 2, (0.001 + 0.0234) / 2,
                      "small_gate")
    assert middle == pytest.approx((0.01 + 0.02 + 0.03 + 0.004) / 4)


def test_leakage_state_that_does_not_name_the_gating_pin_stops_it():
    states = ('leakage_power () { value : 10; when : "A"; } '
              'leakage_power () { value : 30; when : "!A"; }')
    library = liberty.parse_liberty(small_library([], states), "small.lib")
    cell = liberty.cells(library)["small_gate"]
    assert datasheet.leakage(cell, "A") == {True: 10, False: 30}
    with pytest.raises(DatasheetError, match='when A does not name GC'):
        datasheet.leakage(cell, "GC")
