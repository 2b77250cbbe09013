"""The small router inside a cell: GatPoly and Metal1 on one 85 nm grid, joined by Cont.

Nets in conflict are laid again, round after round, at a rising price where they met;
a few left after the last round are laid one at a time in every order. Gaps within one
net are left to generate.py, and the kit's DRC deck judges the whole.
"""

from __future__ import annotations

import functools
import heapq
from dataclasses import dataclass, field

import networkx as nx

from . import tech
from .layout import Rect

R = tech.RULES_NM
PITCH = 85
POLY, M1 = 0, 1
LAYER_NAME = {POLY: "GatPoly", M1: "Metal1"}
HALF = {POLY: 65, M1: 80}                     # half wire widths: Gat.a, M1.a
SPACE = {"GatPoly": R["Gat.b"], "Metal1": R["M1.b"], "Cont": R["Cnt.b"]}
STEP_COST = {POLY: 4 * PITCH, M1: PITCH}      # poly is resistive: keep it short
BEND_COST = 120
VIA_COST = 700
PRESENT_GROWTH = 1.6          # a conflict with a net laid now gets dearer by this, per round
HISTORY_COST = 6 * PITCH      # what a conflict adds to an element each round: a poly detour must win
BUCKET = 400
INF = float("inf")
EVERY = object()              # a blocker that no net may pass

# how a search state arrived: along a row, along a column, up a pin bar (or from nowhere)
H, V, PIN = 1, 2, 3
TURN = (0, V, H, 0)           # per arrival, the step that makes a bend
NO_GUIDE = ({}, 0)            # a guide that bounds nothing: plain Dijkstra


class RouteError(RuntimeError):
    def __init__(self, net: str, message: str):
        super().__init__(f"net {net}: {message}")
        self.net = net


def via_shapes(x: int, y: int) -> list[tuple[str, tuple[int, int, int, int]]]:
    """A gate contact: Cont, its GatPoly pad (Cnt.d all round) and a Metal1 pad that
    gives the Cont its M1.c1 end caps on the left and right."""
    c = R["Cnt.a"] // 2
    p = c + R["Cnt.d"]
    m = c + R["M1.c1"]
    return [("Cont", (x - c, y - c, x + c, y + c)),
            ("GatPoly", (x - p, y - p, x + p, y + p)),
            ("Metal1", (x - m, y - c, x + m, y + c))]


PIN_STEPS = 3     # a pin bar runs this many grid steps each side of its contact

# Grid steps along a path between two of its gate contacts: seven steps put the two
# at least four apart on one axis, which is Cnt.b between their Conts.
VIA_GAP = 7

# A search state is one int: node number, arrival (two bits), steps since the last gate
# contact (SINCE bits).
SINCE = VIA_GAP.bit_length()
SINCE_MASK = (1 << SINCE) - 1
ARRIVAL = SINCE + 2

