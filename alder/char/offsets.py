from __future__ import annotations

import functools
import itertools
import math
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import liberty
from ..function import Expr
from ..liberty import LibertyError
from ..word import SLEW_NS, SLICES, WIRE_PF
from . import spice
from .bench import (DELAY_AT, KIT_GRID, MAX_STEP_PS, OPTIONS, SLEW_HIGH, SLEW_LOW, STEP_PS, CellView,
                    settle_ns, subckt)
from .logic import Move, moves
from .spice import CharError, Corner

# a partner's edge at one point of the grid: its 50 % crossing in ns after the related pin's,
# and its own 20 to 80 % slew in ns, or None where it moves with the related pin's ramp
Partner = tuple[float, float | None]
# each legal move's variants, each a partner map for every slew of the grid; a table point
# takes the slowest variant
Offsets = dict[Move, tuple[tuple[dict[str, Partner], ...], ...]]


@dataclass(frozen=True)
class Word:
    """The decoder that drives a cell's select pins, and the word bench's net around it:
    `fanout` copies of the cell on each select net, `wire_pf` of Metal2 on it, and the
    decoder's inputs driven at `slew_ns`.  The cell's other pins of the decoder's
    input names (GC) come straight from the word's input, with no delay.  `gate` is the
    cell's gating pin, GC itself or the decoder's GCB, whose arc holds every move that
    GC makes.  `contexts` are the slice counts of the words that one decoder serves,
    each with a slice pitch of Metal2 per slice, below the widest word that the
    decoder's max_capacitance admits, which `contexts()` adds; `input_slews_ns` are the
    slews of SIN, which a select arc cannot see, from the fastest of the kit's index up."""

    decoder: str
    fanout: int
    wire_pf: float
    slew_ns: float
    gate: str
    contexts: tuple[int, ...] = (1, 2, 4, 8, 10, 16, 32, 64)
    input_slews_ns: tuple[float, ...] = (0.0186, 0.0966, 0.3294)


# the slices' select and gating arcs are made with their partners as the word bench
# drives them, so that OpenSTA's sum of decoder and slice is the word's delay (review
# row R12)
WORDS = {
    "alder_slice2f0_1": Word("alder_gcdec_1", SLICES, WIRE_PF, SLEW_NS, "GC"),
    "alder_slice2f1_1": Word("alder_gcdec_1", SLICES, WIRE_PF, SLEW_NS, "GCB"),
}

# the decoder's input whose moves belong to the gating pin's arc
GATING = "GC"


@dataclass
class _Decoder:
    name: str
    inputs: list[str]
    functions: dict[str, Expr]
    max_pf: dict[str, float] = field(default_factory=dict)

    def drives(self, vector: dict[str, bool], pins) -> dict[str, bool]:
        return {pin: vector[pin] if pin in self.inputs else self.functions[pin](vector) for pin in pins}


def _events(inputs: list[str]) -> list[tuple[dict[str, bool], dict[str, bool]]]:
    """Every single-input event of the decoder, in an order that one transient can run:
    each input rises and falls with every level of the others."""
    found = []
    for held in itertools.product((False, True), repeat=len(inputs) - 1):
        for mover in inputs:
            others = [pin for pin in inputs if pin != mover]
            low = dict(zip(others, held), **{mover: False})
            high = dict(low, **{mover: True})
            found += [(low, high), (high, low)]
    return found


def period_ns(loads: dict[str, float], ramp_ns: float) -> float:
    """The time between two events of the decoder's run.  The inputs change twice in it,
    to the event's start levels and then the event, and each change takes its ramp and
    the settling of the heaviest load."""
    return 2 * (settle_ns(max(loads.values(), default=0.0), 1) + ramp_ns)


