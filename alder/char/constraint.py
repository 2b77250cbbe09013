from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import bench
from .bench import MAX_STEP_PS, OPTIONS, SLEW_HIGH, SLEW_LOW, START_NS, STEP_PS, CellView, Grid
from .spice import CharError, Corner, header, run, values

# SIN's setup and hold to GC rising on the decoder.  With NAND complements
# (S1B = NAND(SIN, GCB), S0B = NAND(SINB, GCB)) a SIN edge that comes before GCB has
# fallen pulls the complement that it selects down for up to a GCB delay, opening that
# transmission gate's PMOS after gating has begun.  A SIN edge at `offset` ns after GC
# (both at 50 %) is judged by the least level of that complement: S1B for SIN rising,
# S0B for SIN falling.
#   hold:  the earliest offset at which the complement stays within 10 % of VDD
#   setup: the latest offset before GC at which it still comes within 10 % of VSS, a
#          full select; between the two it makes a runt, which neither selects nor holds
HOLD_LEVEL = 0.9
SETUP_LEVEL = 0.1

# the kit's CONSTRAINT_4x4 index, SIN's slew by GC's
SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)
GRID = Grid(SLEWS_NS, SLEWS_NS)
TEMPLATE = "CONSTRAINT_4x4"

# every output at the kit's index load nearest a word's select net (eight slices' gates
# and Metal2, about 17 fF)
LOAD_PF = 0.0234

# The bracket runs from SIN's edge ending MARGIN_NS before GC's begins to SIN's edge
# beginning MARGIN_NS after GC's ends; STEPS halvings leave it 0.5 ps wide at the fastest
# slews and 2.5 ps at the slowest.
MARGIN_NS = 1.0
STEPS = 12
SETTLE_NS = 1.0

PIN, RELATED = "SIN", "GC"
COMPLEMENTS = {True: "S1B", False: "S0B"}


@dataclass(frozen=True)
class Probe:
    rise: bool      # SIN's edge
    side: str       # "setup" or "hold"

    @property
    def complement(self) -> str:
        return COMPLEMENTS[self.rise]

    @property
    def level(self) -> float:
        return SETUP_LEVEL if self.side == "setup" else HOLD_LEVEL

    @property
    def tag(self) -> str:
        return f"{'r' if self.rise else 'f'}{self.side[0]}"


PROBES = (Probe(True, "setup"), Probe(True, "hold"), Probe(False, "setup"), Probe(False, "hold"))

Point = tuple[int, int]     # SIN's slew index, GC's slew index
Key = tuple[Point, Probe]


@dataclass
class ConstraintResult:
    """Setup and hold of SIN to GC rising in ns, rows by SIN's slew, columns by GC's (None
    where a point was not run), each keyed by SIN's edge: True rising."""

    setup: dict[bool, list[list[float | None]]]
    hold: dict[bool, list[list[float | None]]]


def applies(cell: CellView) -> bool:
    """A decoder: SIN and GC in, both NAND-made complements out. The cells with their own
    decoder make S0B and S1B by inverting S0 and S1, which GC holds low, so a SIN edge
    after GC cannot move them."""
    return {PIN, RELATED} <= set(cell.inputs) and set(COMPLEMENTS.values()) <= set(cell.outputs)


def node(cell: CellView, probe: Probe) -> str:
    """The complement of one copy: its load's node."""
    return f"o{probe.tag}_{probe.complement}".lower()


def reaches(minimum: float, level: float, vdd: float) -> bool:
    """Whether the complement came below `level` of VDD."""
    return minimum < level * vdd


def ramp(slew_ns: float) -> float:
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def span(point: Point) -> float:
    """Half the bracket, in ns either side of GC."""
    return ramp(SLEWS_NS[point[0]]) / 2 + ramp(SLEWS_NS[point[1]]) / 2 + MARGIN_NS


def times(point: Point) -> tuple[float, float]:
    """GC's 50 % time and the transient's stop."""
    sin = ramp(SLEWS_NS[point[0]])
    gc = START_NS + span(point) + sin / 2
    return gc, gc + span(point) + sin / 2 + SETTLE_NS


