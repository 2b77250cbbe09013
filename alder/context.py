from __future__ import annotations

import argparse
import os
import re
import sys
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from .word import (SELECTS, WordError, arc_sections, data_arrival, disabled, libraries, optimism, read_delays,
                   time_netlist)

WIRE_PF = 0.007
RAMP_NS = 0.1
# the ramps' 20 to 80 % time, which OpenSTA takes as the input transition
SLEW_NS = 0.6 * RAMP_NS

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_EDGE = {"rise": "^", "fall": "v"}
_OTHER = {"rise": "fall", "fall": "rise"}

SLICE = {0: "alder_slice2f0_1", 1: "alder_slice2f1_1"}
GATE = {0: "GC", 1: "GCB"}

# operand holders at 0 and at 1, each with its inputs tied so that it drives that level
HOLDERS = {
    "nor4": (("sg13g2_nand4_1", "Y", ("A", "B", "C", "D"), 1), ("sg13g2_nor4_1", "Y", ("A", "B", "C", "D"), 0)),
    "buf1": (("sg13g2_buf_1", "X", ("A",), 0), ("sg13g2_buf_1", "X", ("A",), 1)),
    "buf4": (("sg13g2_buf_4", "X", ("A",), 0), ("sg13g2_buf_4", "X", ("A",), 1)),
    "buf16": (("sg13g2_buf_16", "X", ("A",), 0), ("sg13g2_buf_16", "X", ("A",), 1)),
}


@dataclass(frozen=True)
class Arc:
    """An edge of SIN or GC and the edge that it makes on the OUTs of one force."""

    signal: str
    signal_edge: str
    force: int
    end_edge: str

    @property
    def name(self) -> str:
        return f"{self.signal.lower()}_{self.signal_edge}_f{self.force}_{self.end_edge}"

    def describe(self) -> str:
        kind = "force-0" if self.force == 0 else "force-1"
        return f"{self.signal} {self.signal_edge} -> {kind} OUT {self.end_edge}"


@dataclass(frozen=True)
class Word:
    """One decoder with `slices`, each a (force, OP0, OP1), every OUT into sg13g2_xor2_1 A
    and sg13g2_and2_1 A; operands held by `holder`, SIN and GC from the kit buffers
    `sin_driver` and `gc_driver`, and `gc_pf` more on GC, as other cells' GC pins;
    `wire_pf` on each select, and on GCB where force-1 slices take it.  The bench starts at
    SIN = 1, GC = 0; GC rises, GC falls, SIN falls, SIN rises, but GC stays at 0 in a word
    whose `gc_moves` is false."""

    name: str
    slices: tuple[tuple[int, int, int], ...]
    holder: str
    sin_driver: str
    gc_driver: str
    gc_pf: float = 0.0
    wire_pf: float = WIRE_PF
    gc_moves: bool = True

    def arcs(self) -> list[Arc]:
        """The arcs that move some OUT, each over the OUTs of its force that it moves."""
        found = []
        for force in sorted({force for force, _, _ in self.slices}):
            for arc in _arcs(force):
                if (self.gc_moves or arc.signal != "GC") and self.bits(arc):
                    found.append(arc)
        return found

    def bits(self, arc: Arc) -> list[int]:
        return [index for index, (force, op0, op1) in enumerate(self.slices, 1)
                if force == arc.force and _moves(arc, force, op0, op1)]

    @property
    def gcb_loaded(self) -> bool:
        return any(force == 1 for force, _, _ in self.slices)


def _arcs(force: int) -> list[Arc]:
    return [Arc("GC", "rise", force, "fall" if force == 0 else "rise"),
            Arc("GC", "fall", force, "rise" if force == 0 else "fall"),
            Arc("SIN", "fall", force, "fall"),
            Arc("SIN", "fall", force, "rise"),
            Arc("SIN", "rise", force, "rise"),
            Arc("SIN", "rise", force, "fall")]


def _out(force: int, sin: int, gc: int, op0: int, op1: int) -> int:
    if gc:
        return force
    return op1 if sin else op0