def decoder_deck(decoder: "_Decoder", netlist: Path, corner: Corner, models: Path, loads: dict[str, float],
                 slew_ns: float) -> tuple[str, list[tuple[dict[str, bool], dict[str, bool], str, str]]]:
    """One transient of the extracted decoder, each output on its load in the word, the
    events of `_events` `period_ns` apart; returns the deck and, for each output that an
    event switches, the event, the output and the names of its delay and slew measures."""
    found = subckt(netlist, decoder.name)
    if found is None:
        raise CharError(f"{decoder.name}: {netlist} has no .subckt {decoder.name}")
    ports = found[0]
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    period = period_ns(loads, ramp)
    events = _events(decoder.inputs)
    out = [spice.header(f"{decoder.name}: delays in the word at {corner.name}", corner, netlist, models), OPTIONS]
    out.append("vdd vdd 0 {vdd}")
    for pin in decoder.inputs:
        level = events[0][0][pin]
        points = [f"0 {'{vdd}' if level else 0}"]
        for k, (before, after) in enumerate(events):
            t = (k + 1) * period
            # the levels that the next event starts from, set half a period before it
            for when, new in ((t - period / 2, before[pin]), (t, after[pin])):
                if new != level:
                    points += [f"{when:g}n {'{vdd}' if level else 0}", f"{when + ramp:.6g}n {'{vdd}' if new else 0}"]
                    level = new
        out.append(f"v{pin} {pin} 0 pwl({' '.join(points)})".lower())
    nodes = []
    for port in ports:
        if port in decoder.inputs or port in decoder.functions:
            nodes.append(port.lower())
        elif port.upper() == "VDD":
            nodes.append("vdd")
        elif port.upper() == "VSS":
            nodes.append("0")
        else:
            raise CharError(f"{decoder.name}: port {port} is neither input, output nor supply")
    out.append(f"x0 {' '.join(nodes)} {decoder.name}")
    for pin in decoder.functions:
        if loads.get(pin, 0.0) > 0:
            out.append(f"c{pin} {pin} 0 {loads[pin]:.6g}p".lower())
    stop = (len(events) + 1) * period
    out += [".control", f"tran {STEP_PS}p {stop:g}n 0 {MAX_STEP_PS}p"]
    measures = []
    for k, (before, after) in enumerate(events):
        source = next(pin for pin in decoder.inputs if before[pin] != after[pin])
        trigger = "rise" if after[source] else "fall"
        at = (k + 1) * period - 0.001
        for pin, function in decoder.functions.items():
            if function(before) == function(after):
                continue
            target = "rise" if function(after) else "fall"
            name = f"d{k}_{pin}".lower()
            out.append(f"meas tran {name} trig v({source.lower()}) val={DELAY_AT * corner.vdd:.6g} {trigger}=1 "
                       f"td={at:.6g}n targ v({pin.lower()}) val={DELAY_AT * corner.vdd:.6g} {target}=1 td={at:.6g}n")
            low, high = (SLEW_LOW, SLEW_HIGH) if target == "rise" else (SLEW_HIGH, SLEW_LOW)
            slew = f"s{k}_{pin}".lower()
            out.append(f"meas tran {slew} trig v({pin.lower()}) val={low * corner.vdd:.6g} {target}=1 "
                       f"td={at:.6g}n targ v({pin.lower()}) val={high * corner.vdd:.6g} {target}=1 td={at:.6g}n")
            measures.append((before, after, pin, name, slew))
    out += [".endc", ".end"]
    return "\n".join(out) + "\n", measures


@functools.lru_cache(maxsize=None)
def _measured(name: str, netlist_text: str, netlist: str, corner: Corner, loads: tuple, slew_ns: float,
              inputs: tuple, functions: tuple) -> tuple:
    decoder = _Decoder(name, list(inputs), {pin: Expr(text) for pin, text in functions})
    models = spice.kit_root() / "models"
    text, measures = decoder_deck(decoder, Path(netlist), corner, models, dict(loads), slew_ns)
    label = f"{name} in the word at {corner.name}"
    names = [name for m in measures for name in m[3:]]
    with tempfile.TemporaryDirectory(prefix="alder_decoder_") as folder:
        got = spice.values(spice.run(text, Path(folder), label, models), names, label)
    return tuple((tuple(sorted(before.items())), tuple(sorted(after.items())), pin, got[delay] * 1e9,
                  got[slew] * 1e9) for before, after, pin, delay, slew in measures)


