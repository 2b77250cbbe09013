from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..function import Expr, LogicError


@dataclass(frozen=True)
class Move:
    """One input event: `pin` takes edge `rise` from `state`; `group` moves with it."""

    pin: str
    rise: bool
    state: tuple[tuple[str, bool], ...]
    group: tuple[str, ...]

    @property
    def start(self) -> dict[str, bool]:
        return dict(self.state)

    @property
    def end(self) -> dict[str, bool]:
        end = dict(self.state)
        for p in self.group:
            end[p] = not end[p]
        return end

    def side(self) -> dict[str, bool]:
        return {p: v for p, v in self.state if p not in self.group}


@dataclass(frozen=True)
class Arc:
    """Input `pin` to `output`: sense, and the moves that make the output rise or fall."""

    pin: str
    output: str
    sense: str
    moves: tuple[tuple[Move, bool], ...]   # (move, output rises)

    def rise_moves(self) -> list[Move]:
        return [m for m, up in self.moves if up]

    def fall_moves(self) -> list[Move]:
        return [m for m, up in self.moves if not up]


def vectors(inputs: list[str], legal: Expr | None):
    for bits in itertools.product((False, True), repeat=len(inputs)):
        v = dict(zip(inputs, bits))
        if legal is None or legal(v):
            yield v


def sense(function: Expr, pin: str, inputs: list[str]) -> str | None:
    """Unateness of the function in `pin` over all inputs, or None if it does not depend on it."""
    up = down = False
    others = [p for p in inputs if p != pin]
    for bits in itertools.product((False, True), repeat=len(others)):
        v = dict(zip(others, bits))
        low, high = function({**v, pin: False}), function({**v, pin: True})
        up |= high and not low
        down |= low and not high
    if up and down:
        return "non_unate"
    if up:
        return "positive_unate"
    if down:
        return "negative_unate"
    return None


def moves(pin: str, inputs: list[str], legal: Expr | None) -> list[Move]:
    """Every legal event in which `pin` switches, both edges.

    Without `legal` the pin moves alone. With it, pins outside the legal expression
    (the operands) keep their level, and the pins that move with `pin` are a least set
    that lands in a legal state: the decoder moving its outputs together.
    """
    free = sorted(legal.pins & set(inputs)) if legal else []
    if legal is not None and pin not in legal.pins:
        free = []
    out = []
    for start in vectors(inputs, legal):
        if legal is None or pin not in legal.pins:
            end = dict(start)
            end[pin] = not end[pin]
            if legal is None or legal(end):
                out.append(Move(pin, not start[pin], tuple(start.items()), (pin,)))
            continue
        others = [p for p in free if p != pin]
        found: list[frozenset[str]] = []
        for size in range(len(others) + 1):
            for extra in itertools.combinations(others, size):
                group = frozenset((pin, *extra))
                if any(f < group for f in found):
                    continue
                end = {p: (not v if p in group else v) for p, v in start.items()}
                if legal(end):
                    found.append(group)
        for group in found:
            ordered = tuple(p for p in inputs if p in group)
            out.append(Move(pin, not start[pin], tuple(start.items()), ordered))
    return out


def arcs(output: str, function: Expr, inputs: list[str], legal: Expr | None) -> list[Arc]:
    """Arcs of one output, each with the moves that switch it.

    A move whose output edge goes against the function's sense in the pin (a select
    that rises while the other select falls) belongs to the other pin's arc.
    """
    found = []
    for pin in inputs:
        s = sense(function, pin, inputs)
        if s is None:
            continue
        switching = []
        for m in moves(pin, inputs, legal):
            before, after = function(m.start), function(m.end)
            if before == after:
                continue
            if s == "positive_unate" and after != m.rise:
                continue
            if s == "negative_unate" and after == m.rise:
                continue
            switching.append((m, after))
        if not switching:
            raise LogicError(f"{output}: pin {pin} is in the function but no legal move switches it")
        found.append(Arc(pin, output, s, tuple(switching)))
    return found


def quiet_moves(pin: str, outputs: dict[str, Expr], inputs: list[str], legal: Expr | None) -> list[Move]:
    """Moves of `pin` under which no output changes (for input-pin internal energy)."""
    return [m for m in moves(pin, inputs, legal)
            if all(f(m.start) == f(m.end) for f in outputs.values())]


def when(state: dict[str, bool]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())
