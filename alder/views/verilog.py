from __future__ import annotations

from pathlib import Path

from .. import liberty
from ..function import Expr, LogicError
from ..liberty import Group

# grid point of every specify delay: input slew index_1[1], load index_2[1]
SLEW_INDEX = 1
LOAD_INDEX = 1

PATH_ARROWS = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


class VerilogError(ValueError):
    pass


def _verilog(node, parent: str | None = None) -> str:
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return "1'b1" if node[1] else "1'b0"
    if kind == "!":
        inner = _verilog(node[1], "!")
        return f"~({inner})" if node[1][0] in ("&", "|", "^") else f"~{inner}"
    # a chain of one operator prints flat; a different operator inside gets parentheses,
    # since Verilog binds & before ^ where Liberty binds ^ first
    text = f"{_verilog(node[1], kind)} {kind} {_verilog(node[2], kind)}"
    return f"({text})" if parent in ("&", "|", "^") and parent != kind else text


def _parse(function: str) -> Expr:
    try:
        return Expr(function)
    except LogicError as error:
        raise VerilogError(f"function {error}") from None


def verilog_expression(function: str) -> str:
    return _verilog(_parse(function).tree)


def function_inputs(function: str) -> set[str]:
    return _parse(function).pins


def _delay(timing: liberty.Timing, kind: str) -> tuple[float, float, float]:
    """(delay, slew, load) of one cell_rise or cell_fall table at the grid point."""
    tables = timing.group.subgroups(kind)
    if len(tables) != 1:
        raise VerilogError(f"{timing.group.where}: has {len(tables)} {kind} tables, needs one")
    table = liberty.table(tables[0])
    for axis, index, point in (("index_1", table.index_1, SLEW_INDEX), ("index_2", table.index_2, LOAD_INDEX)):
        if len(index) <= point:
            raise VerilogError(f"{tables[0].where}: has {len(index)} entries on {axis}; "
                               f"the writer reads {axis}[{point}]")
    return table.values[SLEW_INDEX][LOAD_INDEX], table.index_1[SLEW_INDEX], table.index_2[LOAD_INDEX]


def _refuse_unsupported(cell: Group, pins: dict[str, Group]):
    for group in cell.walk():
        if group.kind in SEQUENTIAL_GROUPS:
            raise VerilogError(f"{cell.where}: has a {group.kind} group; sequential cells are not written yet")
    for kind in ("bus", "bundle"):
        if cell.subgroups(kind):
            raise VerilogError(f"{cell.where}: has a {kind} group; only single pins are written")
    for name, pin in pins.items():
        if "three_state" in pin.attributes:
            raise VerilogError(f"{pin.where}: a three_state pin; three-state cells are not written yet")
        if liberty.direction(pin) not in ("input", "output"):
            raise VerilogError(f"{pin.where}: direction {liberty.direction(pin)}; "
                               f"only input and output pins are written")


def _paths(output: str, pin: Group, inputs: list[str]) -> tuple[list[str], set]:
    # several groups on one related pin (when groups and a default): the slowest state
    # sets each edge, and a pin whose groups disagree on sense is non_unate
    merged: dict[str, list] = {}
    grid = set()
    for timing in liberty.timings(pin):
        where = timing.group.where
        if timing.related_pin not in inputs:
            raise VerilogError(f"{where}: timing of {output} is related to {timing.related_pin}, not an input")
        if timing.timing_type not in (None, "combinational"):
            raise VerilogError(f"{where}: timing_type {timing.timing_type} of {output} is not written yet")
        if timing.timing_sense not in PATH_ARROWS:
            raise VerilogError(f"{where}: timing of {output} from {timing.related_pin} has "
                               f"timing_sense {timing.timing_sense}")
        rise, slew, load = _delay(timing, "cell_rise")
        grid.add((slew, load))
        fall, slew, load = _delay(timing, "cell_fall")
        grid.add((slew, load))
        if timing.related_pin not in merged:
            merged[timing.related_pin] = [timing.timing_sense, rise, fall]
            continue
        path = merged[timing.related_pin]
        if path[0] != timing.timing_sense:
            path[0] = "non_unate"
        path[1] = max(path[1], rise)
        path[2] = max(path[2], fall)

    lines = []
    for name in inputs:
        if name in merged:
            sense, rise, fall = merged[name]
            lines.append(f"    ({name} {PATH_ARROWS[sense]} {output}) = ({rise:.4f}, {fall:.4f});")
    return lines, grid


def _output(output: str, pin: Group, inputs: list[str]) -> tuple[str, list[str], set]:
    """Verilog expression and specify paths of one output."""
    function = liberty.function(pin)
    if function is None:
        raise VerilogError(f"{pin.where}: output {output} has no function")
    try:
        expression = verilog_expression(function)
        unknown = function_inputs(function) - set(inputs)
    except VerilogError as error:
        raise VerilogError(f"{pin.where}: {error}") from None
    if unknown:
        raise VerilogError(f"{pin.where}: function of {output} names {', '.join(sorted(unknown))}, "
                           f"not an input")
    paths, grid = _paths(output, pin, inputs)
    return expression, paths, grid


def cell_model(library: Group, name: str, source: str) -> str:
    """Verilog model of one combinational cell: each output's function as an assign, delays
    in specify."""
    found = liberty.cells(library)
    if name not in found:
        raise VerilogError(f"{source}: no cell {name}")
    cell = found[name]
    pins = liberty.pins(cell)
    _refuse_unsupported(cell, pins)
    outputs = [pin for pin, group in pins.items() if liberty.direction(group) == "output"]
    inputs = [pin for pin, group in pins.items() if liberty.direction(group) == "input"]
    if not outputs:
        raise VerilogError(f"{cell.where}: has no output; the writer needs one at least")

    assigns, paths, grid, untimed = [], [], set(), []
    for output in outputs:
        expression, found_paths, found_grid = _output(output, pins[output], inputs)
        assigns.append(f"  assign {output} = {expression};")
        paths += found_paths
        grid |= found_grid
        if not found_paths:
            untimed.append(output)

    lines = [f"// generated by python3 -m alder.views verilog from {source}"]
    if grid:
        points = "; ".join(f"input slew {slew:g} ns, load {load:g} pF" for slew, load in sorted(grid))
        lines.append(f"// delays: cell_rise and cell_fall at index_1[{SLEW_INDEX}], index_2[{LOAD_INDEX}]: {points}")
        lines.append("// an input with several timing groups takes the slowest of them")
        if untimed:
            lines.append(f"// no timing groups on {', '.join(untimed)}: no paths to them")
    else:
        lines.append(f"// no timing groups on {', '.join(outputs)}: no specify block")
    lines += [
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(outputs + inputs)});",
    ]
    lines += [f"  output {pin};" for pin in outputs]
    lines += [f"  input {pin};" for pin in inputs]
    lines += [""] + assigns
    if paths:
        lines += ["", "  specify"] + paths + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_models(lib: Path, out: Path, names: list[str] | None = None) -> list[Path]:
    """Write OUT/CELL.v for the named cells (default every cell); nothing is written
    unless every model is."""
    library = liberty.read_liberty(lib)
    names = names or list(liberty.cells(library))
    models = {name: cell_model(library, name, lib.name) for name in names}
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in models.items():
        path = out / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written
