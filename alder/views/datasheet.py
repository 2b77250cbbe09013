from __future__ import annotations

import itertools
import os
from dataclasses import dataclass
from pathlib import Path

from .. import liberty
from ..draw.lef import macro_area
from ..function import Expr, LogicError
from ..liberty import Group
from . import kit as kits
from .kit import EDGES, LOAD_PF, OUTPUT, SLEW_NS, Instance, Kit, KitFigures
from .tables import DatasheetError, check_units, greatest, power_groups, templates, timing_groups

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
LIB = "lib/alder_{corner}.lib"
LEF = "lef/{cell}.lef"
KIT_LIB = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
COMMAND = "`make datasheets` (`python3 -m alder.views datasheet`)"
WORD_BITS = 8
AREA_TOLERANCE_UM2 = 0.001
NO_ENTRY = "no entry in the datasheet table (alder/views/datasheet.py, SHEETS)"


def force0(mux: str, gate: str) -> Kit:
    return Kit((Instance("mux", mux, {"A0": "OP0", "A1": "OP1", "S": "SIN", "X": "MUX"}),
                Instance("invert", "sg13g2_inv_1", {"A": "GC", "Y": "GCB"}, shared=True),
                Instance("isolate", gate, {"A": "MUX", "B": "GCB", "X": OUTPUT})))


def force1(mux: str, gate: str) -> Kit:
    return Kit((Instance("mux", mux, {"A0": "OP0", "A1": "OP1", "S": "SIN", "X": "MUX"}),
                Instance("isolate", gate, {"A": "MUX", "B": "GC", "X": OUTPUT})))


@dataclass(frozen=True)
class Sheet:
    """What a datasheet says of a cell beyond its Liberty and LEF: what the cell is, its gated
    state over its own pins, the inputs whose arcs it gives (each with the kit netlist's port
    whose path it is set against), the kit cells it replaces, and for a slice the decoder that
    a word of WORD_BITS slices shares."""
    about: str
    gated: str
    arcs: dict[str, str | None]
    kit: Kit | None = None
    decoder: str | None = None
    timing: str = ""
    area: str = ""
    delay: str = ""


def own_decoder(slice: str) -> str:
    return (f"It carries a whole decoder, where a word of {slice} shares one alder_gcdec_1: "
            f"the saving is per word (datasheet of {slice}).")


OPERANDS = ("OP0 and OP1 reach N1 through a transmission gate, so an operand's driver charges N1 when the "
            "operand toggles: that energy is in the pins' capacitance above (charge over swing), not in the "
            "cell's energy. On a toggle of SIN or of the selects, and of GC in a force-0 cell, the operand "
            "drivers also charge N1 through the transmission gate that opens, which neither the pins' "
            "capacitance nor the cell's energy holds, so those rows understate the toggle against the kit's.")
IDEAL_OPERANDS = ("The SIN and GC arcs are made with ideal sources on OP0 and OP1: with kit cells holding OP0 "
                  "and OP1, the SIN arcs and the arcs of GC falling are optimistic and fail the specification's "
                  "5 % or 2 ps at every corner, the more so the weaker the driver.")
SELECT_ARCS = ("The S0 and S1 arcs are made for the moves that alder_gcdec_1 gives the selects in words "
               "from 1 slice to the widest that its max_capacitance of 0.3 pF admits on the selects: at "
               "each slew of the table, the word whose select has that slew, with "
               "SIN at 0.0186, 0.0966 and 0.3294 ns, the slowest counting; they are not given here. A "
               "word's SIN → OUT is the decoder's SIN arc to a select followed by the slice's select arc. "
               "The gating arc holds the selects' lag behind GC in a word of 8 slices. The select and "
               "gating arcs are made with OP0 and OP1 on sg13g2_nor4_1 and sg13g2_nand4_1. From GC, "
               "OpenSTA is faster than ngspice by more than the specification's 5 % in a force-0 "
               "slice with stronger holders or a slower GC, and in a force-1 slice in the block's word "
               "of 10 slices with 2 on GCB (README, bench word_context).")
DECODER_ARCS = ("A move's energy is shared among the outputs that it switches: a toggle of SIN costs the "
                "sum of its four rows, one of GC the sum over the select, its complement and GCB. A word "
                "is timed with the arcs from GC to the selects disabled, since a slice's GC arc holds the "
                "selects' lag behind GC.")