def _moves(arc: Arc, force: int, op0: int, op1: int) -> bool:
    """Whether the arc's edge, in the bench's order of edges, moves OUT as the arc says."""
    before = {("GC", "rise"): (1, 0), ("GC", "fall"): (1, 1), ("SIN", "fall"): (1, 0),
              ("SIN", "rise"): (0, 0)}[(arc.signal, arc.signal_edge)]
    after = (before[0], 1 - before[1]) if arc.signal == "GC" else (1 - before[0], before[1])
    first = _out(force, *before, op0, op1)
    second = _out(force, *after, op0, op1)
    return first != second and second == (1 if arc.end_edge == "rise" else 0)


FORCE0_BIT = (0, 0, 1)
FORCE1_BIT = (1, 1, 0)
BLOCK = (FORCE0_BIT,) * 8 + (FORCE1_BIT,) * 2
# the widest of the words below, on one decoder, OP0 at 1 in the odd bits and at 0 in the even
WIDE = ((0, 1, 0), (0, 0, 1)) * 16

# the words of the bench: 8 force-0 slices on kit buffers and holders of drive 1 to 16,
# the block's word of 8 force-0 and 2 force-1 slices on buffers and on nor4, the latter
# also with 0.05 pF more on GC from sg13g2_buf_1, as the block's other GC pins slow GC, and
# one slice of either force on the decoder, and 32 force-0 slices with GC at 0 and a slice
# pitch of wire per slice on each select
WORDS = {word.name: word for word in (
    Word("f0x8buf1", (FORCE0_BIT,) * 8, "buf1", "sg13g2_buf_1", "sg13g2_buf_1"),
    Word("f0x8buf4", (FORCE0_BIT,) * 8, "buf4", "sg13g2_buf_1", "sg13g2_buf_1"),
    Word("f0x8buf16", (FORCE0_BIT,) * 8, "buf16", "sg13g2_buf_1", "sg13g2_buf_1"),
    Word("blockbuf1", BLOCK, "buf1", "sg13g2_buf_1", "sg13g2_buf_1"),
    Word("blocknor4", BLOCK, "nor4", "sg13g2_buf_2", "sg13g2_buf_2"),
    Word("blockslowgc", BLOCK, "nor4", "sg13g2_buf_2", "sg13g2_buf_1", gc_pf=0.05),
    Word("onef0", (FORCE0_BIT,), "nor4", "sg13g2_buf_2", "sg13g2_buf_2"),
    Word("onef1", ((1, 0, 1),), "nor4", "sg13g2_buf_2", "sg13g2_buf_2"),
    Word("f0x32nor4", WIDE, "nor4", "sg13g2_buf_2", "sg13g2_buf_2", wire_pf=WIRE_PF * 4, gc_moves=False),
)}

# the specification's rows: each the largest optimism over its words' arcs
CASES = {
    "drivers": ("f0x8buf1", "f0x8buf4", "f0x8buf16", "blockbuf1"),
    "mixed": ("blocknor4", "blockslowgc"),
    "one": ("onef0", "onef1"),
    "wide": ("f0x32nor4",),
}


