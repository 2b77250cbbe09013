from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import sys
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from . import sta

SLICES = 8
PITCH_UM = 5.28
METAL2_PF_PER_UM = 1.69121e-4    # the flow's layer RC for Metal2
WIRE_PF = SLICES * PITCH_UM * METAL2_PF_PER_UM
SLEW_NS = 0.0966
LOAD_PF = 0.0234
FAR = f"slice_{SLICES}"
SELECTS = ("S0", "S0B", "S1", "S1B")
DRIVERS = ("nor4", "inv1")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ARRIVAL = re.compile(rf"^\s*({_NUMBER})\s+data arrival time\s*$")
_EDGE = {"rise": "^", "fall": "v"}
_OTHER = {"rise": "fall", "fall": "rise"}


class WordError(RuntimeError):
    """The word's figures cannot be had; the message names the measure, arc or step."""


@dataclass(frozen=True)
class Arc:
    name: str
    signal: str
    signal_edge: str
    end_edge: str

    @property
    def port(self) -> str:
        """The input of the signal's inv_1 driver, the ramp that every delay runs from."""
        return f"{self.signal}N"

    @property
    def port_edge(self) -> str:
        return _OTHER[self.signal_edge]

    def describe(self) -> str:
        return f"{self.signal} {self.signal_edge} ({self.port} {self.port_edge}) -> far OUT {self.end_edge}"


@dataclass(frozen=True)
class Family:
    """The slices of one force: the cell, its gating pin (GC itself, or the decoder's GCB),
    the arcs that the bench's edges make at the far OUT, and the far slice's OP0 and OP1."""

    slice: str
    gate: str
    arcs: tuple[Arc, ...]
    far_operands: tuple[int, int]

    def operands(self, index: int) -> tuple[int, int]:
        """OP0, OP1 of slice `index` (1 next to the decoder), as the word bench holds them:
        the far slice's, swapped on every other slice."""
        op0, op1 = self.far_operands
        return (op0, op1) if (SLICES - index) % 2 == 0 else (op1, op0)


# the far slice holds OP0 = 0, OP1 = 1, so that SIN rising raises OUT
FORCE0 = Family("alder_slice2f0_1", "GC", (
    Arc("sin_out_rise", "SIN", "rise", "rise"),
    Arc("sin_out_fall", "SIN", "fall", "fall"),
    Arc("gc_out_fall", "GC", "rise", "fall"),
    Arc("gc_out_rise", "GC", "fall", "rise"),
), (0, 1))

# the far slice holds OP0 = 1, OP1 = 0, so that OUT is 0 while SIN = 1 and GC rising raises it
FORCE1 = Family("alder_slice2f1_1", "GCB", (
    Arc("sin_out_fall", "SIN", "rise", "fall"),
    Arc("sin_out_rise", "SIN", "fall", "rise"),
    Arc("gc_out_rise", "GC", "rise", "rise"),
    Arc("gc_out_fall", "GC", "fall", "fall"),
), (1, 0))


@dataclass(frozen=True)
class Word:
    """A word of 8 bits in the bench, run once with operands on each of `drivers`: its
    force, the bits whose OUT the bench measures, and for an alder word the kit word of the
    same force that it is held against.  `gcb_slices` force-1 slices follow the 8 on the
    selects and the decoder's GCB, each a pitch of Metal2 further on, and `gcb_pf` hangs on
    GCB at the decoder."""

    name: str
    family: Family
    far_bits: tuple[int, ...] = (SLICES,)
    kit: str | None = None
    drivers: tuple[str, ...] = DRIVERS
    gcb_slices: int = 0
    gcb_pf: float = 0.0

    @property
    def select_pf(self) -> float:
        return (SLICES + self.gcb_slices) * PITCH_UM * METAL2_PF_PER_UM


# alder_gcdec_1 into 8 slices of either force, two alder_gcdec_1 into 4 slices of force 0,
# and the kit's mux2_1 into and2_1 (force 0) or or2_1 (force 1), each with operands held by
# nor4_1 and nand4_1 (nor4) or by inv_1 (inv1)
WORDS = {word.name: word for word in (
    Word("alder8", FORCE0, kit="kit"),
    Word("alder4", FORCE0, (4, SLICES), kit="kit"),
    Word("kit", FORCE0),
    Word("alder8f1", FORCE1, kit="kitf1"),
    Word("kitf1", FORCE1),
    Word("alder8block", FORCE0, drivers=("nor4",), gcb_slices=2),
)}

