from __future__ import annotations

import heapq
import re

import networkx as nx
import pytest

from alder.draw import route, tech
from alder.draw.generate import GenerateError, check_contacts, check_port_sides
from alder.draw.layout import CellLayout, Rect
from alder.draw.route import M1, POLY, RouteError, Router

R = tech.RULES_NM
WIDTH, HEIGHT = 2400, 3780

# two M1 nodes inside the ring below, one far outside it
INSIDE = {(M1, 8, 10), (M1, 8, 11)}
OUTSIDE = {(M1, 20, 35)}


def names(message: str, word: str) -> bool:
    return re.search(rf"\b{re.escape(word)}\b", message) is not None


def ring(router: Router, layer: str, box, thick: int, net: str) -> None:
    x0, y0, x1, y1 = box
    router.fixed(layer, (x0, y0, x1, y0 + thick), net)
    router.fixed(layer, (x0, y1 - thick, x1, y1), net)
    router.fixed(layer, (x0, y0, x0 + thick, y1), net)
    router.fixed(layer, (x1 - thick, y0, x1, y1), net)


RING = (170, 170, 1190, 1530)   # leaves room for A inside: the wall, not the box, must stop it


def gap(a, b) -> float:
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return (dx * dx + dy * dy) ** 0.5


# no legal path

def test_open_terminals_route():
    router = Router(WIDTH, HEIGHT)
    router.route_all([("A", [INSIDE, OUTSIDE], False)])
    assert router.wires["A"]


def test_metal1_ring_alone_is_crossed_in_gatpoly():
    # GatPoly may pass under another net's Metal1, so a Metal1 wall alone is no wall
    router = Router(WIDTH, HEIGHT)
    ring(router, "Metal1", RING, R["M1.a"], "B")
    router.route_all([("A", [INSIDE, OUTSIDE], False)])
    assert any(el[0] == "v" for el in router.wires["A"])


def test_walled_in_net_is_named():
    router = Router(WIDTH, HEIGHT)
    ring(router, "Metal1", RING, R["M1.a"], "B")
    ring(router, "GatPoly", RING, R["Gat.a"], "B")
    assert all(router.legal(("n", *node), "A") for node in INSIDE), "A's terminals are clear of the wall"
    with pytest.raises(RouteError) as err:
        router.route_all([("A", [INSIDE, OUTSIDE], False)])
    assert err.value.net == "A"
    assert names(str(err.value), "A"), err.value


# one track, one net

def test_two_nets_on_one_track():
    router = Router(WIDTH, HEIGHT)
    router.add_wire("A", M1, (5, 20), (15, 20))
    with pytest.raises(RouteError) as err:
        router.add_wire("B", M1, (5, 20), (15, 20))
    assert err.value.net == "B"
    assert names(str(err.value), "B"), err.value


@pytest.mark.parametrize("steps, ok", [(1, False), (3, False), (4, True), (5, True)])
def test_neighbour_track(steps, ok):
    # centres 85 * steps apart, wires M1.a wide: 3 steps leave 95 nm, 4 leave 180 (M1.b)
    router = Router(WIDTH, HEIGHT)
    router.add_wire("A", M1, (5, 20), (15, 20))
    if ok:
        router.add_wire("B", M1, (5, 20 + steps), (15, 20 + steps))
        assert router.wires["B"]
    else:
        with pytest.raises(RouteError) as err:
            router.add_wire("B", M1, (5, 20 + steps), (15, 20 + steps))
        assert err.value.net == "B"


def test_legality_kept_for_one_net_holds_for_no_other():
    # legality is worked out once per element, for every net: asking for A first must
    # not clear the way for B, nor the reverse
    for first, second in (("A", "B"), ("B", "A")):
        router = Router(WIDTH, HEIGHT)
        router.fixed("Metal1", Router.node_rect(M1, 10, 20), "A")
        near = ("n", M1, 12, 20)
        ok = {net: router.legal(near, net) for net in (first, second)}
        assert ok == {"A": True, "B": False}


def test_one_net_may_lay_its_track_twice():
    router = Router(WIDTH, HEIGHT)
    router.add_wire("A", M1, (5, 20), (15, 20))
    router.add_wire("A", M1, (5, 20), (15, 20))


# two nets that route

@pytest.fixture(scope="module")
def crossing():
    # A runs across the cell, B up it: one of them has to drop to GatPoly to cross
    router = Router(WIDTH, HEIGHT)
    router.route_all([("A", [{(M1, 3, 20)}, {(M1, 25, 20)}], False),
                      ("B", [{(M1, 14, 5)}, {(M1, 14, 40)}], False)])
    return router