SHEETS = {
    "alder_mux2f0_1": Sheet(
        "Force-0 input-isolating multiplexer with its own decoder. While GC = 0, OUT follows OP0 "
        "(SIN = 0) or OP1 (SIN = 1). With GC = 1 both transmission gates are off and MN1 pulls N1, "
        "and so OUT, to 0, cut off from both operands.",
        "GC", {"OP0": "OP0", "OP1": "OP1", "SIN": "SIN", "GC": "GC"},
        force0("sg13g2_mux2_1", "sg13g2_and2_1"), timing=OPERANDS, area=own_decoder("alder_slice2f0_1"),
        delay=IDEAL_OPERANDS),
    "alder_mux2f0_2": Sheet(
        "alder_mux2f0_1 with INV2 at drive 2: force-0 input-isolating multiplexer with its own "
        "decoder. While GC = 0, OUT follows OP0 (SIN = 0) or OP1 (SIN = 1). With GC = 1 both "
        "transmission gates are off and MN1 pulls N1, and so OUT, to 0.",
        "GC", {"OP0": "OP0", "OP1": "OP1", "SIN": "SIN", "GC": "GC"},
        force0("sg13g2_mux2_2", "sg13g2_and2_2"), timing=OPERANDS, area=own_decoder("alder_slice2f0_1"),
        delay=IDEAL_OPERANDS),
    "alder_mux2f1_1": Sheet(
        "Force-1 input-isolating multiplexer with its own decoder. While GC = 0, OUT follows OP0 "
        "(SIN = 0) or OP1 (SIN = 1). With GC = 1 both transmission gates are off and MP1 pulls N1, "
        "and so OUT, to 1, cut off from both operands.",
        "GC", {"OP0": "OP0", "OP1": "OP1", "SIN": "SIN", "GC": "GC"},
        force1("sg13g2_mux2_1", "sg13g2_or2_1"), timing=OPERANDS, area=own_decoder("alder_slice2f1_1"),
        delay=IDEAL_OPERANDS),
    "alder_slice2f0_1": Sheet(
        "Force-0 bit slice without a decoder: alder_gcdec_1 drives S0, S0B, S1 and S1B of a word's "
        "slices. While GC = 0 the decoder selects OP0 or OP1. With GC = 1 it turns both "
        "transmission gates off and MN1 pulls N1, and so OUT, to 0.",
        "GC", {"OP0": "OP0", "OP1": "OP1", "GC": "GC"},
        force0("sg13g2_mux2_1", "sg13g2_and2_1"), decoder="alder_gcdec_1",
        timing=f"{OPERANDS} {SELECT_ARCS}"),
    "alder_slice2f1_1": Sheet(
        "Force-1 bit slice without a decoder: alder_gcdec_1 drives S0, S0B, S1, S1B and GCB of a "
        "word's slices. While GCB = 1 the decoder selects OP0 or OP1. With GCB = 0 it turns both "
        "transmission gates off and MP1 pulls N1, and so OUT, to 1.",
        "!GCB", {"OP0": "OP0", "OP1": "OP1", "GCB": "GC"},
        force1("sg13g2_mux2_1", "sg13g2_or2_1"), decoder="alder_gcdec_1",
        timing=f"{OPERANDS} {SELECT_ARCS}"),
    "alder_gcdec_1": Sheet(
        "Select decoder that a word of slices shares: two NOR2 make S0 and S1, two NAND2 their "
        "complements S0B and S1B, so that every select is at most two gate stages from SIN and from "
        "GC, and an inverter of its own drives GCB, so that a load on GCB does not slow S0B and S1B. "
        "With GC = 1 both selects are 0, their complements 1 and GCB 0, which turns every slice's "
        "transmission gates off.",
        "GC", {"SIN": None, "GC": None}, timing=DECODER_ARCS),
}


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    delay: dict[str, float]
    transition: dict[str, float]
    energy: float


def _cell(library: Group, cell: str) -> Group:
    found = liberty.cells(library)
    if cell not in found:
        raise DatasheetError(f"{cell} is not a cell of {library.source}")
    return found[cell]