def measure(decoder: "_Decoder", netlist: Path, corner: Corner, loads: dict[str, float],
            slew_ns: float) -> dict[tuple, tuple[float, float]]:
    """The decoder's delay and output slew in ns for each output that an event switches, in
    the word: its outputs on the word's loads and the others open (GCB in a force-0 word),
    its inputs at `slew_ns`.  Keyed by (before, after, output), the vectors as sorted item
    tuples."""
    if not netlist.is_file():
        raise CharError(f"{decoder.name}: no extracted netlist {netlist}")
    # the deck runs in a folder of its own
    netlist = netlist.resolve()
    text = netlist.read_text()
    found = _measured(decoder.name, text, str(netlist), corner, tuple(sorted(loads.items())), slew_ns,
                      tuple(decoder.inputs), tuple(sorted((p, f.text) for p, f in decoder.functions.items())))
    for before, after, pin, delay, slew in found:
        if not delay > 0 or not slew > 0:
            raise CharError(f"{decoder.name} in the word at {corner.name}: delay {delay:.4g} ns and slew "
                            f"{slew:.4g} ns to {pin} from {dict(before)} to {dict(after)}, not both positive")
    return {(before, after, pin): (delay, slew) for before, after, pin, delay, slew in found}


def _read(word: Word, cell: CellView, source: Path, label: str) -> tuple[_Decoder, dict[str, float]]:
    """The decoder's inputs and functions, and the pin capacitance of each of the cell's pins
    that the decoder drives, from the Liberty `source`."""
    if not source.is_file():
        raise CharError(f"{label}: no Liberty {source}, which gives {word.decoder}'s functions and the "
                        f"select loads")
    try:
        found = liberty.cells(liberty.read_liberty(source))
        if word.decoder not in found:
            raise CharError(f"{label}: {source} has no cell {word.decoder}")
        pins = liberty.pins(found[word.decoder])
        inputs = [pin for pin, group in pins.items() if liberty.direction(group) == "input"]
        functions = {pin: Expr(liberty.function(group)) for pin, group in pins.items()
                     if liberty.direction(group) == "output" and liberty.function(group)}
        limits = {}
        for pin in functions:
            try:
                limits[pin] = float(pins[pin].attributes["max_capacitance"])
            except (KeyError, ValueError):
                raise CharError(f"{label}: {pins[pin].where} has no max_capacitance that can be read") from None
        decoder = _Decoder(word.decoder, inputs, functions, limits)
        if cell.name not in found:
            # a cell characterised for the first time: the wire alone, until the merge gives
            # its pins' capacitance and `make lib` characterises it again
            return decoder, {pin: 0.0 for pin in cell.inputs if pin in functions}
        capacitances = {}
        for pin, group in liberty.pins(found[cell.name]).items():
            if pin in functions:
                try:
                    capacitances[pin] = float(group.attributes["capacitance"])
                except (KeyError, ValueError):
                    raise CharError(f"{label}: {group.where} has no capacitance that can be read") from None
        for pin in cell.inputs:
            if pin in functions and pin not in capacitances:
                raise CharError(f"{label}: {source} gives {cell.name} no pin {pin}")
    except LibertyError as error:
        raise CharError(f"{label}: {error}") from None
    return decoder, capacitances


def contexts(word: Word, decoder: _Decoder, capacitances: dict[str, float], label: str) -> tuple[int, ...]:
    """The slice counts of the decoder runs: the word's contexts below the widest word
    that the decoder's max_capacitance admits on every pin that it drives in the cell,
    and that word, each slice with its pin and a slice pitch of Metal2."""
    if not capacitances:
        raise CharError(f"{label}: {decoder.name} drives none of the cell's pins")
    per_slice = loads(word, capacitances, 1)
    # a word that meets a limit to the last digit of the Liberty is admitted
    widest, pin = min((math.floor(decoder.max_pf[pin] / load + 1e-9), pin) for pin, load in per_slice.items())
    if widest < word.fanout:
        raise CharError(f"{label}: {decoder.name}'s max_capacitance on {pin} admits {widest} slices, fewer than "
                        f"the word of {word.fanout} that the gating arc holds")
    return tuple(n for n in word.contexts if n < widest) + (widest,)