def deck() -> str:
    """The bench benches/word_context.sp: every word of WORDS side by side, each OUT's delay
    from its word's SIN or GC net, at 50 % of VDD, for every arc."""
    out = ["words of alder_gcdec_1 and alder slices on kit buffers and operand holders",
           "",
           "* Generated by `python3 -m alder.context deck > benches/word_context.sp`; edit",
           "* alder/context.py, not this file.",
           "",
           f".param ramp={RAMP_NS:g}n",
           ".param tgcr=1n tgcf=2.5n tsinf=4n tsinr=5.5n tstop=7n",
           "vdd VDD 0 {vdd}",
           "vss VSS 0 0",
           "vsini SINI 0 pwl(0 {vdd} {tsinf} {vdd} {tsinf+ramp} 0 {tsinr} 0 {tsinr+ramp} {vdd})",
           "vgci GCI 0 pwl(0 0 {tgcr} 0 {tgcr+ramp} {vdd} {tgcf} {vdd} {tgcf+ramp} 0)",
           "",
           "* each OUT into sg13g2_xor2_1 A and sg13g2_and2_1 A",
           ".subckt outload OUT VDD VSS",
           "xxor X1 OUT VSS VDD VSS sg13g2_xor2_1",
           "xand X2 OUT VDD VDD VSS sg13g2_and2_1",
           ".ends"]
    for holder in sorted({word.holder for word in WORDS.values()}):
        for level, (cell, output, inputs, tie) in enumerate(HOLDERS[holder]):
            ports = " ".join([output] + ["VDD" if tie else "VSS"] * len(inputs) + ["VDD", "VSS"])
            out += [f".subckt hold_{holder}_{level} {output} VDD VSS", f"x {ports} {cell}", ".ends"]
    measures = []
    for word in WORDS.values():
        count = len(word.slices)
        outs = " ".join(f"OUT_{i}" for i in range(1, count + 1))
        out += ["", f".subckt word_{word.name} SINI GCI {outs} VDD VSS",
                f"xsin SIN SINI VDD VSS {word.sin_driver}",
                f"xgc GC {'GCI' if word.gc_moves else 'VSS'} VDD VSS {word.gc_driver}",
                "xdec SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1"]
        wire = f"{word.wire_pf * 1000:g}f"
        out += [f"c{pin} {pin} 0 {wire}" for pin in SELECTS]
        if word.gcb_loaded:
            out.append(f"cgcb GCB 0 {wire}")
        if word.gc_pf:
            out.append(f"cgc GC 0 {word.gc_pf * 1000:g}f")
        for i, (force, op0, op1) in enumerate(word.slices, 1):
            out += [f"xop0_{i} OP0_{i} VDD VSS hold_{word.holder}_{op0}",
                    f"xop1_{i} OP1_{i} VDD VSS hold_{word.holder}_{op1}",
                    f"xslice_{i} OP0_{i} OP1_{i} S0 S0B S1 S1B {GATE[force]} OUT_{i} VDD VSS {SLICE[force]}",
                    f"xload_{i} OUT_{i} VDD VSS outload"]
        out.append(".ends")
        nodes = " ".join(f"OUT{i}_{word.name.upper()}" for i in range(1, count + 1))
        out.append(f"x{word.name} SINI GCI {nodes} VDD VSS word_{word.name}")
        for arc in word.arcs():
            start = f"x{word.name}.{arc.signal.lower()}"
            time = {("GC", "rise"): "tgcr", ("GC", "fall"): "tgcf", ("SIN", "fall"): "tsinf",
                    ("SIN", "rise"): "tsinr"}[(arc.signal, arc.signal_edge)]
            for i in word.bits(arc):
                name = f"{arc.name}_{word.name}_{i}"
                measures += [f".meas tran t_{name} trig v({start}) val='vdd/2' td={time} {arc.signal_edge}=1 "
                             f"targ v(OUT{i}_{word.name.upper()}) val='vdd/2' td={time} {arc.end_edge}=1",
                             f".meas tran {name} param='t_{name}*1e9'"]
    out += ["", "* 5 ps steps, as in the word bench", ".tran 5p {tstop}", ""] + measures + [".end"]
    return "\n".join(out) + "\n"