def arc(cell: Group, library_templates: dict, output: str, related: str) -> Arc:
    """Delay, output transition and energy per toggle of one arc at the kit's reference point:
    each table the greatest over the arc's timing or internal_power groups, the energy the mean
    of OUT's rising and falling edge."""
    pin = liberty.pins(cell)[output]
    what = f"{cell.where}, pin {output}"
    timings = timing_groups(pin, related)
    if not timings:
        raise DatasheetError(f"{what}: no timing from {related}")
    powers = power_groups(pin, related)
    if not powers:
        raise DatasheetError(f"{what}: no internal_power from {related}")

    def read(groups, kind):
        return greatest(groups, kind, library_templates, SLEW_NS, LOAD_PF, f"{what} from {related}")

    delay = {"rise": read(timings, "cell_rise"), "fall": read(timings, "cell_fall")}
    transition = {"rise": read(timings, "rise_transition"), "fall": read(timings, "fall_transition")}
    energy = (read(powers, "rise_power") + read(powers, "fall_power")) / 2
    return Arc(related, output, delay, transition, energy)


def arcs(cell: Group, library_templates: dict, related: list[str]) -> list[Arc]:
    """Every arc from the given inputs, by input and then by output in Liberty order."""
    pins = liberty.pins(cell)
    for name in related:
        if name not in pins or liberty.direction(pins[name]) != "input":
            raise DatasheetError(f"{cell.where}: no input {name}")
    outputs = [name for name, pin in pins.items() if liberty.direction(pin) == "output"]
    found = []
    for name in related:
        timed = [o for o in outputs if timing_groups(pins[o], name)]
        if not timed:
            raise DatasheetError(f"{cell.where}: no timing from {name}")
        found += [arc(cell, library_templates, o, name) for o in timed]
    return found


def _side(condition: str, gate: Expr, where: str) -> bool:
    """Whether a leakage state (a `when`) is gated; one that is both stops it."""
    try:
        expression = Expr(condition)
    except LogicError as error:
        raise DatasheetError(f"{where}: {error}") from None
    missing = gate.pins - expression.pins
    if missing:
        raise DatasheetError(f"{where}: when {condition} does not name {', '.join(sorted(missing))}")
    names = sorted(expression.pins)
    sides = set()
    for levels in itertools.product((False, True), repeat=len(names)):
        values = dict(zip(names, levels))
        if expression(values):
            sides.add(gate(values))
    if len(sides) != 1:
        raise DatasheetError(f"{where}: when {condition} is not one side of the gated state {gate.text}")
    return sides.pop()