def _levels(simulate: Callable[[dict[Key, float]], dict[Key, float]], offsets: dict[Key, float],
            label: str) -> dict[Key, float]:
    got = simulate(offsets)
    for (point, probe), offset in offsets.items():
        if (point, probe) not in got:
            raise CharError(f"{label}: no level of {probe.complement} for SIN at {offset:+.4g} ns from GC, "
                            f"SIN slew {SLEWS_NS[point[0]]} ns, GC slew {SLEWS_NS[point[1]]} ns")
    return got


def bisect(points: list[Point], simulate: Callable[[dict[Key, float]], dict[Key, float]], vdd: float,
           label: str, steps: int = STEPS) -> dict[Key, tuple[float, float]]:
    """Each probe's bracket after `steps` halvings: at the low end the complement reaches
    its level, at the high end it does not.  `simulate` gives each key's least level of its
    complement for a SIN edge at the key's offset.  Ends that do not bracket stop it."""
    low = {(point, probe): -span(point) for point in points for probe in PROBES}
    high = {key: -offset for key, offset in low.items()}
    for end, expect in ((low, True), (high, False)):
        got = _levels(simulate, end, label)
        for (point, probe), offset in end.items():
            if reaches(got[(point, probe)], probe.level, vdd) != expect:
                what = "never comes" if expect else "still comes"
                raise CharError(
                    f"{label}: SIN {'rising' if probe.rise else 'falling'} {offset:+.4g} ns from GC "
                    f"{what} below {probe.level:.0%} of VDD on {probe.complement} (least "
                    f"{got[(point, probe)]:.4g} V), SIN slew {SLEWS_NS[point[0]]} ns, GC slew "
                    f"{SLEWS_NS[point[1]]} ns: the {probe.side} has no bracket")
    for _ in range(steps):
        middle = {key: (low[key] + high[key]) / 2 for key in low}
        got = _levels(simulate, middle, label)
        for key, offset in middle.items():
            if reaches(got[key], key[1].level, vdd):
                low[key] = offset
            else:
                high[key] = offset
    return {key: (low[key], high[key]) for key in low}


def result(brackets: dict[Key, tuple[float, float]]) -> ConstraintResult:
    """Setup from the low end (the latest full select), hold from the high end (the
    earliest quiet edge), so that both err on the safe side by at most the bracket."""
    n = len(SLEWS_NS)
    setup = {rise: [[None] * n for _ in range(n)] for rise in (True, False)}
    hold = {rise: [[None] * n for _ in range(n)] for rise in (True, False)}
    for ((sin, gc), probe), (low, high) in brackets.items():
        if probe.side == "setup":
            setup[probe.rise][sin][gc] = -low
        else:
            hold[probe.rise][sin][gc] = high
    return ConstraintResult(setup, hold)


def _name(point: Point, probe: Probe) -> str:
    return f"m_{point[0]}_{point[1]}_{probe.tag}"


def deck(cell: CellView, corner: Corner, models: Path, offsets: dict[Key, float]) -> tuple[str, list[str]]:
    """One transient per point, each after `reset` with every parameter set anew, so that a
    point comes out the same alone as among the whole grid's."""
    points = sorted({point for point, _ in offsets})
    out = [header(f"{cell.name}: setup and hold of {PIN} to {RELATED} rising at {corner.name}",
                  corner, cell.netlist, models), OPTIONS]
    out.append(".param rsin=1n rgc=1n tgc=1n " + " ".join(f"o{probe.tag}=0" for probe in PROBES))
    out.append("vd d 0 {vdd}")
    out.append(f"v{RELATED.lower()} gc 0 pwl(0 0 {{tgc-rgc/2}} 0 {{tgc+rgc/2}} {{vdd}})")
    for probe in PROBES:
        start, end = ("0", "{vdd}") if probe.rise else ("{vdd}", "0")
        at = f"tgc+o{probe.tag}"
        out.append(f"* {PIN} {'rises' if probe.rise else 'falls'}: {probe.complement} against "
                   f"{probe.level:.0%} of VDD for the {probe.side}")
        out.append(f"vs{probe.tag} s{probe.tag} 0 pwl(0 {start} {{{at}-rsin/2}} {start} {{{at}+rsin/2}} {end})")
        nodes = []
        for port in cell.ports:
            if port == PIN:
                nodes.append(f"s{probe.tag}")
            elif port == RELATED:
                nodes.append("gc")
            elif port in cell.supplies:
                nodes.append("d" if cell.supplies[port] == "vdd" else "0")
            elif port in cell.outputs:
                nodes.append(f"o{probe.tag}_{port}".lower())
            elif port in cell.inputs:
                # any other input at 1, the level that a PMOS passes
                nodes.append("d")
            else:
                raise CharError(f"{cell.name}: port {port} is neither input, output nor supply")
        out.append(f"x{probe.tag} {' '.join(nodes)} {cell.name}")
        for output in cell.outputs:
            out.append(f"c{probe.tag}_{output} o{probe.tag}_{output} 0 {LOAD_PF:g}p".lower())
    out.append(".control")
    names = []
    for point in points:
        gc, stop = times(point)
        out.append(f"alterparam rsin={ramp(SLEWS_NS[point[0]]):.6g}n")
        out.append(f"alterparam rgc={ramp(SLEWS_NS[point[1]]):.6g}n")
        out.append(f"alterparam tgc={gc:.6g}n")
        for probe in PROBES:
            out.append(f"alterparam o{probe.tag}={offsets[(point, probe)]:.9g}n")
        out.append("reset")
        out.append(f"tran {STEP_PS}p {stop:.6g}n 0 {MAX_STEP_PS}p")
        for probe in PROBES:
            name = _name(point, probe)
            out.append(f"meas tran {name} min v({node(cell, probe)}) from=0 to={stop:.6g}n")
            names.append(name)
        out.append("destroy all")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n", names


