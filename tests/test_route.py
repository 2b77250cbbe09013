from __future__ import annotations

import re

import networkx as nx
import pytest

from alder import route, tech
from alder.generate import GenerateError, check_contacts
from alder.layout import CellLayout, Rect
from alder.route import M1, RouteError, Router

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


# ---------------------------------------------------------------- no legal path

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


# ---------------------------------------------------------------- one track, one net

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


def test_one_net_may_lay_its_track_twice():
    router = Router(WIDTH, HEIGHT)
    router.add_wire("A", M1, (5, 20), (15, 20))
    router.add_wire("A", M1, (5, 20), (15, 20))


# ---------------------------------------------------------------- two nets that route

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


# ---------------------------------------------------------------- connectivity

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