def leakage(cell: Group, gated: str) -> dict[bool, float]:
    """Leakage in pW, the mean over the cell's leakage_power states apart for the gated state
    (True) and the active one (False)."""
    try:
        gate = Expr(gated)
    except LogicError as error:
        raise DatasheetError(f"{cell.where}: gated state {error}") from None
    sums: dict[bool, list[float]] = {True: [], False: []}
    for group in cell.subgroups("leakage_power"):
        condition = group.attributes.get("when")
        if condition is None:
            raise DatasheetError(f"{group.where}: no when")
        try:
            value = float(group.attributes["value"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{group.where}: no value") from None
        sums[_side(condition, gate, group.where)].append(value)
    for side, values in sums.items():
        if not values:
            raise DatasheetError(f"{cell.where}: no leakage_power in the {'gated' if side else 'active'} state")
    return {side: sum(values) / len(values) for side, values in sums.items()}


def lef_area(path: Path, cell: str) -> float:
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read: {error.strerror}") from None
    found = macro_area(text, cell)
    if found is None:
        raise DatasheetError(f"{path}: no MACRO {cell} with a SIZE")
    return found


def area(cell: Group, lef: Path) -> float:
    """The LEF's SIZE, which the Liberty's area must equal."""
    drawn = lef_area(lef, cell.name)
    try:
        stated = float(cell.attributes["area"])
    except (KeyError, ValueError):
        raise DatasheetError(f"{cell.where}: no area") from None
    if abs(drawn - stated) > AREA_TOLERANCE_UM2:
        raise DatasheetError(f"{cell.where}: area {stated:g} um2, but {lef} gives {drawn:g} um2")
    return drawn


@dataclass
class Sources:
    """The Liberty of every corner, alder's and the kit's, read once; the patterns that name
    them, which each datasheet's first lines give."""
    corners: list[str]
    alder: dict[str, Group]
    kit: dict[str, Group]
    kit_paths: dict[str, Path]
    lef: str
    lib: str
    kit_lib: str
    work: Path


def read_sources(corners: list[str], work: Path, lib: str = LIB, lef: str = LEF, kit_lib: str = KIT_LIB) -> Sources:
    """`work` is OpenSTA's folder."""
    if "$PDK_ROOT" in kit_lib and not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set")
    alder, kit, kit_paths = {}, {}, {}
    for corner in corners:
        alder[corner] = liberty.read_liberty(lib.format(corner=corner))
        kit_paths[corner] = Path(os.path.expandvars(kit_lib.format(corner=corner)))
        kit[corner] = liberty.read_liberty(kit_paths[corner])
        for library in (alder[corner], kit[corner]):
            check_units(library)
    return Sources(list(corners), alder, kit, kit_paths, lef, lib, kit_lib, work)


def _kit_figures(sources: Sources, kit: Kit, cache: dict) -> dict[str, KitFigures]:
    # kits with equal netlists are one, and OpenSTA runs once on each
    key = repr(kit)
    if key not in cache:
        folder = sources.work / f"kit{len(cache) + 1}"
        cache[key] = {corner: kits.figures(kit, sources.kit[corner], sources.kit_paths[corner], folder / corner)
                      for corner in sources.corners}
    return cache[key]


def _kit_area(sources: Sources, kit: Kit) -> float:
    cells = kits.kit_cells(kit, sources.kit[sources.corners[0]])
    total = 0.0
    for instance in kit.instances:
        if not instance.shared:
            try:
                total += float(cells[instance.cell].attributes["area"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{cells[instance.cell].where}: no area") from None
    return total


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _pct(ours: float, theirs: float) -> str:
    change = (ours - theirs) / theirs * 100
    return f"{abs(change):.1f} % {'larger' if change > 0 else 'smaller'}"


def _pair(values: dict[str, float]) -> str:
    return f"{values['rise']:.3f} / {values['fall']:.3f}"


def _sources_line(sources: Sources, lefs: list[str]) -> str:
    lib = sources.lib.replace("{corner}", "CORNER")
    kit_lib = sources.kit_lib.replace("{corner}", "CORNER")
    files = ", ".join(f"`{name}`" for name in lefs)
    return (f"*Generated by {COMMAND} from `{lib}`, {files} and the kit's `{kit_lib}`, CORNER being "
            f"{', '.join(sources.corners[:-1])} and {sources.corners[-1]}; the kit's cells in series "
            f"are timed by OpenSTA. Do not edit.*")


def _pins(cells: dict[str, Group], corners: list[str]) -> list[str]:
    pins = {corner: liberty.pins(cells[corner]) for corner in corners}
    first = pins[corners[0]]
    inputs = [p for p in first if liberty.direction(first[p]) == "input"]
    outputs = [p for p in first if liberty.direction(first[p]) == "output"]
    lines = []
    for output in outputs:
        function = liberty.function(first[output])
        if function is None:
            raise DatasheetError(f"{first[output].where}: no function")
        lines.append(f"    {output} = {function}")
    rows = []
    for name in inputs + outputs:
        row = [name, liberty.direction(first[name])]
        for corner in corners:
            if name not in pins[corner]:
                raise DatasheetError(f"{cells[corner].where}: no pin {name}")
            if name in outputs:
                row.append("")
                continue
            try:
                row.append(f"{float(pins[corner][name].attributes['capacitance']) * 1000:.2f}")
            except (KeyError, ValueError):
                raise DatasheetError(f"{pins[corner][name].where}: no capacitance") from None
        rows.append(row)
    lines += ["", "Input capacitance in fF:", ""]
    lines += _table(["pin", "direction"] + corners, rows)
    limits: dict[str | None, list[str]] = {}
    for output in outputs:
        given = {pins[c][output].attributes.get("max_capacitance") for c in corners}
        limits.setdefault(given.pop() if len(given) == 1 else None, []).append(output)
    for limit, names in limits.items():
        if limit is not None:
            subject = f"{names[0]} drives"
            if len(names) > 1:
                subject = f"{', '.join(names[:-1])} and {names[-1]} each drive"
            lines += ["", f"{subject} at most {limit} pF (max_capacitance) at every corner."]
    return lines


def _area(cell: str, entry: Sheet, sources: Sources, sheets: dict[str, Sheet],
          drawn: list[str]) -> tuple[list[str], list[str]]:
    """The area section and the LEF files it read."""
    first = sources.alder[sources.corners[0]]
    lef = sources.lef.format(cell=cell)
    own = area(_cell(first, cell), Path(lef))
    if entry.decoder is None and entry.kit is not None:
        kit_area = _kit_area(sources, entry.kit)
        lines = _table(["cells", "area (um2)"], [[cell, f"{own:.3f}"], [entry.kit.name, f"{kit_area:.3f}"]])
        lines += ["", f"{cell} is {_pct(own, kit_area)} than {entry.kit.name}. {entry.area}".rstrip()]
        return lines, [lef]

    if entry.decoder is not None:
        decoder, word = entry.decoder, [(cell, entry)]
    else:
        decoder = cell
        word = [(name, sheets[name]) for name in drawn if name in sheets and sheets[name].decoder == cell]
        if not word:
            raise DatasheetError(f"{cell}: no drawn slice names it as its decoder")
    decoder_lef = sources.lef.format(cell=decoder)
    decoder_area = area(_cell(first, decoder), Path(decoder_lef))
    rows, sentences, lefs = [], [], [lef, decoder_lef]
    for name, slice_entry in word:
        slice_lef = sources.lef.format(cell=name)
        bit = area(_cell(first, name), Path(slice_lef)) + decoder_area / WORD_BITS
        kit_area = _kit_area(sources, slice_entry.kit)
        rows += [[f"{name} + 1/{WORD_BITS} {decoder}", f"{bit:.3f}"], [slice_entry.kit.name, f"{kit_area:.3f}"]]
        sentences.append(f"A bit of {name} with its share of {decoder} is {_pct(bit, kit_area)} "
                         f"than {slice_entry.kit.name}.")
        lefs.append(slice_lef)
    lines = [f"{cell} takes {own:.3f} um2. Per bit of a word of {WORD_BITS} slices behind one {decoder}:", ""]
    lines += _table(["cells", "area per bit (um2)"], rows) + ["", " ".join(sentences)]
    return lines, lefs


def _shared(kit: Kit | None) -> list[str]:
    if kit is None:
        return []
    return [f"{i.cell} ({', '.join(f'{pin} = {net}' for pin, net in i.pins.items())}) serves a whole word: "
            f"it is on the kit's paths below, and in neither the kit's area nor its leakage."
            for i in kit.instances if i.shared]


def _timing(cell: str, entry: Sheet, sources: Sources, kit_figures: dict[str, KitFigures] | None) -> list[str]:
    cells = {corner: _cell(sources.alder[corner], cell) for corner in sources.corners}
    found = {corner: arcs(cells[corner], templates(sources.alder[corner]), list(entry.arcs))
             for corner in sources.corners}
    head = ["arc", "corner", "delay rise / fall (ns)", "transition rise / fall (ns)", "energy (fJ)"]
    if kit_figures:
        head = ["arc", "corner", "delay rise / fall (ns)", "kit", "transition rise / fall (ns)", "kit",
                "energy (fJ)", "kit"]
    rows, paths = [], {}
    for number, one in enumerate(found[sources.corners[0]]):
        port = entry.arcs[one.related] if one.output == OUTPUT else None
        for corner in sources.corners:
            ours = found[corner][number]
            energy = f"{ours.energy * 1000:.2f}"
            row = [f"{one.related} → {one.output}", corner, _pair(ours.delay)]
            if not kit_figures:
                rows.append(row + [_pair(ours.transition), energy])
                continue
            if port is None:
                rows.append(row + ["", _pair(ours.transition), "", energy, ""])
                continue
            theirs = kit_figures[corner]
            for edge in EDGES:
                if (port, edge) not in theirs.paths:
                    raise DatasheetError(f"{entry.kit.name}: no path from {port}")
                paths.setdefault(one.related, set()).add(theirs.paths[port, edge].describe())
            delay = {e: theirs.paths[port, e].delay for e in EDGES}
            transition = {e: theirs.paths[port, e].transition for e in EDGES}
            kit_energy = sum(theirs.energy[port, e] for e in EDGES) / len(EDGES)
            rows.append(row + [_pair(delay), _pair(ours.transition), _pair(transition), energy,
                               f"{kit_energy * 1000:.2f}"])
    lines = _table(head, rows)
    if entry.delay:
        lines += ["", entry.delay]
    lines += ["", f"Delay runs from the input's 50 % to the output's, transition is the output's 20 to 80 %, "
                  f"each for the output rising and falling, at input slew {SLEW_NS} ns and load {LOAD_PF} pF, "
                  f"the kit's reference point; each is the greatest over the arc's timing groups. Energy per "
                  f"toggle is the mean of the two edges' internal energy, without the load's own."]
    if kit_figures:
        for pin, described in paths.items():
            if len(described) != 1:
                raise DatasheetError(f"{entry.kit.name}: OpenSTA's path for {pin} differs between edges "
                                     f"or corners: {'; '.join(sorted(described))}")
        lines += ["", f"The kit columns are OpenSTA's path through {entry.kit.name} in series, on a netlist "
                      f"of those cells at the same input slew and load; its energy adds each cell's internal "
                      f"energy at the slew and load of that path (the greatest over the cell's states) and "
                      f"C·V² of a net between them where it rises.", ""]
        lines += _table(["arc", "kit path"], [[f"{pin} → {OUTPUT}", described.pop()]
                                              for pin, described in paths.items()])
    if entry.timing:
        lines += ["", entry.timing]
    return lines


def _leakage(cell: str, entry: Sheet, sources: Sources, sheets: dict[str, Sheet],
             kit_figures: dict[str, KitFigures] | None) -> list[str]:
    own = {corner: leakage(_cell(sources.alder[corner], cell), entry.gated) for corner in sources.corners}
    column = f"{cell} (pW)"
    if entry.decoder is not None:
        if entry.decoder not in sheets:
            raise DatasheetError(f"{entry.decoder}: {NO_ENTRY}")
        for corner in sources.corners:
            share = leakage(_cell(sources.alder[corner], entry.decoder), sheets[entry.decoder].gated)
            own[corner] = {side: own[corner][side] + share[side] / WORD_BITS for side in own[corner]}
        column = f"{cell} + 1/{WORD_BITS} {entry.decoder} (pW)"
    rows = []
    for corner in sources.corners:
        for side, state in ((False, f"active (not {entry.gated})"), (True, f"gated ({entry.gated})")):
            row = [corner, state, f"{own[corner][side]:.1f}"]
            if kit_figures:
                row.append(f"{kit_figures[corner].leakage[side]:.1f}")
            rows.append(row)
    head = ["corner", "state", column] + ([f"{entry.kit.name} (pW)"] if kit_figures else [])
    text = "Each figure is the mean over the states that the Liberty lists"
    if kit_figures:
        text += f"; the kit's over every level of its inputs, gated where {entry.kit.gated}"
    return _table(head, rows) + ["", text + "."]


def sheet(cell: str, sources: Sources, sheets: dict[str, Sheet] = SHEETS, drawn: list[str] | None = None,
          cache: dict | None = None) -> str:
    """The datasheet of one drawn cell, in Markdown."""
    if cell not in sheets:
        raise DatasheetError(f"{cell}: {NO_ENTRY}")
    entry = sheets[cell]
    cells = {corner: _cell(sources.alder[corner], cell) for corner in sources.corners}
    kit_figures = _kit_figures(sources, entry.kit, {} if cache is None else cache) if entry.kit else None
    area_lines, lefs = _area(cell, entry, sources, sheets, drawn or [cell])

    lines = [f"# {cell}", "", _sources_line(sources, list(dict.fromkeys(lefs))), "", entry.about, ""]
    lines += _pins(cells, sources.corners)
    shared = _shared(entry.kit)
    lines += ["", "## Area", ""] + area_lines + ([""] + shared if shared else [])
    lines += ["", f"## Delay, transition and energy at {SLEW_NS} ns and {LOAD_PF} pF", ""]
    lines += _timing(cell, entry, sources, kit_figures)
    lines += ["", "## Leakage", ""] + _leakage(cell, entry, sources, sheets, kit_figures)
    return "\n".join(lines) + "\n"


def write_sheets(cells: list[str], out: Path, sources: Sources, sheets: dict[str, Sheet] = SHEETS) -> list[Path]:
    """Write OUT/CELL.md for every cell; nothing is written unless every sheet is."""
    cache: dict = {}
    texts = {cell: sheet(cell, sources, sheets, cells, cache) for cell in cells}
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        path = out / f"{cell}.md"
        path.write_text(text)
        written.append(path)
    return written