def loads(word: Word, capacitances: dict[str, float], slices: int) -> dict[str, float]:
    """Each driven pin's load in a word of `slices`: their pins and a slice pitch of Metal2
    each, so that the word of `fanout` slices carries `wire_pf`."""
    return {pin: slices * capacitance + word.wire_pf * slices / word.fanout
            for pin, capacitance in capacitances.items()}


def _arc(cell: CellView, move: Move) -> str:
    return f"{cell.name} arc {move.pin} ({'rising' if move.rise else 'falling'} with {', '.join(move.group)})"


def _event(decoder: _Decoder, cell: CellView, driven: list[str], move: Move) -> tuple[dict, dict, str]:
    """The one single-input event of the decoder that makes the move, and its input."""
    vectors = [dict(zip(decoder.inputs, bits))
               for bits in itertools.product((False, True), repeat=len(decoder.inputs))]
    start = {pin: move.start[pin] for pin in driven}
    end = {pin: move.end[pin] for pin in driven}
    events = [(a, b) for a in vectors for b in vectors
              if decoder.drives(a, driven) == start and decoder.drives(b, driven) == end
              and sum(a[pin] != b[pin] for pin in decoder.inputs) == 1]
    if len(events) != 1:
        raise CharError(f"{_arc(cell, move)}: {len(events)} single input events of {decoder.name} make this "
                        f"move, not one")
    before, after = events[0]
    return before, after, next(pin for pin in decoder.inputs if before[pin] != after[pin])


def _edge(run: dict, before: dict, after: dict, pin: str, arc: str, decoder: str) -> tuple[float, float]:
    key = (tuple(sorted(before.items())), tuple(sorted(after.items())), pin)
    if key not in run:
        raise CharError(f"{arc}: the word's run gave no delay of {decoder} to {pin}")
    return run[key]


def _tied(slews: list[float], slew: float, arc: str, pin: str) -> dict[int, float]:
    """Weights over the contexts, in their order, of the context whose `pin` has `slew`:
    the two neighbours by slew, or the nearest end beyond them."""
    if any(b <= a for a, b in zip(slews, slews[1:])):
        raise CharError(f"{arc}: {pin}'s slew does not grow with the word's slices "
                        f"({', '.join(f'{s:.4g}' for s in slews)} ns)")
    if slew <= slews[0]:
        return {0: 1.0}
    if slew >= slews[-1]:
        return {len(slews) - 1: 1.0}
    k = next(k for k in range(1, len(slews)) if slew <= slews[k])
    w = (slew - slews[k - 1]) / (slews[k] - slews[k - 1])
    return {k - 1: 1.0 - w, k: w}


def _mix(weights: dict[int, float], values: list[float]) -> float:
    return sum(w * values[k] for k, w in weights.items())


