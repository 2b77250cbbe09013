from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import liberty
from ..function import Expr
from ..liberty import LibertyError
from ..word import SLEW_NS, SLICES, WIRE_PF
from .bench import CellView
from .logic import Move, moves
from .spice import CharError, Corner

# a move's pins as the word drives them: each moving pin's edge in ns after the related pin's
Offsets = dict[Move, dict[str, float]]


@dataclass(frozen=True)
class Word:
    """The decoder that drives a cell's select pins, and the word bench's net around it:
    `fanout` copies of the cell on each select net, `wire_pf` of Metal2 on it, and the
    decoder's inputs driven at `slew_ns`.  The cell's other pins of the decoder's
    input names (GC) come straight from the word's input, with no delay."""

    decoder: str
    fanout: int
    wire_pf: float
    slew_ns: float


# the slices' select and GC arcs are made with their partners as the word bench drives
# them, so that OpenSTA's sum of decoder and slice is the word's delay (review row R12)
WORDS = {
    "alder_slice2f0_1": Word("alder_gcdec_1", SLICES, WIRE_PF, SLEW_NS),
}


def _interpolate(group: liberty.Group, slew: float, load: float) -> float:
    table = liberty.table(group)
    for value, index, what in ((slew, table.index_1, "slew"), (load, table.index_2, "load")):
        if len(index) < 2 or not index[0] <= value <= index[-1]:
            raise CharError(f"{group.where}: {what} {value:.6g} is outside the table's index")

    def bracket(index: list[float], value: float) -> tuple[int, float]:
        k = max(i for i in range(len(index) - 1) if index[i] <= value)
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(table.index_1, slew)
    j, v = bracket(table.index_2, load)
    rows = table.values
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


@dataclass
class _Decoder:
    name: str
    inputs: list[str]
    functions: dict[str, Expr]
    pins: dict[str, liberty.Group]

    def drives(self, vector: dict[str, bool], pins) -> dict[str, bool]:
        return {pin: vector[pin] if pin in self.inputs else self.functions[pin](vector) for pin in pins}

    def delay(self, output: str, related: str, rises: bool, slew: float, load: float, arc: str) -> float:
        kind = "cell_rise" if rises else "cell_fall"
        found = [t for t in liberty.timings(self.pins[output]) if t.related_pin == related]
        if len(found) != 1:
            raise CharError(f"{arc}: {self.name} has {len(found)} timing groups of {output} from "
                            f"{related}, not one")
        tables = found[0].group.subgroups(kind)
        if len(tables) != 1:
            raise CharError(f"{arc}: {found[0].group.where} has {len(tables)} {kind} tables, not one")
        return _interpolate(tables[0], slew, load)


def _read(word: Word, cell: CellView, source: Path, label: str) -> tuple[_Decoder, dict[str, float]]:
    if not source.is_file():
        raise CharError(f"{label}: no Liberty {source}, which gives {word.decoder}'s delays")
    try:
        found = liberty.cells(liberty.read_liberty(source))
        for name in (word.decoder, cell.name):
            if name not in found:
                raise CharError(f"{label}: {source} has no cell {name}")
        pins = liberty.pins(found[word.decoder])
        inputs = [pin for pin, group in pins.items() if liberty.direction(group) == "input"]
        functions = {pin: Expr(liberty.function(group)) for pin, group in pins.items()
                     if liberty.direction(group) == "output" and liberty.function(group)}
        loads = {}
        for pin, group in liberty.pins(found[cell.name]).items():
            if pin in functions:
                try:
                    capacitance = float(group.attributes["capacitance"])
                except (KeyError, ValueError):
                    raise CharError(f"{label}: {group.where} has no capacitance that can be read") from None
                loads[pin] = word.fanout * capacitance + word.wire_pf
        for pin in cell.inputs:
            if pin in functions and pin not in loads:
                raise CharError(f"{label}: {source} gives {cell.name} no pin {pin}")
    except LibertyError as error:
        raise CharError(f"{label}: {error}") from None
    return _Decoder(word.decoder, inputs, functions, pins), loads


def _move(decoder: _Decoder, loads: dict[str, float], word: Word, cell: CellView, move: Move) -> dict[str, float]:
    arc = f"{cell.name} arc {move.pin} ({'rising' if move.rise else 'falling'} with {', '.join(move.group)})"
    driven = [pin for pin in cell.inputs if pin in cell.legal.pins]
    for pin in driven:
        if pin not in decoder.inputs and pin not in decoder.functions:
            raise CharError(f"{arc}: {pin} is neither an input nor an output of {decoder.name}")
    vectors = [dict(zip(decoder.inputs, bits))
               for bits in itertools.product((False, True), repeat=len(decoder.inputs))]
    start = {pin: move.start[pin] for pin in driven}
    end = {pin: move.end[pin] for pin in driven}
    events = [(a, b) for a in vectors for b in vectors
              if decoder.drives(a, driven) == start and decoder.drives(b, driven) == end
              and sum(a[pin] != b[pin] for pin in decoder.inputs) == 1]
    if len(events) != 1:
        raise CharError(f"{arc}: {len(events)} single input events of {decoder.name} make this move, not one")
    before, after = events[0]
    source = next(pin for pin in decoder.inputs if before[pin] != after[pin])
    times = {}
    for pin in move.group:
        if pin == source:
            times[pin] = 0.0
        elif pin in decoder.functions:
            rises = decoder.functions[pin](after)
            times[pin] = decoder.delay(pin, source, rises, word.slew_ns, loads[pin], arc)
        else:
            raise CharError(f"{arc}: {pin} moves, but {source} of {decoder.name} does not move it")
    return {pin: round(times[pin] - times[move.pin], 6) for pin in move.group}


def offsets(cell: CellView, corner: Corner, source: Path | None) -> Offsets:
    """Each legal move's partner edges, in ns after the related pin's, as the decoder of the
    cell's word drives them at `corner`, from the Liberty `source`: the decoder's delay at
    the word's select load (fanout times the cell's pin capacitance, plus the wire) and
    input slew.  Empty for a cell that no decoder drives."""
    word = WORDS.get(cell.name)
    if word is None:
        return {}
    if cell.legal is None:
        raise CharError(f"{cell.name}: driven by {word.decoder} but given no legal expression")
    grouped = [move for pin in cell.arc_pins() for move in moves(pin, cell.inputs, cell.legal)
               if len(move.group) > 1]
    label = (f"{cell.name} arcs {', '.join(dict.fromkeys(move.pin for move in grouped))} at {corner.name}: "
             f"their partners' offsets")
    if source is None:
        raise CharError(f"{label}: no Liberty named for {word.decoder}'s delays")
    decoder, loads = _read(word, cell, source, label)
    return {move: _move(decoder, loads, word, cell, move) for move in grouped}
