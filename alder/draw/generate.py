"""From a CDL and a family's column order to a drawn CellLayout, checked for
connectivity against the CDL's nets before anyone writes it."""

from __future__ import annotations

from dataclasses import dataclass

from . import device, route, tech
from .device import Band
from .layout import CellLayout, DrawnDevice, Label, Rect
from .netlist import Cell
from .place import Placement, place
from .route import M1, PITCH, POLY, RouteError, Router
from .template import ROW, draw_frame

R = tech.RULES_NM


class GenerateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Family:
    """What a family module gives: the column order, and the nets to route first."""

    order: list
    first: tuple = ()
    spread: int = 0        # the first spread tried (grid steps added at each break)


def _bands(placement: Placement) -> tuple[Band, Band]:
    return Band("n", placement.bands.n_top), Band("p", placement.bands.p_bot)


def _gate_terminals(cell: CellLayout, placement: Placement):
    """Draws every gate's GatPoly and returns, per net, the grid nodes it owns.  The end
    caps reach on to the first grid point Gat.d clear of the Activ, where a route may
    start; NMOS and PMOS gates of one net in one column are one poly."""
    groups: dict[str, list[set]] = {}
    h = route.HALF[POLY]
    clear = R["Gat.d"] + h
    floor = ROW.tap_half + R["Gat.d"] + h
    ceil = ROW.height - ROW.tap_half - R["Gat.d"] - h
    for c, pair in enumerate(placement.columns):
        x = placement.xs[c]
        spans = []
        for p, band in zip(pair, _bands(placement)):
            if p is None:
                continue
            lo, hi = band.span(p.finger.w)
            y0, y1 = lo - R["Gat.c"], hi + R["Gat.c"]
            below = ((lo - clear) // PITCH) * PITCH
            above = -(-(hi + clear) // PITCH) * PITCH
            if below >= floor:
                y0 = min(y0, below - h)
            if above <= ceil:
                y1 = max(y1, above + h)
            spans.append((p.finger.gate, y0, y1))
        if len(spans) == 2 and spans[0][0] == spans[1][0]:
            spans = [(spans[0][0], spans[0][1], spans[1][2])]
        for net, y0, y1 in spans:
            cell.add("GatPoly", x - device.HALF_GATE, y0, x + device.HALF_GATE, y1, net)
            nodes = {(POLY, x // PITCH, j) for j in range(-(-(y0 + h) // PITCH), (y1 - h) // PITCH + 1)}
            groups.setdefault(net, []).append(nodes)
    return groups


def _draw_rows(cell: CellLayout, placement: Placement, supplies: dict):
    """Draws Activ and the contacted diffusion columns; returns, per net, the Metal1
    grid nodes of its straps, and the diffusion area that each device holds on a net."""
    groups: dict[str, list[set]] = {}
    diff_area: dict[tuple[str, str], int] = {}
    for row, band in zip("np", _bands(placement)):
        slots = placement.slots[row]
        placed = {p.finger.name: p for pair in placement.columns for p in pair
                  if p is not None and p.finger.type == row}
        spans = []
        for p in placed.values():
            left = max(s.x for s in slots if s.x < p.x)
            right = min(s.x for s in slots if s.x > p.x)
            device.draw_channel(cell, band, left, right, p.finger.w)
            spans.append((left, right, p.finger.w))
        for s in slots:
            rail = None
            if s.net == supplies[row]:
                rail = 0 if row == "n" else ROW.height
            s.strap = device.draw_slot(cell, s.net, s.x, band, s.height, s.contacted, rail)
            if s.contacted:
                spans.append((s.x - device.SLOT_HALF, s.x + device.SLOT_HALF, s.height))
            if s.strap is not None:
                h = route.HALF[M1]
                nodes = {(M1, s.x // PITCH, j)
                         for j in range(-(-(s.strap[0] + h) // PITCH), (s.strap[1] - h) // PITCH + 1)}
                groups.setdefault(s.net, []).append(nodes)
        for s in slots:
            gates = [placed[n].x for n in s.devices]
            lefts = [g for g in gates if g < s.x]
            rights = [g for g in gates if g > s.x]
            x0 = max(lefts) + device.HALF_GATE if lefts else s.x - device.SLOT_HALF
            x1 = min(rights) - device.HALF_GATE if rights else s.x + device.SLOT_HALF
            area = device.band_area(spans, x0, x1)
            for name in s.devices:
                key = (name, s.net)
                diff_area[key] = diff_area.get(key, 0) + area // len(s.devices)
    return groups, diff_area


def build_layout(cdl: Cell, family: Family, spreads: int = 6) -> CellLayout:
    """Tries the tightest placement first and spreads the breaks by one grid step at a
    time, `spreads` times, until every net routes."""
    errors = []
    for spread in range(family.spread, family.spread + spreads):
        try:
            return _build(cdl, family, spread)
        except (RouteError, GenerateError) as e:
            errors.append(f"spread {spread}: {e}")
    raise GenerateError(f"{cdl.name}: no spread from {family.spread} to {family.spread + spreads - 1} "
                        f"gives a clean layout; " + "; ".join(errors))


def _build(cdl: Cell, family: Family, spread: int) -> CellLayout:
    placement = place(cdl, family.order, spread)
    cell = CellLayout(cdl.name, placement.width, ROW.height, list(cdl.ports), dict(cdl.directions))
    draw_frame(cell)
    supplies = {"n": "VSS", "p": "VDD"}
    for s in supplies.values():
        if s not in cdl.ports:
            raise GenerateError(f"{cdl.name}: no {s} port")

    base = CellLayout(cell.name, cell.width, cell.height, cell.ports, cell.directions, list(cell.rects))
    gate_groups = _gate_terminals(base, placement)
    slot_groups, diff_area = _draw_rows(base, placement, supplies)

    def load(r: Router):
        for rect in base.rects:
            if rect.layer == "Activ":
                r.obstacle("Activ", (rect.x0, rect.y0, rect.x1, rect.y1))
            elif rect.layer in ("Metal1", "GatPoly", "Cont"):
                r.fixed(rect.layer, (rect.x0, rect.y0, rect.x1, rect.y1), rect.net)

    inner = {s.net for row in placement.slots.values() for s in row if not s.contacted}
    nets = [n for n in cdl.nets if n not in supplies.values() and n not in inner]
    terms = {n: slot_groups.get(n, []) + gate_groups.get(n, []) for n in nets}
    for n in nets:
        if not terms[n]:
            raise GenerateError(f"{cdl.name}: net {n} has no terminal to route")
    for n in cdl.ports:
        if n not in supplies.values() and n not in terms:
            raise GenerateError(f"{cdl.name}: port {n} reaches no device")

    def span(n):
        xs = [node[1] for g in terms[n] for node in g]
        return max(xs) - min(xs)

    order = list(family.first) + sorted((n for n in nets if n not in family.first),
                                         key=lambda n: (-len(terms[n]), -span(n), n))
    router = Router(cell.width, cell.height, ports=frozenset(n for n in nets if n in cdl.ports))
    load(router)
    router.route_all([(n, terms[n], n in cdl.ports and not slot_groups.get(n)) for n in order])

    cell.rects = list(base.rects)
    for net in router.wires:
        for layer, r in route.segments(router, net):
            cell.add(layer, *r, net)
    _close_gaps(cell, router)
    _grow_small(cell, router, "Metal1")
    _grow_small(cell, router, "GatPoly")
    _pins(cell, cdl)
    _devices(cell, placement, diff_area)
    check_connectivity(cell, cdl)
    check_contacts(cell)
    check_port_sides(cell)
    return cell


def _close_gaps(cell: CellLayout, router: Router, rounds: int = 50) -> None:
    """Fills a gap narrower than the layer's spacing between two shapes of one net,
    which the deck would read as a notch."""
    for layer, space in (("Metal1", R["M1.b"]), ("GatPoly", R["Gat.b"])):
        for _ in range(rounds):
            gap = _first_gap(cell, layer, space)
            if gap is None:
                break
            ra, rb = gap
            bridge = _bridge(ra, rb)
            if not router._shape_ok(layer, bridge, ra.net):
                raise GenerateError(f"{cell.name}: {layer} gap of {ra.net} cannot be filled at {bridge}")
            cell.add(layer, *bridge, ra.net)
            router.space.add(layer, bridge, ra.net)
        else:
            raise GenerateError(f"{cell.name}: {layer} gaps still open after {rounds} fills")


def _first_gap(cell: CellLayout, layer: str, space: int):
    by_net: dict[str, list[Rect]] = {}
    for r in cell.on(layer):
        if r.net:
            by_net.setdefault(r.net, []).append(r)
    for net in sorted(by_net):
        shapes = by_net[net]
        for a in range(len(shapes)):
            for b in range(a + 1, len(shapes)):
                ra, rb = shapes[a], shapes[b]
                if ra.touches(rb) or ra.distance(rb) >= space:
                    continue
                if not _covered(_bridge(ra, rb), shapes):
                    return ra, rb
    return None


def _covered(box, shapes: list[Rect]) -> bool:
    """The box lies wholly under the union of the shapes."""
    x0, y0, x1, y1 = box
    clipped = [Rect(r.layer, max(r.x0, x0), max(r.y0, y0), min(r.x1, x1), min(r.y1, y1))
               for r in shapes if r.x0 < x1 and r.x1 > x0 and r.y0 < y1 and r.y1 > y0]
    return union_area(clipped) == (x1 - x0) * (y1 - y0)


def _bridge(a: Rect, b: Rect):
    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if x0 < x1:      # facing across y
        return (x0, min(a.y1, b.y1), x1, max(a.y0, b.y0))
    if y0 < y1:      # facing across x
        return (min(a.x1, b.x1), y0, max(a.x0, b.x0), y1)
    # corner to corner: a rectangle over both corners, half a wire into each
    lo, hi = (a, b) if a.x1 <= b.x0 else (b, a)
    m = min(lo.width, lo.height, hi.width, hi.height) // 2 // tech.GRID_NM * tech.GRID_NM
    if lo.y1 <= hi.y0:
        return (lo.x1 - m, lo.y1 - m, hi.x0 + m, hi.y0 + m)
    return (lo.x1 - m, hi.y1 - m, hi.x0 + m, lo.y0 + m)


def _islands(rects: list[Rect]) -> list[list[Rect]]:
    out: list[list[Rect]] = []
    left = list(rects)
    while left:
        group = [left.pop()]
        grew = True
        while grew:
            grew = False
            for r in list(left):
                if any(r.touches(g) and (r.overlaps(g) or _shares_edge(r, g)) for g in group):
                    group.append(r)
                    left.remove(r)
                    grew = True
        out.append(group)
    return out


def _shares_edge(a: Rect, b: Rect) -> bool:
    return (min(a.x1, b.x1) > max(a.x0, b.x0)) or (min(a.y1, b.y1) > max(a.y0, b.y0))


def union_area(rects: list[Rect]) -> int:
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    area = 0
    for a, b in zip(xs, xs[1:]):
        ys = sorted((r.y0, r.y1) for r in rects if r.x0 <= a and r.x1 >= b)
        cover, top = 0, None
        for y0, y1 in ys:
            if top is None or y0 > top:
                cover += y1 - y0
                top = y1
            elif y1 > top:
                cover += y1 - top
                top = y1
        area += (b - a) * cover
    return area


def _grow_small(cell: CellLayout, router: Router, layer: str) -> None:
    """Lengthens an island of one net under the layer's least area (M1.d, Gat.e) along
    the grid, in the first direction that stays legal."""
    least = {"Metal1": R["M1.d"], "GatPoly": R["Gat.e"]}[layer]
    code = M1 if layer == "Metal1" else POLY
    for net in sorted({r.net for r in cell.on(layer) if r.net}):
        for island in _islands([r for r in cell.on(layer) if r.net == net]):
            if union_area(island) >= least:
                continue
            grown = _extend(island, router, code, net, least)
            if grown is None:
                raise GenerateError(f"{cell.name}: {layer} island of {net} is under "
                                    f"{least / 1e6:.3f} um2 and cannot grow")
            for r in grown:
                cell.add(layer, *r, net)


def _extend(island: list[Rect], router: Router, code: int, net: str, least: int):
    h = route.HALF[code]
    seeds = []
    for r in island:
        for x in range(-(-(r.x0 + h) // PITCH) * PITCH, r.x1 - h + 1, PITCH):
            for y in range(-(-(r.y0 + h) // PITCH) * PITCH, r.y1 - h + 1, PITCH):
                seeds.append((x // PITCH, y // PITCH))
    for direction in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        for i, j in seeds:
            added = []
            rects = list(island)
            ci, cj = i, j
            while union_area(rects) < least:
                ni, nj = ci + direction[0], cj + direction[1]
                el_e = ("e", code, (min(ci, ni), min(cj, nj)), (max(ci, ni), max(cj, nj)))
                el_n = ("n", code, ni, nj)
                if not (router.legal(el_e, net) and router.legal(el_n, net)):
                    break
                for _, r in router.element_shapes(el_e) + router.element_shapes(el_n):
                    added.append(r)
                    rects.append(Rect(route.LAYER_NAME[code], *r, net))
                ci, cj = ni, nj
                if len(added) > 40:
                    break
            if union_area(rects) >= least:
                for r in added:
                    router.space.add(route.LAYER_NAME[code], r, net)
                router._legal.clear()
                return added
    return None


def _pins(cell: CellLayout, cdl: Cell) -> None:
    for net in cdl.ports:
        metal = [r for r in cell.on("Metal1") if r.net == net]
        if not metal:
            raise GenerateError(f"{cell.name}: port {net} has no Metal1")
        for r in metal:
            cell.add("Metal1.pin", r.x0, r.y0, r.x1, r.y1, net)
        if net in ("VDD", "VSS"):
            y = 0 if net == "VSS" else cell.height
            cell.labels.append(Label(net, cell.width // 2, y))
            continue
        best = max(metal, key=lambda r: (min(r.width, r.height), r.area))
        cell.labels.append(Label(net, (best.x0 + best.x1) // 2, (best.y0 + best.y1) // 2))


def _devices(cell: CellLayout, placement: Placement, diff_area: dict) -> None:
    for pair in placement.columns:
        for p in pair:
            if p is None:
                continue
            f = p.finger
            cell.devices.append(DrawnDevice(
                name=f.name, type=f.type, gate=f.gate, drain=p.left, source=p.right,
                w=f.w, l=device.L_NM, x=p.x,
                drain_area_nm2=diff_area.get((f.name, p.left), 0),
                source_area_nm2=diff_area.get((f.name, p.right), 0)))


def check_contacts(cell: CellLayout) -> None:
    """No two Conts, of one net or two, overlap or come closer than Cnt.b: the router
    keeps apart those of different nets, and this catches two of one net."""
    conts = sorted(((r.x0, r.y0, r.x1, r.y1) for r in cell.on("Cont")))
    for k, a in enumerate(conts):
        for b in conts[k + 1:]:
            if b[0] - a[2] >= R["Cnt.b"]:
                break
            if a != b and route._dist(a, b) < R["Cnt.b"]:
                raise GenerateError(f"{cell.name}: Conts at {a} and {b} are closer than Cnt.b")


def check_port_sides(cell: CellLayout) -> None:
    """Every Metal1 and Metal1.pin shape of a port, between the rails, keeps
    tech.EDGE_PORT_METAL1_NM from the cell's left and right sides."""
    keep = tech.EDGE_PORT_METAL1_NM
    low, high = ROW.rail_half, cell.height - ROW.rail_half
    ports = set(cell.ports)
    for r in cell.rects:
        if r.layer not in ("Metal1", "Metal1.pin") or r.net not in ports:
            continue
        if r.y1 <= low or r.y0 >= high:
            continue
        for side, distance in (("left", r.x0), ("right", cell.width - r.x1)):
            if distance < keep:
                raise GenerateError(
                    f"{cell.name}: {r.layer} of port {r.net} at ({r.x0 / 1000:.3f} {r.y0 / 1000:.3f} "
                    f"{r.x1 / 1000:.3f} {r.y1 / 1000:.3f}) is {distance / 1000:.3f} um from the {side} "
                    f"side; port Metal1 keeps {keep / 1000:.3f} um, so that a router's Via1 on it "
                    f"leaves M1.b to a filler laid after routing")


def check_connectivity(cell: CellLayout, cdl: Cell) -> None:
    """Every net's Metal1 and GatPoly is one piece, and no piece holds two nets."""
    shapes = [r for r in cell.rects if r.layer in ("Metal1", "GatPoly", "Cont")]
    g = route.connectivity(shapes)
    import networkx as nx
    pieces: dict[str, set] = {}
    for comp in nx.connected_components(g):
        nets = {g.nodes[k]["rect"].net for k in comp if g.nodes[k]["rect"].layer != "Cont"} - {None}
        if len(nets) > 1:
            raise GenerateError(f"{cell.name}: drawn shapes join {', '.join(sorted(nets))}")
        for n in nets:
            pieces.setdefault(n, set()).add(min(comp))
    for net, ids in pieces.items():
        if len(ids) > 1:
            raise GenerateError(f"{cell.name}: {net} is drawn in {len(ids)} pieces")
