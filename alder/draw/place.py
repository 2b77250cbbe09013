"""Places a cell's transistors in two rows (NMOS under PMOS) of poly columns.

A family gives the column order as pairs (NMOS device, PMOS device), either may be None;
a device of nf fingers fills nf columns.  The placer chooses each device's orientation
so that most neighbours share a diffusion column (and, next, so that the NMOS and PMOS
columns above each other carry one net), then spaces the columns by the rules in
device.py.  No coordinate comes from the family.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product

from . import device, tech
from .device import Band
from .netlist import Cell, Mos
from .template import PITCH, ROW, Bands, BandError, bands_for


class PlaceError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    name: str        # the CDL device, or DEVICE.fK for a finger
    device: str
    type: str
    gate: str
    a: str           # terminal nets: drain, source
    b: str
    w: int


@dataclass
class Placed:
    finger: Finger
    column: int
    left: str = ""
    right: str = ""
    x: int = 0


@dataclass
class Slot:
    net: str
    x: int
    contacted: bool
    height: int
    devices: list[str] = field(default_factory=list)
    strap: tuple[int, int] | None = None


@dataclass
class Placement:
    columns: list[tuple[Placed | None, Placed | None]]
    xs: list[int]
    slots: dict[str, list[Slot]]
    width: int
    bands: Bands


def fingers(d: Mos) -> list[Finger]:
    if d.w % d.nf or (d.w // d.nf) % 5:
        raise PlaceError(f"{d.name}: W = {d.w} nm does not split into {d.nf} fingers on the grid")
    w = d.w // d.nf
    device.check_size(d.name, d.model, w, d.l)
    if d.nf == 1:
        return [Finger(d.name, d.name, d.type, d.gate, d.drain, d.source, w)]
    out = []
    for k in range(d.nf):
        a, b = (d.drain, d.source) if k % 2 == 0 else (d.source, d.drain)
        out.append(Finger(f"{d.name}.f{k}", d.name, d.type, d.gate, a, b, w))
    return out


def _columns(cell: Cell, order: list[tuple[str | None, str | None]]):
    devs = {d.name: d for d in cell.devices}
    named = [n for pair in order for n in pair if n]
    missing = sorted(set(devs) - set(named))
    extra = sorted(set(named) - set(devs))
    twice = sorted({n for n in named if named.count(n) > 1})
    if missing or extra or twice:
        raise PlaceError(f"{cell.name}: column order must name each device once "
                         f"(missing {missing}, unknown {extra}, twice {twice})")
    cols: list[tuple[Finger | None, Finger | None]] = []
    for n_name, p_name in order:
        nf = fingers(devs[n_name]) if n_name else []
        pf = fingers(devs[p_name]) if p_name else []
        for f, want in ((nf, "n"), (pf, "p")):
            if f and f[0].type != want:
                raise PlaceError(f"{cell.name}: {f[0].device} is not {want}MOS but stands in the {want}MOS row")
        if nf and pf and len(nf) != len(pf):
            raise PlaceError(f"{cell.name}: {n_name} and {p_name} share columns but differ in fingers")
        for k in range(max(len(nf), len(pf))):
            cols.append((nf[k] if nf else None, pf[k] if pf else None))
    return cols


def _orient(cols) -> list[tuple[Placed | None, Placed | None]]:
    """Dynamic programme over columns: the state is the net on the right of the last
    device of each row; score 10 per shared slot, 1 per column whose NMOS and PMOS
    terminals on one side are one net (vertical straps line up)."""
    def options(f: Finger | None):
        if f is None:
            return [None]
        return [(f.a, f.b), (f.b, f.a)] if f.a != f.b else [(f.a, f.b)]

    states: dict[tuple, tuple[int, list]] = {(None, None, -1, -1): (0, [])}
    for c, (fn, fp) in enumerate(cols):
        nxt: dict[tuple, tuple[int, list]] = {}
        for (rn, rp, cn, cp), (score, path) in states.items():
            for on, op in product(options(fn), options(fp)):
                s = score
                if on is not None and rn is not None and cn == c - 1 and on[0] == rn:
                    s += 10
                if op is not None and rp is not None and cp == c - 1 and op[0] == rp:
                    s += 10
                if on is not None and op is not None:
                    s += (on[0] == op[0]) + (on[1] == op[1])
                key = (on[1] if on else rn, op[1] if op else rp,
                       c if on else cn, c if op else cp)
                if key not in nxt or nxt[key][0] < s:
                    nxt[key] = (s, path + [(on, op)])
        states = nxt
    _, best = max(states.values(), key=lambda v: v[0])
    out = []
    for c, ((fn, fp), (on, op)) in enumerate(zip(cols, best)):
        pn = Placed(fn, c, on[0], on[1]) if fn else None
        pp = Placed(fp, c, op[0], op[1]) if fp else None
        out.append((pn, pp))
    return out


def _needs_contact(cell: Cell, net: str, fingers_on: dict[str, int]) -> bool:
    """An internal series node (two diffusion terminals, no gate, no port) needs none."""
    if net in cell.ports:
        return True
    gates = sum(1 for d in cell.devices if d.gate == net)
    return gates > 0 or fingers_on.get(net, 0) != 2


def _flip_lone(cols) -> None:
    """A device that shares with neither neighbour may face either way: pick the way
    that shortens the nets it touches (half-perimeter, in columns)."""
    def spans():
        pos: dict[str, list[float]] = {}
        for c, pair in enumerate(cols):
            for p in pair:
                if p is None:
                    continue
                pos.setdefault(p.finger.gate, []).append(c)
                pos.setdefault(p.left, []).append(c - 0.5)
                pos.setdefault(p.right, []).append(c + 0.5)
        return sum(max(v) - min(v) for v in pos.values())

    for row in (0, 1):
        seq = [(c, pair[row]) for c, pair in enumerate(cols) if pair[row] is not None]
        for k, (c, p) in enumerate(seq):
            before = seq[k - 1] if k else None
            after = seq[k + 1] if k + 1 < len(seq) else None
            shares_l = before and before[0] == c - 1 and before[1].right == p.left
            shares_r = after and after[0] == c + 1 and after[1].left == p.right
            if shares_l or shares_r or p.left == p.right:
                continue
            now = spans()
            p.left, p.right = p.right, p.left
            if spans() >= now:
                p.left, p.right = p.right, p.left


def place(cell: Cell, order: list[tuple[str | None, str | None]], spread: int = 0) -> Placement:
    """Column order to coordinates; `spread` grid steps are added before the first
    diffusion run and at every break between runs, where gate contacts and pins find
    room."""
    cols = _orient(_columns(cell, order))
    _flip_lone(cols)
    on_net: dict[str, int] = {}
    for pair in cols:
        for p in pair:
            if p:
                for n in (p.left, p.right):
                    on_net[n] = on_net.get(n, 0) + 1
    widths = {"n": [0], "p": [0]}
    for pair in cols:
        for p in pair:
            if p is not None:
                widths[p.finger.type].append(p.finger.w)
    try:
        bands = bands_for(max(widths["n"]), max(widths["p"]))
    except BandError as e:
        raise PlaceError(f"{cell.name}: {e}; give the widest device fingers") from None

    last: dict[str, Placed | None] = {"n": None, "p": None}
    slots: dict[str, list[Slot]] = {"n": [], "p": []}
    xs: list[int] = []
    for c, pair in enumerate(cols):
        need = xs[-1] + device.up(device.L_NM + device.R["Gat.b"]) if xs else 0
        plan: dict[str, tuple] = {}
        for row, p in zip("np", pair):
            if p is None:
                continue
            prev = last[row]
            w = p.finger.w
            if prev is not None and prev.column == c - 1 and prev.right == p.left:
                contacted = _needs_contact(cell, p.left, on_net)
                h = device.slot_height([prev.finger.w, w], contacted)
                d_prev = device.gate_to_slot(prev.finger.w, h, contacted)
                d_here = device.gate_to_slot(w, h, contacted)
                need = max(need, prev.x + d_prev + d_here)
                plan[row] = ("shared", prev.x + d_prev, h, contacted)
            else:
                h = device.slot_height([w], True)
                d_here = device.gate_to_slot(w, h, True)
                if prev is not None:
                    hp = device.slot_height([prev.finger.w], True)
                    end = prev.x + device.gate_to_slot(prev.finger.w, hp, True) + device.SLOT_HALF
                    sx = device.up(end + device.R["Act.b"] + device.SLOT_HALF) + spread * PITCH
                else:
                    first = ROW.edge_activ + device.SLOT_HALF
                    if p.left in cell.ports:
                        first = max(first, tech.EDGE_PORT_METAL1_NM + device.HALF_CONT)
                    sx = device.up(first) + spread * PITCH
                need = max(need, sx + d_here)
                plan[row] = ("start", d_here, h, True)
        x = device.up(max(need, device.up(ROW.edge_poly + device.HALF_GATE)))
        xs.append(x)
        for row, p in zip("np", pair):
            if p is None:
                continue
            p.x = x
            kind, val, h, contacted = plan[row]
            prev = last[row]
            if kind == "shared":
                slots[row].append(Slot(p.left, val, contacted, h, [prev.finger.name, p.finger.name]))
            else:
                if prev is not None:
                    _close_row(slots[row], prev)
                slots[row].append(Slot(p.left, x - val, True, h, [p.finger.name]))
            last[row] = p
    for row in "np":
        if last[row] is not None:
            _close_row(slots[row], last[row])
    right = max([s.x + device.SLOT_HALF + ROW.edge_activ for r in "np" for s in slots[r]] +
                [s.x + device.HALF_CONT + tech.EDGE_PORT_METAL1_NM for r in "np" for s in slots[r]
                 if s.contacted and s.net in cell.ports] +
                [x + device.HALF_GATE + ROW.edge_poly for x in xs])
    width = -(-right // ROW.site_w) * ROW.site_w
    placed = [(pn, pp) for pn, pp in cols]
    return Placement(columns=placed, xs=xs, slots=slots, width=width, bands=bands)


def _close_row(row_slots: list[Slot], prev: Placed) -> None:
    h = device.slot_height([prev.finger.w], True)
    d = device.gate_to_slot(prev.finger.w, h, True)
    row_slots.append(Slot(prev.right, prev.x + d, True, h, [prev.finger.name]))