def test_routed_nets_keep_m1_b(crossing):
    shapes = {n: [r for layer, r in route.segments(crossing, n) if layer == "Metal1"] for n in "AB"}
    assert shapes["A"] and shapes["B"]
    closest = min(gap(a, b) for a in shapes["A"] for b in shapes["B"])
    assert closest >= R["M1.b"], closest


def test_routed_nets_are_each_one_piece(crossing):
    for net in "AB":
        rects = [Rect(layer, *r, net) for layer, r in route.segments(crossing, net)]
        assert nx.number_connected_components(route.connectivity(rects)) == 1, net


def test_routed_metal1_keeps_off_the_cell_sides(crossing):
    keep = tech.ROW.edge_metal1
    for net in "AB":
        for layer, r in route.segments(crossing, net):
            if layer == "Metal1":
                assert keep <= r[0] and r[2] <= WIDTH - keep, (net, r)


# port nets off the cell's sides

KEEP = tech.EDGE_PORT_METAL1_NM


def test_port_net_keeps_the_port_keepout_and_other_nets_edge_metal1():
    # node rectangles 175 and 260 nm from the left side, 110 and 195 from the right
    router = Router(WIDTH, HEIGHT, ports=frozenset({"A"}))
    for i, port_ok in ((3, False), (4, True), (26, False), (25, True)):
        el = ("n", M1, i, 20)
        r = Router.node_rect(M1, i, 20)
        assert (min(r[0], WIDTH - r[2]) >= KEEP) == port_ok, r
        assert router.legal(el, "A") == port_ok, (i, "A")
        assert router.legal(el, "B"), (i, "B")