def _move(decoder: _Decoder, runs: dict[float, list[dict]], word: Word, sizes: tuple[int, ...], cell: CellView,
          driven: list[str], move: Move,
          slews_ns: tuple[float, ...]) -> tuple[tuple[dict[str, Partner], ...], ...] | None:
    """The move's variants, each with a partner map per slew of the grid; None for a move
    that GC makes on a pin other than the gating pin.  `runs` holds the decoder's run in
    each word of `sizes` slices, by the slew of its inputs."""
    arc = _arc(cell, move)
    before, after, source = _event(decoder, cell, driven, move)
    if source == GATING and move.pin != word.gate:
        return None
    for pin in move.group:
        if pin != source and pin not in decoder.functions:
            raise CharError(f"{arc}: {pin} moves, but {source} of {decoder.name} does not move it")
    partners = [pin for pin in move.group if pin != move.pin]

    def edges(slew: float, pin: str) -> list[tuple[float, float]]:
        if pin == source:
            return [(0.0, slew) for _ in runs[slew]]
        return [_edge(run, before, after, pin, arc, decoder.name) for run in runs[slew]]

    if source == GATING:
        # the gating arc: its partners as the word of `fanout` slices moves them after GC at
        # `slew_ns`, at the gating pin's ramp
        reference = sizes.index(word.fanout)
        lead = edges(word.slew_ns, move.pin)[reference][0]
        found = {pin: (round(edges(word.slew_ns, pin)[reference][0] - lead, 6), None) for pin in partners}
        return (tuple(found for _ in slews_ns),)
    # a move that SIN makes: at each slew of the grid, every select in the word that the
    # related select's slew says, each on its own slew; a variant for each slew of SIN
    variants = []
    for slew in word.input_slews_ns:
        related = edges(slew, move.pin)
        found = []
        for at in slews_ns:
            tie = _tied([s for _, s in related], at, arc, move.pin)
            lead = _mix(tie, [d for d, _ in related])
            found.append({pin: (round(_mix(tie, [d for d, _ in edges(slew, pin)]) - lead, 6),
                                round(_mix(tie, [s for _, s in edges(slew, pin)]), 6)) for pin in partners})
        variants.append(tuple(found))
    return tuple(variants)


def offsets(cell: CellView, corner: Corner, source: Path | None,
            slews_ns: tuple[float, ...] = KIT_GRID.slews_ns) -> Offsets:
    """Each legal move's partner edges at every slew of the grid, as the decoder of the
    cell's word drives them at `corner`: the decoder's delays and slews in ngspice on its
    extracted netlist beside the cell's, in each word of `contexts()`, up to the widest
    that the decoder's max_capacitance in the Liberty `source` admits (each driven pin on
    that many slices of the cell's pin capacitance in `source`, and their wire), its
    inputs at the word's slew.  The decoder's Liberty tables are not used for them: they
    load every output alike, where a word loads each output with its own slices and wire
    (review row R20).  Empty for a cell that no decoder drives.

    A move that SIN makes takes, at each slew of the grid, the word whose related select
    has that slew, every partner on its own slew, so that OpenSTA's slew on the select
    picks the word: a word of one slice moves its selects against each other otherwise
    than one of 8.  It is made at each slew of SIN in `input_slews_ns`, as a variant, and
    the slowest counts.  The gating arc, of GC or of GCB, holds the selects as the word of
    `fanout` slices moves them after GC at `slew_ns`, at the gating pin's ramp.

    A move that the decoder makes from GC belongs to the gating pin's arc alone (GC, or GCB
    in a force-1 word) and is left out of the others, so the select arcs hold only the
    moves that SIN makes: a select's table serves one lead, and the gating arc carries the
    selects' lag behind GC.  The word is timed with the decoder's GC arcs to the selects
    disabled, which would count that lag twice (review row R12)."""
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
        raise CharError(f"{label}: no Liberty named for the select loads")
    decoder, capacitances = _read(word, cell, source, label)
    driven = [pin for pin in cell.inputs if pin in cell.legal.pins]
    for pin in driven:
        if pin not in decoder.inputs and pin not in decoder.functions:
            raise CharError(f"{_arc(cell, grouped[0])}: {pin} is neither an input nor an output of "
                            f"{decoder.name}")
    netlist = Path(cell.netlist).parent / f"{word.decoder}.spice"
    sizes = contexts(word, decoder, capacitances, label)
    try:
        runs = {slew: [measure(decoder, netlist, corner, loads(word, capacitances, slices), slew)
                       for slices in sizes]
                for slew in dict.fromkeys(word.input_slews_ns + (word.slew_ns,))}
    except CharError as error:
        raise CharError(f"{label}: {error}") from None
    found = {}
    for move in grouped:
        variants = _move(decoder, runs, word, sizes, cell, driven, move, slews_ns)
        if variants is not None:
            found[move] = variants
    return found