# A pin bar is wide enough to hold a Via1 with its side enclosures (V1.a + 2 V1.c), on
# the 5 nm grid: at M1.a the detailed router found no access point on such pins.
PIN_HALF = -(-(R["V1.a"] + 2 * R["V1.c"]) // 10) * 5


def pin_via_shapes(x: int, y: int, d: str) -> list[tuple[str, tuple[int, int, int, int]]]:
    """A gate contact whose Metal1 is a pin bar (M1.d and room for a Via1 above)."""
    shapes = via_shapes(x, y)[:2]
    reach = PIN_STEPS * PITCH + PIN_HALF
    if d == "h":
        shapes.append(("Metal1", (x - reach, y - PIN_HALF, x + reach, y + PIN_HALF)))
    else:
        shapes.append(("Metal1", (x - PIN_HALF, y - reach, x + PIN_HALF, y + reach)))
    return shapes


class Space:
    """Shapes by layer in buckets, each with its net (None for an obstacle)."""

    def __init__(self):
        self.b: dict[tuple[str, int, int], list[tuple[tuple[int, int, int, int], str | None]]] = {}

    def add(self, layer: str, r: tuple[int, int, int, int], net: str | None) -> None:
        for key in self._keys(layer, r, 0):
            self.b.setdefault(key, []).append((r, net))

    def _keys(self, layer, r, margin):
        for bx in range((r[0] - margin) // BUCKET, (r[2] + margin) // BUCKET + 1):
            for by in range((r[1] - margin) // BUCKET, (r[3] + margin) // BUCKET + 1):
                yield (layer, bx, by)

    def near(self, layer: str, r: tuple[int, int, int, int], margin: int):
        seen = set()
        for key in self._keys(layer, r, margin):
            for item in self.b.get(key, ()):
                if id(item) in seen:
                    continue
                seen.add(id(item))
                yield item


@functools.lru_cache(maxsize=None)
def _close_conts() -> frozenset:
    """Grid offsets at which two gate contacts' Conts are closer than Cnt.b."""
    here = via_shapes(0, 0)[0][1]
    reach = (R["Cnt.a"] + SPACE["Cont"]) // PITCH + 1
    return frozenset((di, dj) for di in range(-reach, reach + 1) for dj in range(-reach, reach + 1)
                     if _dist(here, via_shapes(di * PITCH, dj * PITCH)[0][1]) < SPACE["Cont"])


def _too_close(shapes, soft: dict) -> bool:
    """Whether a shape in the buckets comes closer to one of the probe shapes than
    its spacing."""
    for r, near, narrow, wide in shapes:
        x0, y0, x1, y1 = r
        for key in near:
            for other, _, other_wide in soft.get(key, ()):
                ox0, oy0, ox1, oy1 = other
                dx = ox0 - x1 if ox0 > x1 else x0 - ox1 if x0 > ox1 else 0
                dy = oy0 - y1 if oy0 > y1 else y0 - oy1 if y0 > oy1 else 0
                if dx * dx + dy * dy < (wide if other_wide else narrow):
                    return True
    return False


def _dist(a, b) -> float:
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def _wide(r) -> bool:
    return min(r[2] - r[0], r[3] - r[1]) > tech.M1_WIDE_NM


@dataclass
class Router:
    """Negotiated routing (PathFinder): every net is first laid on its cheapest path,
    even through another net's spacing; then, round by round, the nets in conflict are
    ripped up and laid again while a conflict grows dearer, now and in memory, until no
    two nets are too close.  Fixed shapes (straps, gates, rails, Activ) are never
    crossed.  Metal1 keeps edge_keepout from the cell's left and right sides, and the
    Metal1 of the nets in `ports` keeps port_keepout."""

    width: int
    height: int
    space: Space = field(default_factory=Space)      # fixed shapes: hard
    edge_keepout: dict = field(default_factory=lambda: {"Metal1": tech.ROW.edge_metal1,
                                                         "GatPoly": tech.ROW.edge_poly})
    ports: frozenset = frozenset()                   # nets whose Metal1 keeps port_keepout
    port_keepout: int = tech.EDGE_PORT_METAL1_NM
    wires: dict = field(default_factory=dict)        # net -> elements laid
    rounds: int = 60
    _soft: dict = field(default_factory=dict)        # (layer, bx, by) -> [(rect, net, wide)]
    _soft_of: dict = field(default_factory=dict, repr=False)   # net -> its part of _soft
    _crowds: dict = field(default_factory=dict, repr=False)    # element -> nets near it
    _watch: dict = field(default_factory=dict, repr=False)     # (layer, bx, by) -> elements in _crowds
    _stale: dict = field(default_factory=dict, repr=False)     # element -> nets relaid near it since
    _legal: dict = field(default_factory=dict)      # element -> nets whose fixed shapes forbid it
    _off_sides: dict = field(default_factory=dict, repr=False)  # element -> Metal1 keeps port_keepout
    _history: dict = field(default_factory=dict)
    _present: float = 0.6
    _grid: Grid = field(init=False, repr=False)
    _shapes: dict = field(default_factory=dict, repr=False)    # element -> its shapes
    _probes: dict = field(default_factory=dict, repr=False)    # element -> its spacing probes
    _recalled: dict = field(default_factory=dict, repr=False)  # element -> history under it
    _over: dict = field(default_factory=dict, repr=False)      # grid point -> elements in _recalled

    def __post_init__(self):
        self._grid = Grid(self.width // PITCH, self.height // PITCH)

    # -- shapes ---------------------------------------------------------------------
    def fixed(self, layer: str, r: tuple[int, int, int, int], net: str | None) -> None:
        self.space.add(layer, r, net)
        self._legal.clear()

    def obstacle(self, layer: str, r: tuple[int, int, int, int]) -> None:
        self.space.add(layer, r, None)
        self._legal.clear()

    @staticmethod
    def node_rect(layer: int, i: int, j: int):
        h = HALF[layer]
        x, y = i * PITCH, j * PITCH
        return (x - h, y - h, x + h, y + h)

    @staticmethod
    def edge_rect(layer: int, a: tuple[int, int], b: tuple[int, int]):
        h = HALF[layer]
        (i0, j0), (i1, j1) = sorted([a, b])
        return (i0 * PITCH - h, j0 * PITCH - h, i1 * PITCH + h, j1 * PITCH + h)

    def element_shapes(self, el) -> tuple:
        shapes = self._shapes.get(el)
        if shapes is None:
            shapes = self._shapes[el] = tuple(self._draw(el))
        return shapes

    def _draw(self, el):
        kind = el[0]
        if kind == "n":
            _, layer, i, j = el
            return [(LAYER_NAME[layer], self.node_rect(layer, i, j))]
        if kind == "e":
            _, layer, a, b = el
            return [(LAYER_NAME[layer], self.edge_rect(layer, a, b))]
        if kind == "p":
            _, i, j, d = el
            return pin_via_shapes(i * PITCH, j * PITCH, d)
        _, i, j = el
        return via_shapes(i * PITCH, j * PITCH)

    def _blockers(self, layer: str, r) -> set:
        """The nets whose fixed shapes come too close to a shape on the layer (None for
        a shape of no net), or EVERY where no net may draw it."""
        keep = self.edge_keepout.get(layer)
        if keep is not None and (r[0] < keep or r[2] > self.width - keep):
            return {EVERY}
        if layer == "Cont":
            for other, _ in self.space.near("Cont", r, SPACE["Cont"]):
                if other != r and _dist(other, r) < SPACE["Cont"]:
                    return {EVERY}
            for other, _ in self.space.near("Activ", r, R["Cnt.e"]):
                if _dist(other, r) < R["Cnt.e"]:
                    return {EVERY}
            return set()
        if layer == "GatPoly":
            for other, _ in self.space.near("Activ", r, R["Gat.d"]):
                if _dist(other, r) < R["Gat.d"]:
                    return {EVERY}
        found = set()
        margin = R["M1.e"] if layer == "Metal1" else SPACE[layer]
        for other, owner in self.space.near(layer, r, margin):
            if owner not in found and _dist(other, r) < _need(layer, other, r):
                found.add(owner)
        return found

    def _port_side_ok(self, layer: str, r, net: str) -> bool:
        if net not in self.ports or layer != "Metal1":
            return True
        return r[0] >= self.port_keepout and r[2] <= self.width - self.port_keepout

    def _shape_ok(self, layer: str, r, net: str) -> bool:
        """Against the fixed shapes only."""
        return self._blockers(layer, r) <= {net} and self._port_side_ok(layer, r, net)

    def legal(self, el, net: str) -> bool:
        if net in self.ports:
            clear = self._off_sides.get(el)
            if clear is None:
                clear = self._off_sides[el] = all(self._port_side_ok(layer, r, net)
                                                   for layer, r in self.element_shapes(el))
            if not clear:
                return False
        blockers = self._legal.get(el)
        if blockers is None:
            blockers = set()
            for layer, r in self.element_shapes(el):
                blockers |= self._blockers(layer, r)
            self._legal[el] = blockers
        return not blockers or (len(blockers) == 1 and net in blockers)

    def _soft_keys(self, layer, r, margin):
        for bx in range((r[0] - margin) // BUCKET, (r[2] + margin) // BUCKET + 1):
            for by in range((r[1] - margin) // BUCKET, (r[3] + margin) // BUCKET + 1):
                yield (layer, bx, by)

    def _relay(self, net: str, elements) -> None:
        """Lays a net's elements in place of what it had laid.  Where a bucket's shapes
        of the net change, each element that looks in it must look for this net again."""
        new: dict = {}
        for el in elements:
            for layer, r in self.element_shapes(el):
                item = (r, net, _wide(r))
                for key in self._soft_keys(layer, r, 0):
                    new.setdefault(key, []).append(item)
        old = self._soft_of.get(net, {})
        for key in old.keys() | new.keys():
            mine = new.get(key, [])
            if sorted(old.get(key, ())) == sorted(mine):
                continue
            self._soft[key] = [item for item in self._soft.get(key, ()) if item[1] != net] + mine
            for el in self._watch.get(key, ()):
                self._stale.setdefault(el, set()).add(net)
        self._soft_of[net] = new
        self.wires.pop(net, None)
        self.wires[net] = list(elements)

    def _clear_soft(self) -> None:
        self._soft.clear()
        self._soft_of.clear()
        self._crowds.clear()
        self._watch.clear()
        self._stale.clear()

    def _probe(self, el) -> tuple:
        """Per shape of the element: the rectangle, the buckets that may hold a shape too
        close to it, and the squared spacing to a narrow and to a wide shape; then all
        those buckets."""
        probes = self._probes.get(el)
        if probes is None:
            out = []
            keys = set()
            for layer, r in self.element_shapes(el):
                margin = R["M1.e"] if layer == "Metal1" else SPACE.get(layer, 0)
                if layer == "Cont":
                    narrow = wide = SPACE["Cont"]
                elif layer == "Metal1":
                    narrow, wide = (R["M1.e"] if _wide(r) else SPACE[layer]), R["M1.e"]
                else:
                    narrow = wide = SPACE[layer]
                near = tuple(self._soft_keys(layer, r, margin))
                keys.update(near)
                out.append((r, near, narrow * narrow, wide * wide))
            probes = self._probes[el] = (tuple(out), tuple(keys))
        return probes

    def _crowd(self, el) -> set:
        """Every net laid so far whose wires are too close to this element, its own
        included; once found, only the nets relaid near it are looked for again."""
        found = self._crowds.get(el)
        if found is not None:
            stale = self._stale.pop(el, None)
            if stale is None:
                return found
            shapes, _ = self._probe(el)
            found = set(found)
            for net in stale:
                found.discard(net)
                if _too_close(shapes, self._soft_of.get(net, {})):
                    found.add(net)
            self._crowds[el] = found
            return found
        shapes, keys = self._probe(el)
        found = set()
        soft = self._soft
        for r, near, narrow, wide in shapes:
            x0, y0, x1, y1 = r
            for key in near:
                for other, owner, other_wide in soft.get(key, ()):
                    if owner in found:
                        continue
                    ox0, oy0, ox1, oy1 = other
                    dx = ox0 - x1 if ox0 > x1 else x0 - ox1 if x0 > ox1 else 0
                    dy = oy0 - y1 if oy0 > y1 else y0 - oy1 if y0 > oy1 else 0
                    if dx * dx + dy * dy < (wide if other_wide else narrow):
                        found.add(owner)
        self._crowds[el] = found
        for key in keys:
            self._watch.setdefault(key, []).append(el)
        return found

    def others(self, el, net: str) -> set:
        """Nets laid so far whose wires are too close to this element."""
        return self._crowd(el) - {net}

    def commit(self, net: str, elements) -> None:
        """Lays elements for good: they become fixed shapes of the net."""
        for el in elements:
            for layer, r in self.element_shapes(el):
                self.space.add(layer, r, net)
        self.wires.setdefault(net, []).extend(elements)
        self._legal.clear()

    def add_wire(self, net: str, layer: int, a: tuple[int, int], b: tuple[int, int]) -> None:
        """Lays a straight wire between two grid points for good; refuses one that
        another net's shapes forbid (two nets asked onto one track)."""
        (i0, j0), (i1, j1) = a, b
        if i0 != i1 and j0 != j1:
            raise ValueError("a wire runs along one grid line")
        pts = [(i, j) for i in range(min(i0, i1), max(i0, i1) + 1)
               for j in range(min(j0, j1), max(j0, j1) + 1)]
        els = [("e", layer, p, q) for p, q in zip(pts, pts[1:])] + [("n", layer, *p) for p in pts]
        for el in els:
            if not self.legal(el, net):
                raise RouteError(net, f"track {LAYER_NAME[layer]} {a}-{b} is taken by another net or its spacing")
        self.commit(net, els)

    # -- search ---------------------------------------------------------------------
    @staticmethod
    def _via_clear(i: int, j: int, vias: set) -> bool:
        """A gate contact at (i, j) is the same as, or Cnt.b clear of, each of the net's
        own contacts in `vias`: the spacing checks between nets do not see these."""
        close = _close_conts()
        for vi, vj in vias:
            if (vi - i, vj - j) in close and (vi, vj) != (i, j):
                return False
        return True

    def _path(self, net: str, sources: set, targets: set, any_m1: bool, prices: Prices | None = None,
              vias: set = frozenset()):
        """The cheapest path by Dijkstra over states (node, arrival, grid steps since the
        last gate contact), ties broken by insertion order; `prices` are this net's,
        kept for a tree.

        Towards targets the search runs twice under a guide (a lower bound of the cost
        still to go): as A*, for the cheapest path's cost; then as Dijkstra over only
        the states whose cost and guide add up to no more than that.  Every other state
        lies on no path of that cost, so Dijkstra finds the same path as over all
        states."""
        prices = prices if prices is not None else Prices(self, net)
        if any_m1:
            return self._search(net, sources, targets, True, prices, vias, NO_GUIDE, INF, False)
        guide = self._guide(prices, targets, sources)
        if guide[1] == INF:
            return None
        cost = self._search(net, sources, targets, False, prices, vias, guide, INF, True)
        if cost is None:
            return None
        return self._search(net, sources, targets, False, prices, vias, guide, cost + cost * 1e-9, False)

    def _guide(self, prices: Prices, targets: set, sources: set) -> tuple[dict, float]:
        """Per node number, a lower bound of the cost from the node to the nearest
        target: the cheapest way there at this net's prices, without the bends, the
        steps between gate contacts and their clearance that the search pays or keeps
        as well.  It is worked out backwards from the targets (Dijkstra over nodes)
        until it reaches the nearest source; the cost there, the floor, bounds every
        node not reached by then.  No move costs less than the bound drops across it,
        so A* under it finds the cheapest path."""
        grid = self._grid
        sources = {grid.node(s) for s in sources}
        reached: dict = {}
        best: dict = {}
        heap = [(0.0, n) for n in sorted({grid.node(t) for t in targets} - sources)]
        push, pop = heapq.heappush, heapq.heappop
        while heap:
            c, node = pop(heap)
            if node in reached:
                continue
            reached[node] = c
            if node in sources:
                return reached, c

            # each move into this node, from its other end
            pn = prices[grid.node_element[node]]
            if pn < 0:
                continue
            moves = grid.steps[node]
            if moves is None:
                moves = grid.steps_of(node)
            for nxt, _, el, _, _ in moves:
                if nxt in reached:
                    continue
                pe = prices[el]
                if pe >= 0:
                    v = c + pe + pn
                    if v < best.get(nxt, INF):
                        best[nxt] = v
                        push(heap, (v, nxt))
            for nxt, _, el in grid.jumps_of(node)[1]:
                if nxt in reached:
                    continue
                pe = prices[el]
                if pe >= 0:
                    v = c + pe + pn
                    if v < best.get(nxt, INF):
                        best[nxt] = v
                        push(heap, (v, nxt))
        return reached, INF

    def _search(self, net: str, sources: set, targets: set, any_m1: bool, prices: Prices, vias: set,
                guide: tuple[dict, float], bound: float, ahead: bool):
        """One run of the search.  Ahead: A* under the guide, returning the cheapest
        path's cost.  Otherwise Dijkstra, returning the path, over the states whose
        cost and guide add up to no more than the bound."""
        grid = self._grid
        number = grid.node
        steps = grid.steps
        below = guide[0].get
        floor = guide[1]
        sources_n = {number(s) for s in sources}
        ends = {number(t) for t in targets} - sources_n
        clear: dict = {}
        expanded: dict = {}         # node -> (cost, arrival, steps since a contact) expanded

        # A state that one expanded at its node beats, with as many steps since its
        # contact, by more than the one bend it may still pay is neither queued nor
        # expanded: every way on costs more from it, so the path found is the same.
        # The margin keeps float rounding out of near ties.
        def beaten(left, d, came, since):
            bound = d - d * 1e-9
            for d0, came0, since0 in left:
                if since0 >= since and (d0 + BEND_COST if TURN[came0] and came0 != came else d0) < bound:
                    return True
            return False

        dist: dict = {}
        prev: dict = {}
        heap = []
        push, pop = heapq.heappush, heapq.heappop
        tick = 0          # ties are broken by insertion order, never by comparing states
        for s in sorted(sources):
            state = number(s) << ARRIVAL | VIA_GAP
            dist[state] = 0
            push(heap, (0, tick, state, 0))
            tick += 1
        while heap:
            _, _, state, d = pop(heap)
            if dist[state] < d:
                continue
            node = state >> ARRIVAL
            came = state >> SINCE & 3
            since = state & SINCE_MASK
            if node in ends or (any_m1 and came == PIN and node not in sources_n):
                if ahead:
                    return d
                out = []
                while state in prev:
                    parent, el = prev[state]
                    out.append(grid.elements[grid.node_element[state >> ARRIVAL]])
                    out.append(grid.elements[el])
                    state = parent
                return out
            left = expanded.get(node)
            if left is None:
                left = expanded[node] = []
            elif beaten(left, d, came, since):
                continue
            left.append((d, came, since))
            moves = steps[node]
            if moves is None:
                moves = grid.steps_of(node)
            after = since + 1 if since < VIA_GAP else VIA_GAP
            turn = TURN[came]
            for nxt, nxt_el, el, dr, arrival in moves:
                pe = prices[el]
                if pe < 0:
                    continue
                pn = prices[nxt_el]
                if pn < 0:
                    continue
                c = d + pe + pn
                if dr == turn:
                    c += BEND_COST
                f = c + below(nxt, floor)
                if f > bound:
                    continue
                key = arrival | after
                if c < dist.get(key, INF):
                    left = expanded.get(nxt)
                    if left and beaten(left, c, dr, after):
                        continue
                    dist[key] = c
                    prev[key] = (state, el)
                    push(heap, (f if ahead else c, tick, key, c))
                    tick += 1
            if since != VIA_GAP:
                continue
            if vias:
                ok = clear.get(node)
                if ok is None:
                    layer, i, j = grid.nodes[node]
                    ok = clear[node] = self._via_clear(i, j, vias)
                if not ok:
                    continue
            pins, via = grid.jumps_of(node)
            if any_m1:
                moves, arrive = pins, PIN
            else:
                moves, arrive = via, came
            for nxt, nxt_el, el in moves:
                pe = prices[el]
                if pe < 0:
                    continue
                pn = prices[nxt_el]
                if pn < 0:
                    continue
                c = d + pe + pn
                f = c + below(nxt, floor)
                if f > bound:
                    continue
                key = nxt << ARRIVAL | arrive << SINCE
                if c < dist.get(key, INF):
                    dist[key] = c
                    prev[key] = (state, el)
                    push(heap, (f if ahead else c, tick, key, c))
                    tick += 1
        return None

    def _tree(self, net: str, groups: list[set], need_m1: bool) -> list:
        prices = Prices(self, net)
        tree = set(groups[0])
        rest = [g for g in groups[1:]]
        laid = []

        def vias():
            return {el[1:3] for el in laid if el[0] in ("v", "p")}

        while rest:
            targets = set().union(*rest)
            path = self._path(net, tree, targets, False, prices, vias())
            if path is None:
                raise RouteError(net, "no legal path joins its terminals")
            laid += path
            end = path[0][1:]
            for g in [g for g in rest if end in g]:
                tree |= g
                rest.remove(g)
            tree |= {el[1:] for el in path if el[0] == "n"}
        if need_m1:
            path = self._path(net, {n for n in tree if n[0] == POLY}, set(), True, prices, vias())
            if path is None:
                raise RouteError(net, "no legal place for a gate contact to reach Metal1")
            laid += path
        return laid

    def route_all(self, nets: list[tuple[str, list[set], bool]]) -> None:
        """Routes every (net, terminal groups, needs Metal1) until no two nets conflict;
        raises RouteError naming the net still in conflict after the last round."""
        for net, groups, _ in nets:
            if not [g for g in groups if g]:
                raise RouteError(net, "has no terminal on the grid")
        todo = [n for n, _, _ in nets]
        spec = {n: ([set(g) for g in gs if g], m) for n, gs, m in nets}
        for _ in range(self.rounds):
            for net in todo:
                self._relay(net, self._tree(net, *spec[net]))
            clash = self._conflicts()
            if not clash:
                for net, _, _ in nets:
                    els = self.wires.pop(net, [])
                    self.commit(net, els)
                self._clear_soft()
                return
            self._remember(clash["elements"])
            self._present *= PRESENT_GROWTH
            todo = sorted(clash["nets"], key=[n for n, _, _ in nets].index)
        if self._finish(sorted(clash["nets"]), spec):
            return
        worst = max(clash["nets"], key=lambda n: clash["count"].get(n, 0))
        raise RouteError(worst, f"still too close to another net after {self.rounds} rounds")

    def _finish(self, stuck: list[str], spec: dict, most: int = 4) -> bool:
        """Last resort for a few nets that negotiation leaves in conflict: lay the rest
        for good, then these one at a time, each seeing the ones before as fixed, in
        every order of them."""
        from itertools import permutations

        if len(stuck) > most:
            return False
        for net in list(self.wires):
            els = self.wires.pop(net)
            if net not in stuck:
                self.commit(net, els)
        self._clear_soft()
        base = {k: list(v) for k, v in self.space.b.items()}
        for order in permutations(stuck):
            self.space.b = {k: list(v) for k, v in base.items()}
            self._legal.clear()
            self._present = 0.0
            done = []
            try:
                for net in order:
                    els = self._tree(net, *spec[net])
                    self.commit(net, els)
                    done.append(net)
                return True
            except RouteError:
                for net in done:
                    self.wires.pop(net, None)
                continue
        return False

    @staticmethod
    def _spots(layer: str, r, grow: int = 0):
        """Grid points under a shape (grown by `grow`): where a conflict is remembered,
        so that a route one grid step aside pays for it too."""
        for i in range(-(-(r[0] - grow) // PITCH), (r[2] + grow) // PITCH + 1):
            for j in range(-(-(r[1] - grow) // PITCH), (r[3] + grow) // PITCH + 1):
                yield (layer, i, j)

    def _remember(self, elements) -> None:
        """Adds a round's conflicts to the history, under each element and half a
        spacing round it, and to what the elements over those grid points recall."""
        history, recalled = self._history, self._recalled
        for el in elements:
            for layer, r in self.element_shapes(el):
                for spot in self._spots(layer, r, SPACE[layer] // 2):
                    h = history[spot] = history.get(spot, 0.0) + HISTORY_COST
                    for other in self._over.get(spot, ()):
                        if recalled[other] < h:
                            recalled[other] = h

    def _history_of(self, el) -> float:
        """The most history under the element."""
        if not self._history:
            return 0.0
        h = self._recalled.get(el)
        if h is None:
            h = 0.0
            for layer, r in self.element_shapes(el):
                for spot in self._spots(layer, r):
                    h = max(h, self._history.get(spot, 0.0))
                    self._over.setdefault(spot, []).append(el)
            self._recalled[el] = h
        return h

    def _conflicts(self) -> dict:
        elements, nets, count = set(), set(), {}
        for net, els in self.wires.items():
            for el in els:
                hit = self.others(el, net)
                if hit:
                    elements.add(el)
                    nets.add(net)
                    nets |= hit
                    count[net] = count.get(net, 0) + 1
        return {"elements": elements, "nets": nets, "count": count} if nets else {}


class Prices(dict):
    """One net's price for each element number, worked out when first asked for and
    kept while nothing it depends on changes (one tree): -1 where the fixed shapes
    forbid the element."""

    def __init__(self, router: Router, net: str):
        super().__init__()
        self.router, self.net = router, net
        self.grid = router._grid
        self.present = router._present
        self.facts: dict = {}       # node element number -> (nets near, history, other nets near)

    def fact(self, number: int):
        """What a node's price and its edges' are made of; None where it is forbidden."""
        router = self.router
        el = self.grid.elements[number]
        fact = None
        if router.legal(el, self.net):
            crowd = router._crowd(el)
            fact = (crowd, router._history_of(el), len(crowd) - (self.net in crowd))
        self.facts[number] = fact
        return fact

    def __missing__(self, number: int) -> float:
        # An edge's shape is its two nodes' shapes together (a wire is wider than the
        # pitch), so it is judged by theirs.
        grid = self.grid
        ends = grid.ends[number]
        if ends is None:
            el = grid.elements[number]
            if el[0] == "n":
                fact = self.facts.get(number, False)
                if fact is False:
                    fact = self.fact(number)
                if fact is None:
                    self[number] = -1.0
                    return -1.0
                _, h, k = fact
            else:
                router = self.router
                if not router.legal(el, self.net):
                    self[number] = -1.0
                    return -1.0
                crowd = router._crowd(el)
                h, k = router._history_of(el), len(crowd) - (self.net in crowd)
        else:
            facts = self.facts
            a = facts.get(ends[0], False)
            if a is False:
                a = self.fact(ends[0])
            b = facts.get(ends[1], False)
            if b is False:
                b = self.fact(ends[1])
            if a is None or b is None:
                self[number] = -1.0
                return -1.0
            if not b[0]:
                k = a[2]
            elif not a[0]:
                k = b[2]
            else:
                both = a[0] | b[0]
                k = len(both) - (self.net in both)
            h = a[1] if a[1] >= b[1] else b[1]
        present = self.present
        price = (grid.bases[number] + h) * (1 + present * k) + 400 * present * k
        self[number] = price
        return price


class Grid:
    """The routing grid's nodes and elements, numbered as the search first meets them,
    with each node's steps and gate contacts."""

    def __init__(self, imax: int, jmax: int):
        self.imax, self.jmax = imax, jmax
        self.numbers: dict = {}          # node -> number
        self.nodes: list = []            # number -> (layer, i, j)
        self.node_element: list = []     # node number -> element number of ("n", ...)
        self.steps: list = []            # node number -> steps, once asked for
        self.jumps: list = []            # node number -> (pin moves, via move)
        self.element_numbers: dict = {}
        self.elements: list = []
        self.bases: list = []            # element number -> cost before conflicts
        self.ends: list = []             # element number -> an edge's two node element numbers

    def node(self, node) -> int:
        n = self.numbers.get(node)
        if n is None:
            n = self.numbers[node] = len(self.nodes)
            self.nodes.append(node)
            self.node_element.append(self.element(("n", *node), 0))
            self.steps.append(None)
            self.jumps.append(None)
        return n

    def element(self, el, base: int, ends: tuple | None = None) -> int:
        k = self.element_numbers.get(el)
        if k is None:
            k = self.element_numbers[el] = len(self.elements)
            self.elements.append(el)
            self.bases.append(base)
            self.ends.append(ends)
        return k

    def steps_of(self, n: int) -> tuple:
        """(next node, its element, the edge, H or V, the next state less its steps
        since a contact) in the search's order: right, left, up, down, within the grid."""
        layer, i, j = self.nodes[n]
        out = []
        for di, dj, dr in ((1, 0, H), (-1, 0, H), (0, 1, V), (0, -1, V)):
            ni, nj = i + di, j + dj
            if not (1 <= ni <= self.imax and 1 <= nj <= self.jmax):
                continue
            a, b = sorted([(i, j), (ni, nj)])
            nxt = self.node((layer, ni, nj))
            first, second = self.node((layer, *a)), self.node((layer, *b))
            edge = self.element(("e", layer, a, b), STEP_COST[layer],
                                (self.node_element[first], self.node_element[second]))
            out.append((nxt, self.node_element[nxt], edge, dr, nxt << ARRIVAL | dr << SINCE))
        self.steps[n] = tuple(out)
        return self.steps[n]

    def jumps_of(self, n: int) -> tuple:
        """(next node, its element, the contact): the two pin bars up from a GatPoly
        node (none from Metal1), and the gate contact to the other layer."""
        jumps = self.jumps[n]
        if jumps is None:
            layer, i, j = self.nodes[n]
            pins = ()
            if layer == POLY:
                up = self.node((M1, i, j))
                pins = tuple((up, self.node_element[up], self.element(("p", i, j, d), VIA_COST)) for d in "hv")
            other = self.node((M1 if layer == POLY else POLY, i, j))
            via = ((other, self.node_element[other], self.element(("v", i, j), VIA_COST)),)
            jumps = self.jumps[n] = (pins, via)
        return jumps


def segments(router: Router, net: str) -> list[tuple[str, tuple[int, int, int, int]]]:
    """A net's laid elements as few rectangles: maximal straight runs, lone nodes and
    gate contacts."""
    els = router.wires.get(net, [])
    out = []
    for layer in (POLY, M1):
        runs = {"h": {}, "v": {}}
        covered = set()
        for el in els:
            if el[0] == "e" and el[1] == layer:
                (i0, j0), (i1, j1) = el[2], el[3]
                if j0 == j1:
                    runs["h"].setdefault(j0, set()).add(i0)
                else:
                    runs["v"].setdefault(i0, set()).add(j0)
                covered |= {(i0, j0), (i1, j1)}
        for d, lines in runs.items():
            for line, starts in lines.items():
                ordered = sorted(starts)
                first = prev = ordered[0]
                for k in ordered[1:] + [None]:
                    if k is not None and k == prev + 1:
                        prev = k
                        continue
                    a, b = ((first, line), (prev + 1, line)) if d == "h" else ((line, first), (line, prev + 1))
                    out.append((LAYER_NAME[layer], router.edge_rect(layer, a, b)))
                    if k is not None:
                        first = prev = k
        for el in els:
            if el[0] == "n" and el[1] == layer and (el[2], el[3]) not in covered:
                out.append((LAYER_NAME[layer], router.node_rect(layer, el[2], el[3])))
    for el in els:
        if el[0] in "vp":
            out.extend(router.element_shapes(el))
    return out


def _need(layer: str, a, b) -> int:
    if layer == "Metal1" and (_wide(a) or _wide(b)):
        return R["M1.e"]
    return SPACE[layer]


def connectivity(rects: list[Rect]) -> nx.Graph:
    """Nets as drawn: shapes that touch on one layer, or meet through a Cont, are one node
    set.  Used to check that what was laid joins what it should and nothing else."""
    g = nx.Graph()
    conducting = [r for r in rects if r.layer in ("Metal1", "GatPoly", "Activ", "Cont")]
    for k, r in enumerate(conducting):
        g.add_node(k, rect=r)
    for a in range(len(conducting)):
        ra = conducting[a]
        for b in range(a + 1, len(conducting)):
            rb = conducting[b]
            if not ra.touches(rb):
                continue
            same = ra.layer == rb.layer and ra.layer != "Cont"
            via = "Cont" in (ra.layer, rb.layer) and ra.layer != rb.layer and ra.overlaps(rb)
            if same or via:
                g.add_edge(a, b)
    return g