def label(cell: CellView, corner: Corner) -> str:
    return f"{cell.name} setup and hold of {PIN} to {RELATED} at {corner.name}"


def characterise(cell: CellView, corner: Corner, folder: Path, models: Path,
                 points: list[Point] | None = None) -> tuple[ConstraintResult, int]:
    """The setup and hold tables at `points` (default: all), and the number of simulations."""
    if not applies(cell):
        raise CharError(f"{cell.name}: no {PIN} and {RELATED} inputs with {' and '.join(COMPLEMENTS.values())} "
                        f"outputs or nets, so no setup and hold of {PIN}")
    name = label(cell, corner)
    points = points or [(sin, gc) for sin in range(len(SLEWS_NS)) for gc in range(len(SLEWS_NS))]
    runs = []

    def simulate(offsets: dict[Key, float]) -> dict[Key, float]:
        text, names = deck(cell, corner, models, offsets)
        found = values(run(text, folder / f"run{len(runs)}", name, models), names, name)
        runs.append(len(offsets))
        return {key: found[_name(*key)] for key in offsets}

    brackets = bisect(points, simulate, corner.vdd, name)
    return result(brackets), sum(runs)


def middle() -> Point:
    """The point that `make libcheck` re-runs, by the rule of every other table."""
    point = bench.middle(GRID)
    return point.slew, point.load


def _index(values) -> str:
    return '"' + ", ".join(f"{v:.6g}" for v in values) + '"'


def template() -> list[str]:
    return [f"  lu_table_template ({TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f"    index_1 ({_index(SLEWS_NS)});",
            f"    index_2 ({_index(SLEWS_NS)});",
            "  }"]


TIMING_TYPES = {"setup": "non_seq_setup_rising", "hold": "non_seq_hold_rising"}


def groups(found: ConstraintResult) -> list[str]:
    """The timing groups of pin SIN, rise_constraint for SIN rising."""
    out = []
    for side, tables in (("setup", found.setup), ("hold", found.hold)):
        out += ["      timing () {", f'        related_pin : "{RELATED}";',
                f"        timing_type : {TIMING_TYPES[side]};"]
        for kind, rise in (("rise_constraint", True), ("fall_constraint", False)):
            rows = tables[rise]
            if any(v is None for row in rows for v in row):
                raise CharError(f"{side} of {PIN} {'rising' if rise else 'falling'}: the table has points "
                                f"that were not run")
            out += [f"        {kind} ({TEMPLATE}) {{", f"          index_1 ({_index(SLEWS_NS)});",
                    f"          index_2 ({_index(SLEWS_NS)});", "          values ( \\"]
            out += [f"            {_index(row)}{',' if k < len(rows) - 1 else ''} \\" for k, row in enumerate(rows)]
            out += ["          );", "        }"]
        out.append("      }")
    return out
