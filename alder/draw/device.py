"""sg13_lv_nmos and sg13_lv_pmos as drawn: Activ, GatPoly and the diffusion contacts.

A row of the cell is a run of gates and diffusion columns ('slots').  Neighbouring
devices whose facing terminals are one net share a slot; a slot that a net leaves the
row through is contacted.  A device narrower than the contact stack (Cnt.a + 2 Cnt.c)
gets a dog-bone: the slot is drawn taller than the device and kept Gat.d from its gate
poly, so the gate's Activ stays exactly W wide.  Everything is integer nm.
"""

from __future__ import annotations

from dataclasses import dataclass

from . import tech
from .layout import CellLayout
from .template import PITCH

R = tech.RULES_NM
L_NM = 130
HALF_GATE = L_NM // 2
HALF_CONT = R["Cnt.a"] // 2
SLOT_HALF = HALF_CONT + R["Cnt.c"]           # Activ half-width round a contact column
CONTACT_STACK = R["Cnt.a"] + 2 * R["Cnt.c"]  # least Activ height that takes a Cont
CONT_PITCH = R["Cnt.a"] + R["Cnt.b"]


class DeviceError(ValueError):
    pass


def up(value: int, step: int = PITCH) -> int:
    return -(-value // step) * step


def check_size(name: str, model: str, w: int, l: int) -> None:
    spec = tech.DEVICES.get(model)
    if spec is None:
        raise DeviceError(f"{name}: unknown device model {model}")
    if l != spec["l_nm"]:
        raise DeviceError(f"{name}: L = {l} nm; {model} is drawn at L = {spec['l_nm']} nm")
    if w < spec["w_min_nm"]:
        raise DeviceError(f"{name}: W = {w} nm is under Act.a ({spec['w_min_nm']} nm)")
    if w % tech.GRID_NM:
        raise DeviceError(f"{name}: W = {w} nm is off the {tech.GRID_NM} nm grid")


def slot_height(widths: list[int], contacted: bool) -> int:
    h = max(widths)
    return max(h, CONTACT_STACK) if contacted else h


def gate_to_slot(w: int, slot_h: int, contacted: bool) -> int:
    """Centre distance from a gate to the diffusion column beside it, on the grid."""
    if not contacted:
        return up(-(-(L_NM + R["Gat.b"]) // 2))
    d = HALF_GATE + R["Cnt.f"] + HALF_CONT
    if slot_h > w:
        # the slot is taller than this gate's Activ: its side faces the gate's end cap
        d = max(d, HALF_GATE + R["Gat.d"] + SLOT_HALF)
    return up(d)


def contact_centres(lo: int, hi: int) -> list[int]:
    """Cont centres, at the least pitch, centred in an Activ span [lo, hi]."""
    room = hi - lo - 2 * R["Cnt.c"]
    if room < R["Cnt.a"]:
        raise DeviceError(f"Activ span {hi - lo} nm takes no Cont")
    n = (room - R["Cnt.a"]) // CONT_PITCH + 1
    used = (n - 1) * CONT_PITCH + R["Cnt.a"]
    first = lo + R["Cnt.c"] + (room - used) // 2 + HALF_CONT
    first -= (first - HALF_CONT) % tech.GRID_NM
    return [first + k * CONT_PITCH for k in range(n)]


@dataclass(frozen=True)
class Band:
    """Where a row's Activ sits: hung from `edge` downwards (NMOS) or stood on it (PMOS)."""

    type: str
    edge: int

    def span(self, h: int) -> tuple[int, int]:
        return (self.edge - h, self.edge) if self.type == "n" else (self.edge, self.edge + h)


def draw_gate(cell: CellLayout, net: str, x: int, band: Band, w: int) -> tuple[int, int, int, int]:
    """GatPoly over a device's Activ with Gat.c end caps; returns the poly rectangle."""
    lo, hi = band.span(w)
    r = cell.add("GatPoly", x - HALF_GATE, lo - R["Gat.c"], x + HALF_GATE, hi + R["Gat.c"], net)
    return (r.x0, r.y0, r.x1, r.y1)


def draw_channel(cell: CellLayout, band: Band, x0: int, x1: int, w: int) -> None:
    """Activ of a device from the slot on its left to the slot on its right."""
    lo, hi = band.span(w)
    cell.add("Activ", x0, lo, x1, hi)


def draw_slot(cell: CellLayout, net: str, x: int, band: Band, h: int, contacted: bool,
              rail: int | None) -> tuple[int, int] | None:
    """A diffusion column; contacted ones get Cont and a Metal1 strap, which runs on to
    `rail` (a y) for a supply.  Returns the strap's y span."""
    lo, hi = band.span(h)
    if not contacted:
        return None
    cell.add("Activ", x - SLOT_HALF, lo, x + SLOT_HALF, hi)
    ys = contact_centres(lo, hi)
    for y in ys:
        cell.add("Cont", x - HALF_CONT, y - HALF_CONT, x + HALF_CONT, y + HALF_CONT, net)
    y0 = ys[0] - HALF_CONT - R["M1.c1"]
    y1 = ys[-1] + HALF_CONT + R["M1.c1"]
    if rail is not None:
        y0, y1 = min(y0, rail), max(y1, rail)
    cell.add("Metal1", x - HALF_CONT, y0, x + HALF_CONT, y1, net)
    return (y0, y1)


def band_area(spans: list[tuple[int, int, int]], x0: int, x1: int) -> int:
    """Area of a union of Activ rectangles that share one band edge, between x0 and x1;
    spans are (left, right, height)."""
    cuts = sorted({x0, x1, *[s[0] for s in spans], *[s[1] for s in spans]})
    area = 0
    for a, b in zip(cuts, cuts[1:]):
        if a < x0 or b > x1:
            continue
        h = max((s[2] for s in spans if s[0] <= a and s[1] >= b), default=0)
        area += (b - a) * h
    return area