# the words that OpenSTA times, on the operand drivers that the slices' Liberty arcs assume:
# the gap of TIMED is taken without its sign, that of LOADED signed, as OpenSTA's optimism
TIMED = ("alder8", "alder8f1")
LOADED = ("alder8block",)
TIMED_DRIVERS = "nor4"

# bench word_gcbmax: alder8 with GCB's max_capacitance in the committed Liberty on GCB
GCBMAX = Word("alder8gcbmax", FORCE0, drivers=("nor4",), gcb_pf=0.3)
# GCB's level before GC falls and before SIN falls, as a fraction of VDD, within which
# GCB counts as settled
SETTLED = 0.01


def verilog(word: Word) -> str:
    family = word.family
    count = SLICES + word.gcb_slices
    outs = [f"OUT_{i}" for i in range(1, count + 1)]
    lines = [f"module word (SINN, GCN, {', '.join(outs)});",
             "  input SINN, GCN;",
             f"  output {', '.join(outs)};",
             f"  wire SIN, GC, {', '.join(SELECTS)}, GCB;",
             f"  wire {', '.join(f'OP0_{i}, OP1_{i}' for i in range(1, count + 1))};",
             "  sg13g2_inv_1 drive_sin (.A(SINN), .Y(SIN));",
             "  sg13g2_inv_1 drive_gc (.A(GCN), .Y(GC));",
             "  alder_gcdec_1 decoder (.SIN(SIN), .GC(GC), .S0(S0), .S0B(S0B), .S1(S1), "
             ".S1B(S1B), .GCB(GCB));"]
    for i in range(1, count + 1):
        slice_family = family if i <= SLICES else FORCE1
        for pin, level in zip(("OP0", "OP1"), slice_family.operands(i)):
            net = f"{pin}_{i}"
            if level:
                lines.append(f"  sg13g2_nor4_1 drive_{net} (.Y({net}), .A(1'b0), .B(1'b0), "
                             ".C(1'b0), .D(1'b0));")
            else:
                lines.append(f"  sg13g2_nand4_1 drive_{net} (.Y({net}), .A(1'b1), .B(1'b1), "
                             ".C(1'b1), .D(1'b1));")
        lines.append(f"  {slice_family.slice} slice_{i} (.OP0(OP0_{i}), .OP1(OP1_{i}), .S0(S0), "
                     f".S0B(S0B), .S1(S1), .S1B(S1B), .{slice_family.gate}({slice_family.gate}), "
                     f".OUT(OUT_{i}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def disabled(decoder: str) -> list[str]:
    """The decoder's arcs from GC to the selects, which a word is timed without: the slice's
    GC arc carries each move that GC makes with the selects' lag behind it, and the select
    arcs carry the moves that SIN makes, so a path from GC through a select would time a GC
    move again with a SIN move's table (review row R12). GC to GCB stays: it is a force-1
    word's path to its slices' gating pin."""
    return [f"set_disable_timing -from GC -to {pin} [get_cells {decoder}]" for pin in SELECTS]


def script(word: Word, libraries: Sequence[Path], netlist: Path) -> str:
    family = word.family
    lines = ["set_cmd_units -time ns -capacitance pF"]
    lines += [f"read_liberty {{{path}}}" for path in libraries]
    lines += [f"read_verilog {{{netlist}}}",
              "link_design word",
              f"set_input_transition {SLEW_NS} [get_ports {{SINN GCN}}]",
              f"set_load {LOAD_PF} [get_ports OUT_*]"]
    if word.gcb_slices or word.gcb_pf:
        gcb = (word.select_pf if word.gcb_slices else 0.0) + word.gcb_pf
        lines += [f"set_load {word.select_pf:.6g} [get_nets {{{' '.join(SELECTS)}}}]",
                  f"set_load {WIRE_PF:.6g} [get_nets GC]",
                  f"set_load {gcb:.6g} [get_nets GCB]"]
    else:
        lines.append(f"set_load {WIRE_PF:.6g} [get_nets {{{' '.join(SELECTS)} {family.gate}}}]")
    lines += disabled("decoder")
    for arc in family.arcs:
        lines += [f'puts "arc {arc.name}"',
                  f"report_checks -{arc.port_edge}_from [get_ports {arc.port}] "
                  f"-{arc.end_edge}_to [get_ports OUT_{SLICES}] -unconstrained -digits 6"]
    lines.append('puts "end of arcs"')
    return "\n".join(lines) + "\n"


def run_sta(word: Word, libraries: Sequence[Path], folder: Path) -> str:
    """Runs OpenSTA on `word`, one decoder and its slices, in `folder`; returns its report."""
    return time_netlist(word.name, verilog(word), lambda libs, netlist: script(word, libs, netlist),
                        libraries, folder)


def time_netlist(name: str, netlist_text: str, script_of, libraries: Sequence[Path], folder: Path) -> str:
    """Writes the word's netlist and the script that `script_of(libraries, netlist)` gives
    into `folder`, runs OpenSTA on them and returns its report."""
    if shutil.which("sta") is None:
        raise WordError("OpenSTA (sta) is not on PATH")
    for path in libraries:
        if not Path(path).is_file():
            raise WordError(f"Liberty missing: {path}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "word.v"
    netlist.write_text(netlist_text)
    (folder / "word.tcl").write_text(script_of([Path(p).resolve() for p in libraries], netlist.resolve()))
    return sta.run(folder, "word.tcl", name, WordError)


def parse_sta(word: Word, text: str) -> dict[str, float]:
    """Arrival time at the far OUT for every arc of `word`, from report_checks' full paths."""
    sections = arc_sections(text, word.name, {arc.name: arc.describe() for arc in word.family.arcs})
    return {arc.name: _arrival(word, arc, sections[arc.name]) for arc in word.family.arcs}


def arc_sections(text: str, word: str, arcs: Mapping[str, str]) -> dict[str, list[str]]:
    """The report's lines for each arc of `arcs` (name: what it times), as the script's
    puts marked them; a section printed twice, a report that ends inside one, or a
    missing arc fails."""
    sections, twice, ended = sta.sections(text, "arc", "end of arcs")
    if twice:
        raise WordError(f"{twice[0]}_{word}: OpenSTA report printed twice")
    if not sections:
        raise WordError(f"{word}: no arc in the OpenSTA report")
    if not ended:
        last = list(sections)[-1]
        raise WordError(f"{last}_{word}: OpenSTA report ends inside this arc's report")
    for name, what in arcs.items():
        if name not in sections:
            raise WordError(f"{name}_{word}: no OpenSTA report ({what})")
    return sections


def data_arrival(lines: list[str], name: str) -> float:
    """The one data arrival time of a path's report."""
    arrivals = [m.group(1) for m in (_ARRIVAL.match(l) for l in lines) if m]
    if len(arrivals) != 1:
        raise WordError(f"{name}: {len(arrivals)} data arrival times in the OpenSTA report, expected 1")
    return float(arrivals[0])


def _arrival(word: Word, arc: Arc, lines: list[str]) -> float:
    name = f"{arc.name}_{word.name}"
    why = sta.not_one_path(lines, arc.port, f"OUT_{SLICES}")
    if why:
        raise WordError(f"{name}: OpenSTA {why} {arc.describe()}")
    begin = rf"^\s*{_NUMBER}\s+{_NUMBER}\s+{re.escape(_EDGE[arc.port_edge])} {arc.port} \(in\)\s*$"
    driver = (rf"^\s*{_NUMBER}\s+{_NUMBER}\s+{re.escape(_EDGE[arc.signal_edge])} "
              rf"drive_{arc.signal.lower()}/Y \(sg13g2_inv_1\)\s*$")
    end = (rf"^\s*{_NUMBER}\s+{_NUMBER}\s+{re.escape(_EDGE[arc.end_edge])} "
           rf"{FAR}/OUT \({word.family.slice}\)\s*$")
    for pattern, what in ((begin, f"{arc.port} {arc.port_edge}"),
                          (driver, f"drive_{arc.signal.lower()}/Y {arc.signal_edge}"),
                          (end, f"{FAR}/OUT {arc.end_edge} on {word.family.slice}")):
        if sum(1 for l in lines if re.match(pattern, l)) != 1:
            raise WordError(f"{name}: OpenSTA path lacks {what}")
    value = data_arrival(lines, name)
    if not value > 0:
        raise WordError(f"{name}: OpenSTA arrival {value} ns is not positive")
    return value


def measure_names() -> dict[str, str]:
    """Every far-OUT delay that the bench prints, in ns, with what it measures; a word with
    two far bits names the bit."""
    names = {}
    for word in WORDS.values():
        for drivers in word.drivers:
            for bit in word.far_bits:
                suffix = f"_{word.name}_{drivers}" + (f"_bit{bit}" if len(word.far_bits) > 1 else "")
                for arc in word.family.arcs:
                    names[f"{arc.name}{suffix}"] = (f"{word.name} word, operands on {drivers}, bit {bit}: "
                                                    f"{arc.describe()}")
    return names


def word_delays(measures: Mapping[str, float]) -> dict[str, float]:
    """Each word's delay for every arc and operand driver: the slower of its far bits."""
    out = {}
    for word in WORDS.values():
        for drivers in word.drivers:
            for arc in word.family.arcs:
                name = f"{arc.name}_{word.name}_{drivers}"
                values = []
                for bit in word.far_bits:
                    measure = name + (f"_bit{bit}" if len(word.far_bits) > 1 else "")
                    if measure not in measures:
                        raise WordError(f"{measure}: no ngspice delay")
                    values.append(measures[measure])
                out[name] = max(values)
    return out


def read_measure(text: str, name: str, what: str) -> float:
    """The number of the one `name = number` line in a bench's log; `what` says what it
    measures, for the message when it is missing."""
    lines = [l for l in text.splitlines() if re.match(rf"^\s*{name}\s*=", l)]
    if not lines:
        raise WordError(f"{name}: no ngspice measure in the bench's log ({what})")
    if len(lines) > 1:
        raise WordError(f"{name}: ngspice measure printed {len(lines)} times")
    m = re.match(rf"^\s*{name}\s*=\s*({_NUMBER})\s*$", lines[0])
    if not m:
        raise WordError(f"{name}: ngspice measure failed: {lines[0].strip()!r}")
    return float(m.group(1))


def read_delays(text: str, names: Mapping[str, str]) -> dict[str, float]:
    """Delays in ns from a bench's log, one `name = number` line each; `names` says what
    each measures, for the message when one is missing."""
    found = {}
    for name, what in names.items():
        value = read_measure(text, name, what)
        if not value > 0 or math.isinf(value):
            raise WordError(f"{name}: ngspice delay {value} ns is not positive and finite")
        found[name] = value
    return found


def parse_ngspice(text: str) -> dict[str, float]:
    """The word bench's far-OUT delays in ns."""
    return read_delays(text, measure_names())


def timed_delays(word: Word, delays: Mapping[str, float]) -> dict[str, float]:
    """The ngspice delays of a word that OpenSTA times, by arc."""
    out = {}
    for arc in word.family.arcs:
        name = f"{arc.name}_{word.name}_{TIMED_DRIVERS}"
        if name not in delays:
            raise WordError(f"{name}: no ngspice delay")
        out[arc.name] = delays[name]
    return out


def gaps(arcs: Sequence[Arc], liberty: Mapping[str, float], ngspice: Mapping[str, float]) -> dict[str, float]:
    """|liberty - ngspice| / ngspice in % for every arc."""
    return {arc: abs(pct) for arc, pct in optimism(arcs, liberty, ngspice).items()}


def optimism(arcs: Sequence[Arc], liberty: Mapping[str, float], ngspice: Mapping[str, float]) -> dict[str, float]:
    """(ngspice - liberty) / ngspice in % for every arc: above 0 where OpenSTA is faster than
    ngspice."""
    out = {}
    for arc in arcs:
        for source, values in (("OpenSTA", liberty), ("ngspice", ngspice)):
            if arc.name not in values:
                raise WordError(f"{arc.name}: no {source} delay")
        if not ngspice[arc.name] > 0:
            raise WordError(f"{arc.name}: ngspice delay {ngspice[arc.name]} ns is not positive")
        out[arc.name] = (ngspice[arc.name] - liberty[arc.name]) / ngspice[arc.name] * 100
    return out


def against_kit(delays: Mapping[str, float]) -> dict[str, float]:
    """(alder - kit) / kit in % for every arc, alder word and operand driver, the kit word
    of the same force with the same drivers; then the largest over the arcs, above 0 where
    alder is slower."""
    out = {}
    for word in (word for word in WORDS.values() if word.kit):
        for drivers in word.drivers:
            pcts = []
            for arc in word.family.arcs:
                alder_name = f"{arc.name}_{word.name}_{drivers}"
                kit_name = f"{arc.name}_{word.kit}_{drivers}"
                for name in (alder_name, kit_name):
                    if name not in delays:
                        raise WordError(f"{name}: no ngspice delay")
                    if not delays[name] > 0:
                        raise WordError(f"{name}: ngspice delay {delays[name]} ns is not positive")
                pct = (delays[alder_name] - delays[kit_name]) / delays[kit_name] * 100
                out[f"{arc.name}_vs_kit_{word.name}_{drivers}_pct"] = pct
                pcts.append(pct)
            out[f"worst_vs_kit_{word.name}_{drivers}_pct"] = max(pcts)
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
    """One corner's figures: OpenSTA's and ngspice's delays by timed word and arc, their gap
    in % (TIMED) or OpenSTA's optimism in % (LOADED); every word's delays by arc and
    drivers; the alder words against the kit's."""

    liberty: dict[str, dict[str, float]]
    ngspice: dict[str, dict[str, float]]
    pct: dict[str, dict[str, float]]
    delays: dict[str, float]
    kit: dict[str, float]
    optimism: dict[str, dict[str, float]]

    def word_optimism_pct(self, word: str) -> float:
        """The largest optimism over the word's arcs."""
        if not self.optimism.get(word):
            raise WordError(f"{word}: no optimism")
        return max(self.optimism[word].values())

    def word_pct(self, word: str) -> float:
        if not self.pct.get(word):
            raise WordError(f"{word}: no gap")
        return max(self.pct[word].values())

    @property
    def worst_pct(self) -> float:
        """The largest gap over every timed word and arc."""
        if not self.pct:
            raise WordError("no word's gap")
        return max(self.word_pct(word) for word in self.pct)


def corner_gap(log: Path, libraries: Sequence[Path], work: Path) -> Gap:
    if not log.is_file():
        raise WordError(f"the word bench's log is missing: {log}")
    delays = word_delays(parse_ngspice(log.read_text()))
    kit = against_kit(delays)
    liberty, ngspice, pct, signed = {}, {}, {}, {}
    for name in TIMED + LOADED:
        word = WORDS[name]
        ngspice[name] = timed_delays(word, delays)
        liberty[name] = parse_sta(word, run_sta(word, libraries, work / name))
        if name in TIMED:
            pct[name] = gaps(word.family.arcs, liberty[name], ngspice[name])
        else:
            signed[name] = optimism(word.family.arcs, liberty[name], ngspice[name])
    return Gap(liberty, ngspice, pct, delays, kit, signed)


def _print_gap(gap: Gap, prefix: str = "") -> None:
    for name in TIMED:
        for arc in WORDS[name].family.arcs:
            print(f"{prefix}liberty_{arc.name}_{name} = {gap.liberty[name][arc.name]:.6g}")
            print(f"{prefix}gap_{arc.name}_{name}_pct = {gap.pct[name][arc.name]:.4g}")
        print(f"{prefix}gap_{name}_pct = {gap.word_pct(name):.4g}")
    print(f"{prefix}gap_pct = {gap.worst_pct:.4g}")
    for name in LOADED:
        _print_optimism(gap, WORDS[name], prefix)
    # the bench prints the delays of a word with one far bit itself
    for word in (word for word in WORDS.values() if len(word.far_bits) > 1):
        for drivers in word.drivers:
            for arc in word.family.arcs:
                name = f"{arc.name}_{word.name}_{drivers}"
                print(f"{prefix}{name} = {gap.delays[name]:.6g}")
    for name, pct in gap.kit.items():
        print(f"{prefix}{name} = {pct:.4g}")


def _print_optimism(gap: Gap, word: Word, prefix: str = "") -> None:
    for arc in word.family.arcs:
        print(f"{prefix}liberty_{arc.name}_{word.name} = {gap.liberty[word.name][arc.name]:.6g}")
        print(f"{prefix}optimism_{arc.name}_{word.name}_pct = {gap.optimism[word.name][arc.name]:.4g}")
    print(f"{prefix}optimism_{word.name}_pct = {gap.word_optimism_pct(word.name):.4g}")


def settled(text: str) -> dict[str, float]:
    """GCB's levels from the word_gcbmax bench's log, as fractions of VDD; fails unless GCB
    was within SETTLED of its rail before GC fell (gcb_low) and before SIN fell (gcb_high)."""
    found = {}
    for name, rail in (("gcb_low", 0.0), ("gcb_high", 1.0)):
        found[name] = read_measure(text, name, f"GCB's level as a fraction of VDD, {rail:g} when settled")
        if not abs(found[name] - rail) <= SETTLED:
            raise WordError(f"{name}: GCB at {found[name]:.4g} of VDD, not within {SETTLED} of its rail: "
                            f"it had not settled before the next edge")
    return found


def gcbmax_gap(log: Path, libraries: Sequence[Path], work: Path) -> Gap:
    """The word_gcbmax bench's word: OpenSTA's optimism on each arc."""
    if not log.is_file():
        raise WordError(f"the word_gcbmax bench's log is missing: {log}")
    text = log.read_text()
    settled(text)
    names = {f"{arc.name}_{GCBMAX.name}_{TIMED_DRIVERS}": f"{GCBMAX.name} word: {arc.describe()}"
             for arc in GCBMAX.family.arcs}
    delays = read_delays(text, names)
    ngspice = timed_delays(GCBMAX, delays)
    liberty = parse_sta(GCBMAX, run_sta(GCBMAX, libraries, work / GCBMAX.name))
    signed = optimism(GCBMAX.family.arcs, liberty, ngspice)
    return Gap({GCBMAX.name: liberty}, {GCBMAX.name: ngspice}, {}, delays, {}, {GCBMAX.name: signed})


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m alder.word",
                                 description="Liberty (OpenSTA) against ngspice for the words of 8 slices "
                                             "behind one decoder, force 0 and force 1, and the alder "
                                             "words against the kit's")
    sub = ap.add_subparsers(dest="command", required=True)
    for command, bench in (("gap", "word"), ("gcbmax", "word_gcbmax")):
        one = sub.add_parser(command, help=f"one corner; as the {bench} bench's post, from $SIGNOFF_DIR and "
                                           f"$SIGNOFF_CORNER")
        one.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
        one.add_argument("--log", type=Path, help="the bench's ngspice output (default $SIGNOFF_DIR/run.log)")
        one.add_argument("--work", type=Path, help="OpenSTA's folder (default $SIGNOFF_DIR/word_sta)")
        one.add_argument("--root", type=Path, default=Path.cwd())
    worst = sub.add_parser("worst", help="every corner from its own log; the largest gap")
    worst.add_argument("logs", nargs="+", metavar="CORNER=LOG")
    worst.add_argument("--work", type=Path, default=Path("build/word"))
    worst.add_argument("--root", type=Path, default=Path.cwd())
    args = ap.parse_args(argv)

    try:
        if args.command in ("gap", "gcbmax"):
            if not args.corner:
                raise WordError("no corner: give --corner or set SIGNOFF_CORNER")
            folder = os.environ.get("SIGNOFF_DIR")
            if (args.log is None or args.work is None) and not folder:
                raise WordError("no run folder: give --log and --work or set SIGNOFF_DIR")
            log = args.log or Path(folder) / "run.log"
            work = args.work or Path(folder) / "word_sta"
            if args.command == "gap":
                _print_gap(corner_gap(log, libraries(args.corner, args.root), work))
            else:
                _print_optimism(gcbmax_gap(log, libraries(args.corner, args.root), work), GCBMAX)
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