def verilog(word: Word) -> str:
    count = len(word.slices)
    outs = [f"OUT_{i}" for i in range(1, count + 1)]
    gc = "GCI" if word.gc_moves else "1'b0"
    lines = [f"module word (SINI, GCI, {', '.join(outs)});",
             "  input SINI, GCI;",
             f"  output {', '.join(outs)};",
             f"  wire SIN, GC, {', '.join(SELECTS)}, GCB;",
             f"  wire {', '.join(f'OP0_{i}, OP1_{i}' for i in range(1, count + 1))};",
             f"  {word.sin_driver} drive_sin (.A(SINI), .X(SIN));",
             f"  {word.gc_driver} drive_gc (.A({gc}), .X(GC));",
             "  alder_gcdec_1 decoder (.SIN(SIN), .GC(GC), .S0(S0), .S0B(S0B), .S1(S1), "
             ".S1B(S1B), .GCB(GCB));"]
    for i, (force, op0, op1) in enumerate(word.slices, 1):
        for pin, level in (("OP0", op0), ("OP1", op1)):
            cell, output, inputs, tie = HOLDERS[word.holder][level]
            ties = ", ".join(f".{name}(1'b{tie})" for name in inputs)
            lines.append(f"  {cell} hold_{pin}_{i} (.{output}({pin}_{i}), {ties});")
        lines.append(f"  {SLICE[force]} slice_{i} (.OP0(OP0_{i}), .OP1(OP1_{i}), .S0(S0), .S0B(S0B), "
                     f".S1(S1), .S1B(S1B), .{GATE[force]}({GATE[force]}), .OUT(OUT_{i}));")
        lines.append(f"  sg13g2_xor2_1 load_xor_{i} (.A(OUT_{i}), .B(1'b0), .X());")
        lines.append(f"  sg13g2_and2_1 load_and_{i} (.A(OUT_{i}), .B(1'b1), .X());")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def script(word: Word, libraries: Sequence[Path], netlist: Path) -> str:
    lines = ["set_cmd_units -time ns -capacitance pF"]
    lines += [f"read_liberty {{{path}}}" for path in libraries]
    lines += [f"read_verilog {{{netlist}}}",
              "link_design word",
              f"set_input_transition {SLEW_NS:g} [get_ports {{SINI GCI}}]",
              f"set_load {word.wire_pf:g} [get_nets {{{' '.join(SELECTS)}}}]"]
    if word.gcb_loaded:
        lines.append(f"set_load {word.wire_pf:g} [get_nets GCB]")
    if word.gc_pf:
        lines.append(f"set_load {word.gc_pf:g} [get_nets GC]")
    lines += disabled("decoder")
    for arc in word.arcs():
        ends = " ".join(f"OUT_{i}" for i in word.bits(arc))
        lines += [f'puts "arc {arc.name}"',
                  f"report_checks -{arc.signal_edge}_from [get_ports {arc.signal}I] "
                  f"-{arc.end_edge}_to [get_ports {{{ends}}}] -unconstrained -digits 6"]
    lines.append('puts "end of arcs"')
    return "\n".join(lines) + "\n"


def run_sta(word: Word, libraries: Sequence[Path], folder: Path) -> str:
    return time_netlist(word.name, verilog(word), lambda libs, netlist: script(word, libs, netlist),
                        libraries, folder)


def parse_sta(word: Word, text: str) -> dict[str, float]:
    """OpenSTA's delay for every arc of `word`: the slowest OUT's arrival less the arrival
    at the driver's output, SIN or GC."""
    sections = arc_sections(text, word.name, {arc.name: arc.describe() for arc in word.arcs()})
    return {arc.name: _delay(word, arc, sections[arc.name]) for arc in word.arcs()}


def _delay(word: Word, arc: Arc, lines: list[str]) -> float:
    name = f"{arc.name}_{word.name}"
    if any("No paths found" in line for line in lines):
        raise WordError(f"{name}: OpenSTA found no path {arc.describe()}")
    starts = [line for line in lines if line.startswith("Startpoint:")]
    ends = [line for line in lines if line.startswith("Endpoint:")]
    if starts != [f"Startpoint: {arc.signal}I (input port)"] or len(ends) != 1:
        raise WordError(f"{name}: OpenSTA report is not one path from {arc.signal}I")
    end = re.match(r"^Endpoint: OUT_(\d+) \(output port\)$", ends[0])
    if not end or int(end.group(1)) not in word.bits(arc):
        raise WordError(f"{name}: OpenSTA path ends at {ends[0]!r}, not at an OUT that the arc moves")
    driver = re.compile(rf"^\s*{_NUMBER}\s+({_NUMBER})\s+{re.escape(_EDGE[arc.signal_edge])} "
                        rf"drive_{arc.signal.lower()}/X \(\w+\)\s*$")
    times = [float(m.group(1)) for m in (driver.match(line) for line in lines) if m]
    if len(times) != 1:
        raise WordError(f"{name}: OpenSTA path lacks drive_{arc.signal.lower()}/X {arc.signal_edge}")
    out = re.compile(rf"^\s*{_NUMBER}\s+{_NUMBER}\s+{re.escape(_EDGE[arc.end_edge])} "
                     rf"slice_{end.group(1)}/OUT \(\w+\)\s*$")
    if sum(1 for line in lines if out.match(line)) != 1:
        raise WordError(f"{name}: OpenSTA path lacks slice_{end.group(1)}/OUT {arc.end_edge}")
    value = data_arrival(lines, name) - times[0]
    if not value > 0:
        raise WordError(f"{name}: OpenSTA delay {value:.6g} ns from {arc.signal} is not positive")
    return value


