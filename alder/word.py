from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

SLICES = 8
PITCH_UM = 5.28
METAL2_PF_PER_UM = 1.69121e-4    # the flow's layer RC for Metal2
WIRE_PF = SLICES * PITCH_UM * METAL2_PF_PER_UM
SLEW_NS = 0.0966
LOAD_PF = 0.0234
FAR = f"slice_{SLICES}"
SELECTS = ("S0", "S0B", "S1", "S1B")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ARRIVAL = re.compile(rf"^\s*({_NUMBER})\s+data arrival time\s*$")
_EDGE = {"rise": "^", "fall": "v"}


class WordError(RuntimeError):
    """The word's Liberty-to-ngspice gap cannot be had; the message names the arc or step."""


@dataclass(frozen=True)
class Arc:
    name: str
    start: str
    start_edge: str
    end_edge: str

    def describe(self) -> str:
        return f"{self.start} {self.start_edge} -> {FAR}/OUT {self.end_edge}"


# the far slice holds OP0 = 0, OP1 = 1, so every arc runs through its S1
ARCS = (
    Arc("sin_out_rise", "SIN", "rise", "rise"),
    Arc("sin_out_fall", "SIN", "fall", "fall"),
    Arc("gc_out_fall", "GC", "rise", "fall"),
    Arc("gc_out_rise", "GC", "fall", "rise"),
)


def operands(index: int) -> tuple[int, int]:
    """OP0, OP1 of slice `index` (1 next to the decoder), as the word bench holds them."""
    return (0, 1) if index % 2 == 0 else (1, 0)