def test_port_pin_bar_keeps_the_port_keepout():
    # a horizontal pin bar reaches three steps and PIN_HALF each side of its contact
    router = Router(WIDTH, HEIGHT, ports=frozenset({"A"}))
    reach = route.PIN_STEPS * route.PITCH + route.PIN_HALF
    inside = -(-(KEEP + reach) // route.PITCH)
    assert not router.legal(("p", inside - 1, 20, "h"), "A")
    assert router.legal(("p", inside, 20, "h"), "A")
    assert router.legal(("p", inside - 1, 20, "h"), "B")


@pytest.mark.parametrize("port", [False, True])
def test_port_net_detours_clear_of_the_port_keepout(port):
    # a wall in both layers: the short way round passes 175 nm from the left side
    router = Router(WIDTH, HEIGHT, ports=frozenset({"A"} if port else ()))
    for layer in ("Metal1", "GatPoly"):
        router.fixed(layer, (520, 1500, 1500, 1700), "W")
    router.route_all([("A", [{(M1, 4, 10)}, {(M1, 4, 30)}], False)])
    metal = [r for layer, r in route.segments(router, "A") if layer == "Metal1"]
    least = min(min(r[0], WIDTH - r[2]) for r in metal)
    if port:
        assert least >= KEEP, least
    else:
        assert tech.ROW.edge_metal1 <= least < KEEP, least


def framed(layer: str, x0: int, x1: int) -> CellLayout:
    cell = CellLayout("t", WIDTH, HEIGHT, ["A", "VDD", "VSS"], {"A": "I", "VDD": "B", "VSS": "B"})
    cell.add("Metal1", 0, -220, WIDTH, 220, "VSS")
    cell.add("Metal1", 0, HEIGHT - 220, WIDTH, HEIGHT + 220, "VDD")
    cell.add("Metal1", 90, 1500, 250, 2000, "N1")
    cell.add(layer, x0, 1000, x1, 1160, "A")
    return cell


@pytest.mark.parametrize("layer", ["Metal1", "Metal1.pin"])
@pytest.mark.parametrize("x0, x1, side", [(KEEP - 5, 1000, "left"), (1000, WIDTH - KEEP + 5, "right")])
def test_port_metal1_inside_the_keepout_is_refused(layer, x0, x1, side):
    with pytest.raises(GenerateError) as err:
        check_port_sides(framed(layer, x0, x1))
    assert names(str(err.value), "A") and names(str(err.value), side), err.value


@pytest.mark.parametrize("layer", ["Metal1", "Metal1.pin"])
@pytest.mark.parametrize("x0, x1", [(KEEP, 1000), (1000, WIDTH - KEEP)])
def test_port_metal1_at_the_keepout_passes(layer, x0, x1):
    # the rails and N1, no port, reach further out
    check_port_sides(framed(layer, x0, x1))


# search and its caches

def plain_path(router: Router, net: str, sources: set, targets: set, any_m1: bool, vias=frozenset()):
    """The search as first written, every price worked out afresh: the router's own
    must find the same path, bend for bend."""
    def price(el, base):
        k = len(router.others(el, net))
        h = router._history_of(el)
        return (base + h) * (1 + router._present * k) + 400 * router._present * k

    imax, jmax = router.width // route.PITCH, router.height // route.PITCH
    dist, prev, heap, tick = {}, {}, [], 0
    for s in sorted(sources):
        dist[(s, None, route.VIA_GAP)] = 0
        heapq.heappush(heap, (0, tick, s, None, route.VIA_GAP))
        tick += 1
    while heap:
        d, _, node, came, since = heapq.heappop(heap)
        if dist.get((node, came, since), float("inf")) < d:
            continue
        if node not in sources and (node in targets or (any_m1 and came == "pin")):
            out, st = [], (node, came, since)
            while st in prev:
                pst, el = prev[st]
                out += [("n", *st[0]), el]
                st = pst
            return out
        layer, i, j = node
        moves = []
        for di, dj, dr in ((1, 0, "h"), (-1, 0, "h"), (0, 1, "v"), (0, -1, "v")):
            ni, nj = i + di, j + dj
            if 1 <= ni <= imax and 1 <= nj <= jmax:
                a, b = sorted([(i, j), (ni, nj)])
                moves.append(((layer, ni, nj), ("e", layer, a, b), dr, route.STEP_COST[layer]))
        if since == route.VIA_GAP and Router._via_clear(i, j, vias):
            if any_m1 and layer == POLY:
                moves += [((M1, i, j), ("p", i, j, dd), "pin", route.VIA_COST) for dd in "hv"]
            elif not any_m1:
                moves.append(((M1 if layer == POLY else POLY, i, j), ("v", i, j), None, route.VIA_COST))
        for nxt, el, dr, cost in moves:
            if not router.legal(el, net) or not router.legal(("n", *nxt), net):
                continue
            c = d + price(el, cost) + price(("n", *nxt), 0)
            if dr in ("h", "v") and came in ("h", "v") and dr != came:
                c += route.BEND_COST
            key = (nxt, dr or came, min(since + 1, route.VIA_GAP) if el[0] == "e" else 0)
            if c < dist.get(key, float("inf")):
                dist[key] = c
                prev[key] = ((node, came, since), el)
                heapq.heappush(heap, (c, tick, *key))
                tick += 1
    return None


@pytest.fixture(scope="module")
def crowded():
    # B laid across A's way in both layers, a Metal1 wall of C, conflicts remembered
    # round B, prices raised as after a few rounds
    router = Router(WIDTH, HEIGHT)
    ring(router, "Metal1", RING, R["M1.a"], "C")
    wire = [("n", M1, i, 22) for i in range(4, 24)] + [("e", M1, (i, 22), (i + 1, 22)) for i in range(4, 23)]
    wire += [("n", POLY, 17, j) for j in range(10, 35)] + [("v", 17, 22)]
    router._relay("B", wire)
    router._remember([el for el in wire if el[0] == "n"][::3])
    router._present = 0.6 * route.PRESENT_GROWTH ** 3
    return router


@pytest.mark.parametrize("sources, targets, any_m1, vias", [
    ({(M1, 8, 10), (M1, 8, 11)}, {(M1, 20, 35)}, False, frozenset()),
    ({(M1, 3, 30)}, {(M1, 25, 12), (POLY, 25, 14)}, False, frozenset()),
    ({(POLY, 10, 30)}, {(M1, 26, 40)}, False, frozenset({(12, 30)})),
    ({(POLY, 20, j) for j in range(5, 12)}, set(), True, frozenset()),
])
def test_search_finds_the_plain_searchs_path(crowded, sources, targets, any_m1, vias):
    want = plain_path(crowded, "A", sources, targets, any_m1, vias)
    assert want
    assert crowded._path("A", sources, targets, any_m1, None, vias) == want


def test_guide_never_drops_by_more_than_a_move_costs(crowded):
    # what makes A* under the guide find the cheapest path: at a target it is 0, and
    # across every legal step or gate contact it drops by no more than the move costs
    sources, targets = {(M1, 8, 10), (M1, 8, 11)}, {(M1, 20, 35), (POLY, 25, 14)}
    prices = route.Prices(crowded, "A")
    reached, floor = crowded._guide(prices, targets, sources)
    grid = crowded._grid
    assert floor < float("inf") and len(reached) > 100
    assert all(reached[grid.node(t)] == 0 for t in targets)
    for node, h in reached.items():
        moves = [(nxt, nxt_el, el) for nxt, nxt_el, el, _, _ in grid.steps_of(node)]
        for nxt, nxt_el, el in moves + list(grid.jumps_of(node)[1]):
            if prices[el] >= 0 and prices[nxt_el] >= 0:
                assert h <= prices[el] + prices[nxt_el] + reached.get(nxt, floor) + 1e-6, (node, nxt)


def test_dearer_arrival_without_a_bend_is_kept():
    # the straight run up from (13, 16) reaches (13, 20) 85 later than the run from
    # (10, 20), but needs no bend on to the target: it must win
    router = Router(WIDTH, HEIGHT)
    sources, targets = {(M1, 10, 20), (M1, 13, 16)}, {(M1, 13, 26)}
    path = router._path("A", sources, targets, False)
    assert path == plain_path(router, "A", sources, targets, False)
    assert {el[2] for el in path if el[0] == "n"} == {13}


def test_nets_near_an_element_follow_each_relay():
    router = Router(WIDTH, HEIGHT)
    el = ("n", M1, 10, 20)
    assert router.others(el, "A") == set()
    router._relay("B", [("n", M1, 13, 20)])        # 95 nm apart, under M1.b
    assert router.others(el, "A") == {"B"}
    router._relay("B", [("n", M1, 14, 20)])        # 180 nm apart
    assert router.others(el, "A") == set()
    router._relay("B", [("n", M1, 13, 20)])
    router._relay("C", [("n", M1, 30, 20)])
    assert router.others(el, "A") == {"B"}


def test_remembered_conflict_raises_a_recalled_price():
    router = Router(WIDTH, HEIGHT)
    el = ("e", M1, (10, 20), (11, 20))
    router._remember([("n", M1, 30, 5)])
    before = router._history_of(el)
    router._remember([("n", M1, 11, 20)])
    assert router._history_of(el) == before + route.HISTORY_COST


@pytest.mark.parametrize("layer", [POLY, M1])
def test_edge_is_its_two_nodes(layer):
    # the router prices an edge by its nodes: the wire must cover the pitch between them
    for a, b in (((10, 20), (11, 20)), ((10, 20), (10, 21))):
        edge = Router.edge_rect(layer, a, b)
        na, nb = Router.node_rect(layer, *a), Router.node_rect(layer, *b)
        assert edge == (na[0], na[1], nb[2], nb[3])
        assert na[2] >= nb[0] and na[3] >= nb[1]


# connectivity

def components(rects) -> int:
    return nx.number_connected_components(route.connectivity(rects))


def test_touching_metal1_is_one():
    assert components([Rect("Metal1", 0, 0, 160, 1000, "A"),
                       Rect("Metal1", 160, 200, 320, 1200, "A")]) == 1


def test_metal1_10_nm_apart_is_two():
    assert components([Rect("Metal1", 0, 0, 160, 1000, "A"),
                       Rect("Metal1", 170, 200, 330, 1200, "A")]) == 2


def test_metal1_over_gatpoly_without_cont_is_two():
    assert components([Rect("Metal1", 0, 0, 160, 1000, "A"),
                       Rect("GatPoly", 0, 0, 130, 1000, "A")]) == 2


@pytest.mark.parametrize("di, dj, clear", [
    (0, 0, True), (3, 0, False), (4, 0, True), (0, 3, False), (0, 4, True),
    (3, 3, False), (4, 3, True), (3, 4, True),
])
def test_gate_contacts_of_one_net_keep_cnt_b(di, dj, clear):
    assert Router._via_clear(10 + di, 10 + dj, {(10, 10)}) is clear


@pytest.mark.parametrize("space, ok", [(R["Cnt.b"], True), (R["Cnt.b"] - 5, False), (-40, False)])
def test_drawn_conts_of_one_net_keep_cnt_b(space, ok):
    cell = CellLayout("contacts", WIDTH, HEIGHT, [], {})
    cell.add("Cont", 500, 500, 660, 660, "A")
    cell.add("Cont", 660 + space, 500, 820 + space, 660, "A")
    if ok:
        check_contacts(cell)
    else:
        with pytest.raises(GenerateError, match="Cnt.b"):
            check_contacts(cell)