def measure_names() -> dict[str, str]:
    names = {}
    for word in WORDS.values():
        for arc in word.arcs():
            for i in word.bits(arc):
                names[f"{arc.name}_{word.name}_{i}"] = f"{word.name} word, bit {i}: {arc.describe()}"
    return names


def slowest(word: Word, delays: Mapping[str, float]) -> dict[str, float]:
    """ngspice's delay for every arc of `word`: its slowest OUT."""
    out = {}
    for arc in word.arcs():
        values = []
        for i in word.bits(arc):
            measure = f"{arc.name}_{word.name}_{i}"
            if measure not in delays:
                raise WordError(f"{measure}: no ngspice delay")
            values.append(delays[measure])
        out[arc.name] = max(values)
    return out


@dataclass(frozen=True)
class Result:
    liberty: dict[str, dict[str, float]]
    ngspice: dict[str, dict[str, float]]
    optimism: dict[str, dict[str, float]]

    def case_pct(self, case: str) -> float:
        return max(max(self.optimism[word].values()) for word in CASES[case])


def corner_result(log: Path, libraries: Sequence[Path], work: Path) -> Result:
    if not log.is_file():
        raise WordError(f"the word_context bench's log is missing: {log}")
    delays = read_delays(log.read_text(), measure_names())
    liberty, ngspice, signed = {}, {}, {}
    for word in WORDS.values():
        ngspice[word.name] = slowest(word, delays)
        liberty[word.name] = parse_sta(word, run_sta(word, libraries, work / word.name))
        signed[word.name] = optimism(word.arcs(), liberty[word.name], ngspice[word.name])
    return Result(liberty, ngspice, signed)


def report(result: Result) -> None:
    for word in WORDS.values():
        for arc in word.arcs():
            print(f"ngspice_{arc.name}_{word.name} = {result.ngspice[word.name][arc.name]:.6g}")
            print(f"liberty_{arc.name}_{word.name} = {result.liberty[word.name][arc.name]:.6g}")
            print(f"optimism_{arc.name}_{word.name}_pct = {result.optimism[word.name][arc.name]:.4g}")
        print(f"optimism_{word.name}_pct = {max(result.optimism[word.name].values()):.4g}")
    for case in CASES:
        print(f"optimism_{case}_pct = {result.case_pct(case):.4g}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m alder.context",
                                 description="words of alder_gcdec_1 and alder slices on kit buffers and "
                                             "operand holders: OpenSTA's optimism against ngspice")
    sub = ap.add_subparsers(dest="command", required=True)
    sub.add_parser("deck", help="print the bench's deck")
    one = sub.add_parser("post", help="one corner; as the bench's post, from $SIGNOFF_DIR and $SIGNOFF_CORNER")
    one.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    one.add_argument("--log", type=Path, help="the bench's ngspice output (default $SIGNOFF_DIR/run.log)")
    one.add_argument("--work", type=Path, help="OpenSTA's folder (default $SIGNOFF_DIR/context_sta)")
    one.add_argument("--root", type=Path, default=Path.cwd())
    args = ap.parse_args(argv)
    if args.command == "deck":
        sys.stdout.write(deck())
        return 0
    try:
        if not args.corner:
            raise WordError("no corner: give --corner or set SIGNOFF_CORNER")
        folder = os.environ.get("SIGNOFF_DIR")
        if (args.log is None or args.work is None) and not folder:
            raise WordError("no run folder: give --log and --work or set SIGNOFF_DIR")
        log = args.log or Path(folder) / "run.log"
        work = args.work or Path(folder) / "context_sta"
        report(corner_result(log, libraries(args.corner, args.root), work))
        return 0
    except WordError as err:
        print(f"alder.context: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
