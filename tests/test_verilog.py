import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alder import liberty
from alder.liberty import LibertyError
from alder.views.verilog import VerilogError, cell_model, verilog_expression, write_models

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def model(case: str, cell: str) -> str:
    return cell_model(liberty.read_liberty(CASES / case), cell, case)


def simulate(tmp_path: Path, bench: str, *models: Path) -> str:
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on PATH"
    (tmp_path / "bench.v").write_text(bench)
    compiled = subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(tmp_path / "sim"),
                               str(tmp_path / "bench.v"), *map(str, models)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([vvp, "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def truth_bench(cell: str, outputs: dict[str, str], inputs: list[str]) -> str:
    """Bench applying every input vector; `outputs` maps each output to a Verilog expression
    of the inputs."""
    width = len(inputs)
    connections = ", ".join([f".{o}({o})" for o in outputs] + [f".{p}({p})" for p in inputs])
    checks = "\n".join(f"""      if ({o} !== ({expected})) begin
        errors = errors + 1;
        $display("wrong {o} at %b: %b", {{{', '.join(inputs)}}}, {o});
      end""" for o, expected in outputs.items())
    return f"""`timescale 1ns/1ps
module bench;
  reg {', '.join(inputs)};
  wire {', '.join(outputs)};
  integer vector, errors = 0;
  {cell} dut ({connections});
  initial begin
    for (vector = 0; vector < {2 ** width}; vector = vector + 1) begin
      {{{', '.join(inputs)}}} = vector;
      #5;
{checks}
    end
    $display("%0d vectors, %0d errors", {2 ** width}, errors);
    $finish;
  end
endmodule
"""


# function translation

@pytest.mark.parametrize("function, expression", [
    ("!A", "~A"),
    ("A'", "~A"),
    ("A & B", "A & B"),
    ("A * B", "A & B"),
    ("A | B", "A | B"),
    ("A + B", "A | B"),
    ("A ^ B", "A ^ B"),
    ("0", "1'b0"),
    ("1", "1'b1"),
    ("!(A*B)", "~(A & B)"),
    ("(A+B)'", "~(A | B)"),
    ("(!S*A0)+(S*A1)", "(~S & A0) | (S & A1)"),
])
def test_function_operator_translates(function, expression):
    assert verilog_expression(function) == expression


@pytest.mark.parametrize("function, expression", [
    ("A ^ B * C", "(A ^ B) & C"),     # Liberty binds ^ before &, Verilog the other way
    ("A + B * C", "A | (B & C)"),
    ("!A ^ B", "~A ^ B"),
])
def test_function_keeps_liberty_precedence(function, expression):
    assert verilog_expression(function) == expression


@pytest.mark.parametrize("function, why", [
    ("A ~ B", "unknown token '~'"),
    ("A # B", "unknown token '#'"),
    ("A * 2", "constant 2"),
    ("A B", "unexpected 'B'"),
    ("(A * B", "not closed"),
])
def test_function_with_unknown_token_is_refused(function, why):
    with pytest.raises(VerilogError, match=why):
        verilog_expression(function)


# reader errors

ENDS_EARLY = "the file ends too early"


@pytest.mark.parametrize("case, why", [
    ("missing_brace.lib", f"^missing_brace.lib: {ENDS_EARLY}"),
    ("extra_brace.lib", f"^extra_brace.lib: {ENDS_EARLY}"),
    ("bad_line.lib", "^bad_line.lib:5: expected '\\(' \\| ':', found '\"!A\"'"),
    ("unterminated_string.lib", f"^unterminated_string.lib: {ENDS_EARLY}"),
])
def test_garbled_liberty_fails_naming_the_file(case, why):
    with pytest.raises(LibertyError, match=why):
        liberty.read_liberty(CASES / case)


def test_empty_liberty_file_fails_naming_it(tmp_path):
    (tmp_path / "empty.lib").write_text("/* no library */\n")
    with pytest.raises(LibertyError, match=f"^empty.lib: {ENDS_EARLY}"):
        liberty.read_liberty(tmp_path / "empty.lib")


def test_missing_liberty_file_fails_naming_it(tmp_path):
    with pytest.raises(LibertyError, match="no_such.lib: cannot be read"):
        liberty.read_liberty(CASES / "no_such.lib")
    run = subprocess.run([sys.executable, "-m", "alder.views", "verilog", "--lib", str(CASES / "no_such.lib"),
                          "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no_such.lib: cannot be read" in run.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("cell, error, why", [
    ("alder_test_no_direction", LibertyError, "pin Y: no direction"),
    ("alder_test_no_function", VerilogError, "pin Y: output Y has no function"),
    ("alder_test_direction_twice", LibertyError, "pin Y: direction given twice"),
    ("alder_test_no_related_pin", LibertyError, "pin Y, timing: no related_pin"),
    ("alder_test_no_cell_fall", VerilogError, "pin Y, timing from A: has 0 cell_fall tables, needs one"),
    ("alder_test_no_values", LibertyError,
     "pin Y, timing from A, cell_rise delay_2x2: needs one values attribute, has 0"),
    ("alder_test_word_in_values", LibertyError,
     "pin Y, timing from A, cell_rise delay_2x2: values holds a word that is not a number: '0.030, 0.04O'"),
    ("alder_test_bad_function", VerilogError, "pin Y: function '!A ~ B': unknown token '~'"),
])
def test_missing_or_garbled_attribute_fails_naming_the_cell_and_group(cell, error, why):
    with pytest.raises(error, match=f"^missing.lib: cell {cell}, {why}"):
        model("missing.lib", cell)


@pytest.mark.parametrize("cell, why", [
    ("alder_test_missing_row", "values have 2 rows, index_1 has 3 entries"),
    ("alder_test_short_row", "values row 1 has 1 entries, index_2 has 2"),
])
def test_table_values_disagreeing_with_indices_fail(cell, why):
    with pytest.raises(LibertyError, match=f"^bad_tables.lib: cell {cell}, pin Y, timing from A, cell_rise "
                                           f"delay_[23]x2: {why}"):
        model("bad_tables.lib", cell)


def test_table_rows_continued_inside_their_quotes_and_unquoted_indices_read():
    library = liberty.parse_liberty(r"""library (alder_test) {
  define (alder_note, timing, string);
  cell (alder_test_inv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        alder_note : "a defined attribute";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.05");
          index_2 (0.001, 0.01, 0.1);
          values ("0.010, 0.020, \
                   0.030", "0.040, 0.050, 0.060");
        }
      }
    }
  }
}
""", "continued.lib")
    [timing] = liberty.timings(liberty.pins(liberty.cells(library)["alder_test_inv"])["Y"])
    assert timing.group.attributes["alder_note"] == "a defined attribute"
    assert liberty.table(timing.group.subgroups("cell_rise")[0]) == liberty.Table(
        [0.01, 0.05], [0.001, 0.01, 0.1], [[0.010, 0.020, 0.030], [0.040, 0.050, 0.060]])


def test_table_with_one_load_is_refused():
    with pytest.raises(VerilogError, match="cell_rise delay_2x1: has 1 entries on index_2; "
                                           "the writer reads index_2\\[1\\]"):
        model("bad_tables.lib", "alder_test_single_load")


# model text

def test_model_lists_output_first_then_inputs_in_liberty_order():
    text = model("made_up.lib", "alder_test_andn2")
    assert "module alder_test_andn2 (Y, B, A);" in text
    assert "  assign Y = A & ~B;" in text


def test_model_header_names_generator_file_and_grid_point():
    lines = model("made_up.lib", "alder_test_andn2").splitlines()
    assert lines[0] == "// generated by python3 -m alder.views verilog from made_up.lib"
    assert lines[1] == ("// delays: cell_rise and cell_fall at index_1[1], index_2[1]: "
                        "input slew 0.05 ns, load 0.01 pF")
    assert lines[3:5] == ["`timescale 1ns/1ps", "`celldefine"]
    assert lines[-3:] == ["  endspecify", "endmodule", "`endcelldefine"]


def test_specify_delay_is_table_entry_1_1():
    text = model("made_up.lib", "alder_test_andn2")
    assert "    (B -=> Y) = (0.0630, 0.0370);" in text
    assert "    (A +=> Y) = (0.0420, 0.0510);" in text


@pytest.mark.parametrize("order", ["when_first", "default_first"])
def test_two_timing_groups_on_one_pin_give_the_larger_delay(order):
    library = liberty.read_liberty(CASES / "two_groups.lib")
    pin = liberty.pins(liberty.cells(library)["alder_test_nand2"])["Y"]
    if order == "default_first":
        pin.group.groups.reverse()
    assert [t.when for t in liberty.timings(pin)] == (["B", None] if order == "when_first" else [None, "B"])
    text = cell_model(library, "alder_test_nand2", "two_groups.lib")
    assert "    (A -=> Y) = (0.0900, 0.0600);" in text


def test_kit_mux2_select_path_is_non_unate_at_its_slowest_state():
    assert KIT_LIB.is_file(), f"kit Liberty missing: {KIT_LIB}"
    text = cell_model(liberty.read_liberty(KIT_LIB), "sg13g2_mux2_1", KIT_LIB.name)
    # S has positive_unate, non_unate and negative_unate groups; the last has the largest
    # entries, 0.218209 rise and 0.237997 fall
    assert "    (S => X) = (0.2182, 0.2380);" in text


def test_two_output_model_lists_outputs_first_each_with_its_assign_and_paths():
    text = model("two_outputs.lib", "alder_test_ha")
    assert "module alder_test_ha (S, CO, B, A);" in text
    assert "  output S;\n  output CO;\n  input B;\n  input A;\n" in text
    assert "  assign S = A ^ B;\n  assign CO = A & B;\n" in text
    assert text.split("  specify\n")[1].split("  endspecify")[0].splitlines() == [
        "    (B => S) = (0.0830, 0.0640);",
        "    (A => S) = (0.0710, 0.0520);",
        "    (B +=> CO) = (0.0470, 0.0380);",
        "    (A +=> CO) = (0.0450, 0.0360);",
    ]


def test_cell_with_no_output_is_refused():
    with pytest.raises(VerilogError, match="alder_test_inputs_only: has no output"):
        model("no_output.lib", "alder_test_inputs_only")


def test_latch_cell_is_refused_by_name(tmp_path):
    run = subprocess.run([sys.executable, "-m", "alder.views", "verilog", "--lib", str(CASES / "latch.lib"),
                          "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "alder_test_latch: has a latch group" in run.stderr
    assert not (tmp_path / "out").exists()


# simulation in Icarus

def test_kit_nand2_and_mux2_models_compute_their_function(tmp_path):
    assert KIT_LIB.is_file(), f"kit Liberty missing: {KIT_LIB}"
    written = write_models(KIT_LIB, tmp_path, ["sg13g2_nand2_1", "sg13g2_mux2_1"])
    nand2 = simulate(tmp_path, truth_bench("sg13g2_nand2_1", {"Y": "~(A & B)"}, ["A", "B"]), written[0])
    assert "4 vectors, 0 errors" in nand2
    mux2 = simulate(tmp_path, truth_bench("sg13g2_mux2_1", {"X": "S ? A1 : A0"}, ["A0", "A1", "S"]), written[1])
    assert "8 vectors, 0 errors" in mux2


def test_made_up_cell_model_simulates_function_and_specify_delays(tmp_path):
    run = subprocess.run([sys.executable, "-m", "alder.views", "verilog", "--lib", str(CASES / "made_up.lib"),
                          "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    cell = tmp_path / "alder_test_andn2.v"

    truth = simulate(tmp_path, truth_bench("alder_test_andn2", {"Y": "A & ~B"}, ["A", "B"]), cell)
    assert "4 vectors, 0 errors" in truth

    # each edge of Y timed from the input edge that causes it
    edges = simulate(tmp_path, """`timescale 1ns/1ps
module bench;
  reg A = 0, B = 0;
  wire Y;
  real start, changed;
  alder_test_andn2 dut (.Y(Y), .B(B), .A(A));
  always @(Y) changed = $realtime;
  initial begin
    #5 A = 1; start = $realtime; #5 $display("A rise Y rise %.4f", changed - start);
    B = 1; start = $realtime; #5 $display("B rise Y fall %.4f", changed - start);
    B = 0; start = $realtime; #5 $display("B fall Y rise %.4f", changed - start);
    A = 0; start = $realtime; #5 $display("A fall Y fall %.4f", changed - start);
    $finish;
  end
endmodule
""", cell)
    assert edges.splitlines()[:4] == ["A rise Y rise 0.0420", "B rise Y fall 0.0370",
                                      "B fall Y rise 0.0630", "A fall Y fall 0.0510"]


def test_two_output_model_simulates_both_functions_and_their_delays(tmp_path):
    run = subprocess.run([sys.executable, "-m", "alder.views", "verilog", "--lib", str(CASES / "two_outputs.lib"),
                          "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    cell = tmp_path / "alder_test_ha.v"

    truth = simulate(tmp_path, truth_bench("alder_test_ha", {"S": "A ^ B", "CO": "A & B"}, ["A", "B"]), cell)
    assert "4 vectors, 0 errors" in truth

    # each output's edges timed from the input edge that causes them
    edges = simulate(tmp_path, """`timescale 1ns/1ps
module bench;
  reg A = 0, B = 0;
  wire S, CO;
  real start, s_changed, co_changed;
  alder_test_ha dut (.S(S), .CO(CO), .B(B), .A(A));
  always @(S) s_changed = $realtime;
  always @(CO) co_changed = $realtime;
  initial begin
    #5 A = 1; start = $realtime; #5 $display("A rise S rise %.4f", s_changed - start);
    B = 1; start = $realtime;
    #5 $display("B rise S fall %.4f CO rise %.4f", s_changed - start, co_changed - start);
    A = 0; start = $realtime;
    #5 $display("A fall S rise %.4f CO fall %.4f", s_changed - start, co_changed - start);
    B = 0; start = $realtime; #5 $display("B fall S fall %.4f", s_changed - start);
    $finish;
  end
endmodule
""", cell)
    assert edges.splitlines()[:4] == ["A rise S rise 0.0710", "B rise S fall 0.0640 CO rise 0.0470",
                                      "A fall S rise 0.0710 CO fall 0.0360", "B fall S fall 0.0640"]