def verilog() -> str:
    outs = [f"OUT_{i}" for i in range(1, SLICES + 1)]
    lines = [f"module word (SIN, GC, {', '.join(outs)});",
             "  input SIN, GC;",
             f"  output {', '.join(outs)};",
             f"  wire {', '.join(SELECTS)}, GCB;",
             f"  wire {', '.join(f'OP0_{i}, OP1_{i}' for i in range(1, SLICES + 1))};",
             "  alder_gcdec_1 decoder (.SIN(SIN), .GC(GC), .S0(S0), .S0B(S0B), .S1(S1), "
             ".S1B(S1B), .GCB(GCB));"]
    for i in range(1, SLICES + 1):
        for pin, level in zip(("OP0", "OP1"), operands(i)):
            net = f"{pin}_{i}"
            if level:
                lines.append(f"  sg13g2_nor4_1 drive_{net} (.Y({net}), .A(1'b0), .B(1'b0), "
                             ".C(1'b0), .D(1'b0));")
            else:
                lines.append(f"  sg13g2_nand4_1 drive_{net} (.Y({net}), .A(1'b1), .B(1'b1), "
                             ".C(1'b1), .D(1'b1));")
        lines.append(f"  alder_slice2f0_1 slice_{i} (.OP0(OP0_{i}), .OP1(OP1_{i}), .S0(S0), "
                     f".S0B(S0B), .S1(S1), .S1B(S1B), .GC(GC), .OUT(OUT_{i}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def script(libraries: Sequence[Path], netlist: Path) -> str:
    lines = ["set_cmd_units -time ns -capacitance pF"]
    lines += [f"read_liberty {{{path}}}" for path in libraries]
    lines += [f"read_verilog {{{netlist}}}",
              "link_design word",
              f"set_input_transition {SLEW_NS} [get_ports {{SIN GC}}]",
              f"set_load {LOAD_PF} [get_ports OUT_*]",
              f"set_load {WIRE_PF:.6g} [get_nets {{{' '.join(SELECTS)}}}]"]
    for arc in ARCS:
        lines += [f'puts "arc {arc.name}"',
                  f"report_checks -{arc.start_edge}_from [get_ports {arc.start}] "
                  f"-through [get_pins {FAR}/S1] -{arc.end_edge}_to [get_ports OUT_{SLICES}] "
                  "-unconstrained -digits 6"]
    lines.append('puts "end of arcs"')
    return "\n".join(lines) + "\n"


def run_sta(libraries: Sequence[Path], folder: Path) -> str:
    """Runs OpenSTA on the word in `folder`; returns its report."""
    if shutil.which("sta") is None:
        raise WordError("OpenSTA (sta) is not on PATH")
    for path in libraries:
        if not Path(path).is_file():
            raise WordError(f"Liberty missing: {path}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "word.v"
    netlist.write_text(verilog())
    (folder / "word.tcl").write_text(script([Path(p).resolve() for p in libraries], netlist.resolve()))
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "word.tcl"], cwd=folder,
                          capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (folder / "sta.log").write_text(text)
    problems = [line.strip() for line in text.splitlines() if re.match(r"^\s*(Warning|Error)\b", line)]
    if proc.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit {proc.returncode}"
        raise WordError(f"OpenSTA failed: {detail} (log: {folder / 'sta.log'})")
    return text


def parse_sta(text: str) -> dict[str, float]:
    """Arrival time at the far OUT for every arc, from report_checks' full paths."""
    sections: dict[str, list[str]] = {}
    current: list[str] | None = None
    for line in text.splitlines():
        head = re.match(r"^arc (\S+)$", line.strip())
        if head:
            if head.group(1) in sections:
                raise WordError(f"{head.group(1)}: OpenSTA report printed twice")
            current = sections.setdefault(head.group(1), [])
        elif line.strip() == "end of arcs":
            current = None
        elif current is not None:
            current.append(line)
    if not any(line.strip() == "end of arcs" for line in text.splitlines()):
        last = list(sections)[-1] if sections else ARCS[0].name
        raise WordError(f"{last}: OpenSTA report ends inside this arc's report")
    found = {}
    for arc in ARCS:
        if arc.name not in sections:
            raise WordError(f"{arc.name}: no OpenSTA report ({arc.describe()})")
        found[arc.name] = _arrival(arc, sections[arc.name])
    return found


def _arrival(arc: Arc, lines: list[str]) -> float:
    body = "\n".join(lines)
    if "No paths found" in body:
        raise WordError(f"{arc.name}: OpenSTA found no path {arc.describe()} through {FAR}/S1")
    starts = [l for l in lines if l.startswith("Startpoint:")]
    ends = [l for l in lines if l.startswith("Endpoint:")]
    if starts != [f"Startpoint: {arc.start} (input port)"] or ends != [f"Endpoint: OUT_{SLICES} (output port)"]:
        raise WordError(f"{arc.name}: OpenSTA report is not one path {arc.describe()}")
    begin = rf"^\s*{_NUMBER}\s+{_NUMBER}\s+{re.escape(_EDGE[arc.start_edge])} {arc.start} \(in\)\s*$"
    through = rf"^\s*{_NUMBER}\s+{_NUMBER}\s+[\^v] decoder/S1 \(alder_gcdec_1\)\s*$"
    end = rf"^\s*{_NUMBER}\s+{_NUMBER}\s+{re.escape(_EDGE[arc.end_edge])} {FAR}/OUT \(alder_slice2f0_1\)\s*$"
    for pattern, what in ((begin, f"{arc.start} {arc.start_edge}"), (through, "decoder/S1"),
                          (end, f"{FAR}/OUT {arc.end_edge}")):
        if sum(1 for l in lines if re.match(pattern, l)) != 1:
            raise WordError(f"{arc.name}: OpenSTA path lacks {what}")
    arrivals = [m.group(1) for m in (_ARRIVAL.match(l) for l in lines) if m]
    if len(arrivals) != 1:
        raise WordError(f"{arc.name}: {len(arrivals)} data arrival times in the OpenSTA report, expected 1")
    value = float(arrivals[0])
    if not value > 0:
        raise WordError(f"{arc.name}: OpenSTA arrival {value} ns is not positive")
    return value


def parse_ngspice(text: str) -> dict[str, float]:
    """The word bench's far-slice delays in ns, one `name = number` line each."""
    found = {}
    for arc in ARCS:
        lines = [l for l in text.splitlines() if re.match(rf"^\s*{arc.name}\s*=", l)]
        if not lines:
            raise WordError(f"{arc.name}: no ngspice measure in the bench's log ({arc.describe()})")
        if len(lines) > 1:
            raise WordError(f"{arc.name}: ngspice measure printed {len(lines)} times")
        m = re.match(rf"^\s*{arc.name}\s*=\s*({_NUMBER})\s*$", lines[0])
        if not m:
            raise WordError(f"{arc.name}: ngspice measure failed: {lines[0].strip()!r}")
        value = float(m.group(1))
        if not value > 0:
            raise WordError(f"{arc.name}: ngspice delay {value} ns is not positive")
        found[arc.name] = value
    return found


def gaps(liberty: Mapping[str, float], ngspice: Mapping[str, float]) -> dict[str, float]:
    """|liberty - ngspice| / ngspice in % for every arc."""
    out = {}
    for arc in ARCS:
        for source, values in (("OpenSTA", liberty), ("ngspice", ngspice)):
            if arc.name not in values:
                raise WordError(f"{arc.name}: no {source} delay")
        if not ngspice[arc.name] > 0:
            raise WordError(f"{arc.name}: ngspice delay {ngspice[arc.name]} ns is not positive")
        out[arc.name] = abs(liberty[arc.name] - ngspice[arc.name]) / ngspice[arc.name] * 100
    return out


def worst_corner(gap_by_corner: Mapping[str, float]) -> tuple[str, float]:
    """The corner with the largest gap; a missing or unreadable gap fails."""
    if not gap_by_corner:
        raise WordError("no corner's gap to compare")
    for corner, gap in gap_by_corner.items():
        if not isinstance(gap, (int, float)) or math.isnan(gap) or gap < 0:
            raise WordError(f"{corner}: gap {gap!r} is not a percentage")
    corner = max(gap_by_corner, key=lambda c: gap_by_corner[c])
    return corner, gap_by_corner[corner]


def libraries(corner: str, root: Path) -> list[Path]:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise WordError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"
    return [kit, root / "lib" / f"alder_{corner}.lib"]


@dataclass(frozen=True)
class Gap:
    liberty: dict[str, float]
    ngspice: dict[str, float]
    pct: dict[str, float]

    @property
    def worst_pct(self) -> float:
        return max(self.pct.values())


def corner_gap(log: Path, libraries: Sequence[Path], work: Path) -> Gap:
    if not log.is_file():
        raise WordError(f"the word bench's log is missing: {log}")
    ngspice = parse_ngspice(log.read_text())
    liberty = parse_sta(run_sta(libraries, work))
    return Gap(liberty, ngspice, gaps(liberty, ngspice))


def _print_gap(gap: Gap, prefix: str = "") -> None:
    for arc in ARCS:
        print(f"{prefix}liberty_{arc.name} = {gap.liberty[arc.name]:.6g}")
        print(f"{prefix}gap_{arc.name}_pct = {gap.pct[arc.name]:.4g}")
    print(f"{prefix}gap_pct = {gap.worst_pct:.4g}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m alder.word",
                                 description="Liberty (OpenSTA) against ngspice for a word of 8 slices "
                                             "behind one decoder")
    sub = ap.add_subparsers(dest="command", required=True)
    one = sub.add_parser("gap", help="one corner; as the word bench's post, from $SIGNOFF_DIR and $SIGNOFF_CORNER")
    one.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    one.add_argument("--log", type=Path, help="the word bench's ngspice output (default $SIGNOFF_DIR/run.log)")
    one.add_argument("--work", type=Path, help="OpenSTA's folder (default $SIGNOFF_DIR/word_sta)")
    one.add_argument("--root", type=Path, default=Path.cwd())
    worst = sub.add_parser("worst", help="every corner from its own log; the largest gap")
    worst.add_argument("logs", nargs="+", metavar="CORNER=LOG")
    worst.add_argument("--work", type=Path, default=Path("build/word"))
    worst.add_argument("--root", type=Path, default=Path.cwd())
    args = ap.parse_args(argv)

    try:
        if args.command == "gap":
            if not args.corner:
                raise WordError("no corner: give --corner or set SIGNOFF_CORNER")
            folder = os.environ.get("SIGNOFF_DIR")
            if (args.log is None or args.work is None) and not folder:
                raise WordError("no run folder: give --log and --work or set SIGNOFF_DIR")
            log = args.log or Path(folder) / "run.log"
            work = args.work or Path(folder) / "word_sta"
            _print_gap(corner_gap(log, libraries(args.corner, args.root), work))
            return 0

        by_corner = {}
        for item in args.logs:
            corner, sep, log = item.partition("=")
            if not sep or not corner or not log:
                raise WordError(f"expected CORNER=LOG, got {item!r}")
            if corner in by_corner:
                raise WordError(f"{corner} given twice")
            gap = corner_gap(Path(log), libraries(corner, args.root), args.work / corner)
            _print_gap(gap, f"{corner}.")
            by_corner[corner] = gap.worst_pct
        corner, pct = worst_corner(by_corner)
        print(f"worst_corner = {corner}")
        print(f"worst_gap_pct = {pct:.4g}")
        return 0
    except WordError as err:
        print(f"alder.word: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
