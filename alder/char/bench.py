from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .logic import Expr, Move, arcs, moves, quiet_moves, vectors
from .spice import CharError, Corner, header

# thresholds of the kit's Liberty: delay at 50 %, slew from 20 % to 80 %
DELAY_AT = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLE_NS = 6.0     # after the input ramp, per edge; each run checks that the outputs got there
START_NS = 0.1
STEP_PS = 5
SETTLED = 0.1       # an output within 10 % of its rail has settled
CAP_SLEW_NS = 0.0966    # input edge and load of the pin-capacitance runs
CAP_LOAD_PF = 0.0234


@dataclass(frozen=True)
class Grid:
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]


# the kit's 7x7 index for drive-1 cells (TIMING_DELAY_7x7ds1)
KIT_GRID = Grid((0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074),
                (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3))

# the kit's index with midpoints where a light load meets a slow input: there a kit
# cell's delay bends enough that halfway between the kit's points it is 10 to 13 % off
# the straight line, and halfway between single midpoints still 6 to 8 % (sign-off's
# between-point check on kitref, 2026-12-20)
FINE_GRID = Grid((0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.7964,
                  0.9519, 1.263, 1.885, 2.5074),
                 (0.001, 0.0056, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3))

GRIDS = {"kit": KIT_GRID, "fine": FINE_GRID}


@dataclass(frozen=True)
class Driver:
    """A kit cell holding an input at one level, with its own inputs tied to `tie`."""

    cell: str
    output: str
    tie: str


@dataclass(frozen=True)
class Hold:
    high: Driver
    low: Driver


@dataclass
class CellView:
    name: str
    ports: list[str]
    inputs: list[str]
    outputs: dict[str, Expr]
    legal: Expr | None
    netlist: Path
    area_um2: float
    supplies: dict[str, str] = field(default_factory=lambda: {"VDD": "vdd", "VSS": "0"})
    drivers: dict[str, Hold] = field(default_factory=dict)
    kit_netlist: Path | None = None
    settle_ns: float = SETTLE_NS

    def held(self, pin: str) -> list[str]:
        """Inputs held by kit cells in the arcs of `pin`; a driven input's own arcs hold none."""
        if pin in self.drivers:
            return []
        return [p for p in self.inputs if p in self.drivers]

    def driver_cells(self) -> list[str]:
        return sorted({d.cell for h in self.drivers.values() for d in (h.high, h.low)})

    def arcs(self, pin: str):
        return [a for out, f in self.outputs.items()
                for a in arcs(out, f, self.inputs, self.legal) if a.pin == pin]

    def arc_pins(self) -> list[str]:
        pins = set()
        for f in self.outputs.values():
            pins |= f.pins
        return [p for p in self.inputs if p in pins]


def ramp_times(slew_ns: float, settle_ns: float = SETTLE_NS) -> tuple[float, float, float, float]:
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    t1 = START_NS
    t2 = t1 + ramp + settle_ns
    stop = t2 + ramp + settle_ns
    return ramp, t1, t2, stop


def subckt(netlist: Path, cell: str) -> tuple[list[str], str] | None:
    """Ports and text of one .subckt of a netlist, or None where it has none."""
    lines = netlist.read_text().splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        ports = words[2:]
        for more in lines[k + 1:]:
            if not more.startswith("+"):
                break
            ports += more[1:].split()
        for end in range(k + 1, len(lines)):
            if lines[end].strip().lower().startswith(".ends"):
                return [p for p in ports if "=" not in p], "\n".join(lines[k:end + 1])
        raise CharError(f"{netlist}: .subckt {cell} has no .ends")
    return None


def kit_subckt(netlist: Path | None, cell: str) -> tuple[list[str], str]:
    if netlist is None:
        raise CharError("no kit netlist given")
    if not netlist.is_file():
        raise CharError(f"no kit netlist {netlist}")
    found = subckt(netlist, cell)
    if found is None:
        raise CharError(f"driver {cell} is not a cell of the kit netlist {netlist}")
    return found


def _driver(driver: Driver, ports: list[str], node: str) -> list[str]:
    for port in (driver.output, "VDD", "VSS"):
        if port not in ports:
            raise CharError(f"driver {driver.cell} has no port {port}")
    if driver.tie not in ("VDD", "VSS"):
        raise CharError(f"driver {driver.cell}: inputs tied to {driver.tie}, neither VDD nor VSS")
    tie = "drv" if driver.tie == "VDD" else "0"
    return [node if p == driver.output else "drv" if p == "VDD" else "0" if p == "VSS" else tie
            for p in ports]


def _connect(cell: CellView, move: Move, tag: str, moving: dict[str, str],
             held: dict[str, str] | None = None) -> list[str]:
    nodes = []
    start = move.start
    held = held or {}
    for port in cell.ports:
        if port in cell.supplies:
            nodes.append(f"d{tag}" if cell.supplies[port] == "vdd" else "0")
        elif port in cell.outputs:
            nodes.append(f"o{tag}_{port}".lower())
        elif port in held:
            if port in move.group:
                raise CharError(f"{cell.name}: {port} is held by a driver but moves with {move.pin}")
            nodes.append(held[port])
        elif port in move.group:
            nodes.append(moving[port])
        elif port in start:
            nodes.append("hi" if start[port] else "0")
        else:
            raise CharError(f"{cell.name}: port {port} is neither input, output nor supply")
    return nodes


@dataclass
class Copy:
    tag: str
    move: Move
    load: int | None          # index into the grid's loads; None: quiet, smallest load
    switching: dict[str, bool]  # output -> rises on the first edge


@dataclass
class ArcPlan:
    cell: CellView
    pin: str
    corner: Corner
    grid: Grid
    copies: list[Copy]
    arcs: list
    quiet: list[Move]

    def label(self) -> str:
        return f"{self.cell.name} arc {self.pin} at {self.corner.name}"


def reverse(move: Move) -> Move:
    return Move(move.pin, not move.rise, tuple(move.end.items()), move.group)


def plan_arc(cell: CellView, pin: str, corner: Corner, grid: Grid) -> ArcPlan:
    """Copies of the cell for one related pin: every rising move that switches an output, at
    every load, and every rising move that switches none, at the smallest load. The second
    edge of each copy is the reverse move."""
    found = cell.arcs(pin)
    legal_moves = moves(pin, cell.inputs, cell.legal)
    rising: list[Move] = []
    for arc in found:
        for move, _ in arc.moves:
            forward = move if move.rise else reverse(move)
            if forward not in legal_moves:
                raise CharError(f"{cell.name}: falling move of {pin} from {_state(move.start)} "
                                f"has no legal rising reverse")
            if forward not in rising:
                rising.append(forward)
    quiet = [m for m in quiet_moves(pin, cell.outputs, cell.inputs, cell.legal) if m.rise]
    copies = []
    for j, move in enumerate(rising):
        switching = {}
        for out, f in cell.outputs.items():
            if f(move.start) != f(move.end):
                switching[out] = f(move.end)
        for load in range(len(grid.loads_pf)):
            copies.append(Copy(f"{j}_{load}", move, load, switching))
    for j, move in enumerate(quiet):
        copies.append(Copy(f"q{j}", move, None, {}))
    return ArcPlan(cell, pin, corner, grid, copies, found, quiet)


def _measures(plan: ArcPlan, s: int) -> tuple[list[str], list[str]]:
    vdd = plan.corner.vdd
    ramp, t1, t2, stop = ramp_times(plan.grid.slews_ns[s], plan.cell.settle_ns)
    lines, names = [], []
    edge_windows = ((1, t1, t2), (2, t2, stop))
    for c in plan.copies:
        key = f"{s}_{c.tag}"
        for edge, start, end in edge_windows:
            trig_dir = "rise" if edge == 1 else "fall"
            for out, up in c.switching.items():
                rises = up if edge == 1 else not up
                d = "rise" if rises else "fall"
                lo, hi = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
                node = f"o{c.tag}_{out}".lower()
                name = f"d{edge}_{key}_{out}".lower()
                lines.append(f"meas tran {name} trig v(up) val={DELAY_AT * vdd:.6g} {trig_dir}=1 td={start:.6g}n "
                             f"targ v({node}) val={DELAY_AT * vdd:.6g} {d}=1 td={start:.6g}n")
                names.append(name)
                name = f"t{edge}_{key}_{out}".lower()
                lines.append(f"meas tran {name} trig v({node}) val={lo * vdd:.6g} {d}=1 td={start:.6g}n "
                             f"targ v({node}) val={hi * vdd:.6g} {d}=1 td={start:.6g}n")
                names.append(name)
                name = f"v{edge}_{key}_{out}".lower()
                lines.append(f"meas tran {name} find v({node}) at={end - 0.001:.6g}n")
                names.append(name)
            name = f"e{edge}_{key}"
            lines.append(f"meas tran {name} integ i(vd{c.tag}) from={start:.6g}n to={end:.6g}n")
            names.append(name)
        # leakage from the settled start; at a window's end a large load still draws charge
        name = f"i0_{key}"
        lines.append(f"meas tran {name} find i(vd{c.tag}) at={t1 - 0.001:.6g}n")
        names.append(name)
    return lines, names


def arc_deck(plan: ArcPlan, models: Path) -> tuple[str, list[str]]:
    cell, corner, grid = plan.cell, plan.corner, plan.grid
    ramp, t1, t2, stop = ramp_times(grid.slews_ns[0], cell.settle_ns)
    out = [header(f"{cell.name}: arcs of {plan.pin} at {corner.name}", corner, cell.netlist, models)]
    out.append(f".param ramp={ramp:.6g}n t1={t1:.6g}n t2={t2:.6g}n")
    out.append("vhi hi 0 {vdd}")
    out.append("* the related pin and the pins that move with it: rise at t1, fall at t2")
    out.append("vup up 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)")
    out.append("vdn dn 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t2} 0 {t2+ramp} {vdd})")
    held = cell.held(plan.pin)
    drivers = {}
    if held:
        try:
            for name in cell.driver_cells():
                drivers[name] = kit_subckt(cell.kit_netlist, name)
        except CharError as e:
            raise CharError(f"{plan.label()}: {e}") from None
        # the drivers get their own supply so that the cell's leakage and energy stay its
        # own: a driver's charge into the cell (N1 of a slice) is input energy, as it was
        # from an ideal source
        out.append(f"* {', '.join(held)} held by kit cells ({cell.kit_netlist}) on their own supply")
        out += [text for _, text in drivers.values()]
        out.append("vdrv drv 0 {vdd}")
    for c in plan.copies:
        moving = {p: ("up" if not c.move.start[p] else "dn") for p in c.move.group}
        nodes = _connect(cell, c.move, c.tag, moving, {p: f"h{c.tag}_{p}".lower() for p in held})
        out.append(f"* {c.move.pin} rises from {_state(c.move.start)}")
        out.append(f"x{c.tag} {' '.join(nodes)} {cell.name}")
        for p in held:
            hold = cell.drivers[p]
            driver = hold.high if c.move.start[p] else hold.low
            try:
                pins = _driver(driver, drivers[driver.cell][0], f"h{c.tag}_{p}".lower())
            except CharError as e:
                raise CharError(f"{plan.label()}: {e}") from None
            out.append(f"xh{c.tag}_{p.lower()} {' '.join(pins)} {driver.cell}")
        out.append(f"vd{c.tag} d{c.tag} 0 {{vdd}}")
        load = grid.loads_pf[c.load if c.load is not None else 0]
        for o in cell.outputs:
            out.append(f"c{c.tag}_{o} o{c.tag}_{o} 0 {load:g}p".lower())
    out.append(".control")
    names = []
    for s, slew in enumerate(grid.slews_ns):
        ramp, t1, t2, stop = ramp_times(slew, cell.settle_ns)
        out.append(f"alterparam ramp={ramp:.6g}n")
        out.append(f"alterparam t2={t2:.6g}n")
        out.append("reset")
        out.append(f"tran {STEP_PS}p {stop:.6g}n")
        lines, got = _measures(plan, s)
        out.extend(lines)
        names.extend(got)
        out.append("destroy all")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n", names


def _state(state: dict[str, bool]) -> str:
    return " ".join(f"{p}={int(v)}" for p, v in state.items())


@dataclass
class ArcResult:
    output: str
    pin: str
    sense: str
    cell_rise: list[list[float]]
    cell_fall: list[list[float]]
    rise_transition: list[list[float]]
    fall_transition: list[list[float]]
    rise_energy: list[list[float]]
    fall_energy: list[list[float]]


@dataclass
class PinEnergy:
    pin: str
    rise: list[float]
    fall: list[float]


def read_arcs(plan: ArcPlan, got: dict[str, float]) -> tuple[list[ArcResult], PinEnergy | None]:
    """Tables from one arc run: the slowest move at each point for delay and slew, the mean
    of the moves for energy (each shared by the outputs that switch together)."""
    cell, corner, grid = plan.cell, plan.corner, plan.grid
    vdd = corner.vdd
    label = plan.label()
    tag_of = {}
    for c in plan.copies:
        tag_of[(c.move, c.load)] = c

    def edge_of(move: Move, load: int | None) -> tuple[Copy, int]:
        if move.rise:
            return tag_of[(move, load)], 1
        return tag_of[(reverse(move), load)], 2

    def settled(c: Copy, edge: int, s: int) -> None:
        for out, up in c.switching.items():
            rises = up if edge == 1 else not up
            v = got[f"v{edge}_{s}_{c.tag}_{out}".lower()]
            target = vdd if rises else 0.0
            if abs(v - target) > SETTLED * vdd:
                raise CharError(f"{label}: {out} did not settle ({v:.3f} V) within {cell.settle_ns} ns "
                                f"of the ramp, slew {grid.slews_ns[s]} ns, {c.move.pin} from {_state(c.move.start)}")

    def energy(c: Copy, edge: int, s: int) -> float:
        ramp, t1, t2, stop = ramp_times(grid.slews_ns[s], cell.settle_ns)
        span = (t2 - t1) if edge == 1 else (stop - t2)
        charge = got[f"e{edge}_{s}_{c.tag}"]
        leak = got[f"i0_{s}_{c.tag}"]
        # supply energy less leakage, in pJ
        return -vdd * (charge - leak * span * 1e-9) * 1e12

    results = []
    for arc in plan.arcs:
        tables = {}
        for name, pick in (("rise", arc.rise_moves()), ("fall", arc.fall_moves())):
            if not pick:
                raise CharError(f"{label}: no move makes {arc.output} {name} from {arc.pin}")
            delay = [[0.0] * len(grid.loads_pf) for _ in grid.slews_ns]
            slew = [[0.0] * len(grid.loads_pf) for _ in grid.slews_ns]
            power = [[0.0] * len(grid.loads_pf) for _ in grid.slews_ns]
            for s in range(len(grid.slews_ns)):
                for load in range(len(grid.loads_pf)):
                    ds, ts, es = [], [], []
                    for move in pick:
                        c, edge = edge_of(move, load)
                        settled(c, edge, s)
                        key = f"{edge}_{s}_{c.tag}_{arc.output}".lower()
                        ds.append(got[f"d{key}"] * 1e9)
                        ts.append(got[f"t{key}"] * 1e9)
                        e = energy(c, edge, s)
                        rising = sum(1 for up in c.switching.values() if (up if edge == 1 else not up))
                        e -= rising * grid.loads_pf[load] * vdd * vdd
                        es.append(e / len(c.switching))
                    delay[s][load] = max(ds)
                    slew[s][load] = max(ts)
                    power[s][load] = sum(es) / len(es)
            tables[name] = (delay, slew, power)
        results.append(ArcResult(arc.output, arc.pin, arc.sense,
                                 tables["rise"][0], tables["fall"][0],
                                 tables["rise"][1], tables["fall"][1],
                                 tables["rise"][2], tables["fall"][2]))
    pin_energy = None
    if plan.quiet:
        rise, fall = [], []
        for s in range(len(grid.slews_ns)):
            ups, downs = [], []
            for move in plan.quiet:
                c = tag_of[(move, None)]
                ups.append(energy(c, 1, s))
                downs.append(energy(c, 2, s))
            rise.append(sum(ups) / len(ups))
            fall.append(sum(downs) / len(downs))
        pin_energy = PinEnergy(plan.pin, rise, fall)
    return results, pin_energy


@dataclass
class StaticPlan:
    cell: CellView
    corner: Corner
    grid: Grid
    states: list[dict[str, bool]]
    caps: list[tuple[str, Move]]

    def label(self) -> str:
        return f"{self.cell.name} leakage and pin capacitance at {self.corner.name}"


def plan_static(cell: CellView, corner: Corner, grid: Grid) -> StaticPlan:
    states = list(vectors(cell.inputs, cell.legal))
    caps = []
    for pin in cell.inputs:
        found = [m for m in moves(pin, cell.inputs, cell.legal) if m.rise]
        if not found:
            raise CharError(f"{cell.name}: input {pin} has no legal move, so no capacitance")
        caps.extend((pin, m) for m in found)
    return StaticPlan(cell, corner, grid, states, caps)


def static_deck(plan: StaticPlan, models: Path) -> tuple[str, list[str]]:
    cell, corner, grid = plan.cell, plan.corner, plan.grid
    ramp, t1, t2, stop = ramp_times(CAP_SLEW_NS, cell.settle_ns)
    out = [header(f"{cell.name}: leakage and pin capacitance at {corner.name}", corner, cell.netlist, models)]
    out.append("vhi hi 0 {vdd}")
    # leakage counts the input sources too: a transmission gate leaks from its operand
    out.append("* leakage: one copy per legal state, outputs open")
    for k, state in enumerate(plan.states):
        move = Move(cell.inputs[0], True, tuple(state.items()), ())
        nodes = [f"hl{k}" if n == "hi" else n for n in _connect(cell, move, f"l{k}", {})]
        out.append(f"* {_state(state)}")
        out.append(f"xl{k} {' '.join(nodes)} {cell.name}")
        out.append(f"vdl{k} dl{k} 0 {{vdd}}")
        out.append(f"vhl{k} hl{k} 0 {{vdd}}")
    out.append(f"* pin capacitance: each pin's source alone, ramp {ramp:.4g} ns, load {CAP_LOAD_PF} pF")
    for k, (pin, move) in enumerate(plan.caps):
        tag = f"c{k}"
        moving = {}
        for p in move.group:
            node = f"p{tag}_{p}".lower()
            moving[p] = node
            if move.start[p]:
                wave = f"pwl(0 {{vdd}} {t1:.6g}n {{vdd}} {t1 + ramp:.6g}n 0 {t2:.6g}n 0 {t2 + ramp:.6g}n {{vdd}})"
            else:
                wave = f"pwl(0 0 {t1:.6g}n 0 {t1 + ramp:.6g}n {{vdd}} {t2:.6g}n {{vdd}} {t2 + ramp:.6g}n 0)"
            out.append(f"v{node} {node} 0 {wave}")
        nodes = _connect(cell, move, tag, moving)
        out.append(f"* {pin} rises from {_state(move.start)}")
        out.append(f"x{tag} {' '.join(nodes)} {cell.name}")
        out.append(f"vd{tag} d{tag} 0 {{vdd}}")
        for o in cell.outputs:
            out.append(f"c{tag}_{o} o{tag}_{o} 0 {CAP_LOAD_PF:g}p".lower())
    out.append(".control")
    out.append("op")
    names = []
    for k in range(len(plan.states)):
        out.append(f"let leak{k} = -(i(vdl{k}) + i(vhl{k})) * {corner.vdd:g}")
        out.append(f"print leak{k}")
        names.append(f"leak{k}")
    out.append(f"tran {STEP_PS}p {stop:.6g}n")
    for k, (pin, move) in enumerate(plan.caps):
        node = f"vpc{k}_{pin}".lower()
        out.append(f"meas tran qr{k} integ i({node}) from={t1:.6g}n to={t2:.6g}n")
        out.append(f"meas tran qf{k} integ i({node}) from={t2:.6g}n to={stop:.6g}n")
        names += [f"qr{k}", f"qf{k}"]
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n", names


@dataclass
class StaticResult:
    leakage_pw: list[tuple[dict[str, bool], float]]
    rise_cap_pf: dict[str, float]
    fall_cap_pf: dict[str, float]


def read_static(plan: StaticPlan, got: dict[str, float]) -> StaticResult:
    vdd = plan.corner.vdd
    leakage = [(state, got[f"leak{k}"] * 1e12) for k, state in enumerate(plan.states)]
    rise: dict[str, float] = {}
    fall: dict[str, float] = {}
    for k, (pin, _) in enumerate(plan.caps):
        # the source's current is negative while it charges the pin
        cr = -got[f"qr{k}"] / vdd * 1e12
        cf = got[f"qf{k}"] / vdd * 1e12
        if cr <= 0 or cf <= 0:
            raise CharError(f"{plan.label()}: {pin} takes no charge ({cr:.3g}, {cf:.3g} pF)")
        rise[pin] = max(rise.get(pin, 0.0), cr)
        fall[pin] = max(fall.get(pin, 0.0), cf)
    return StaticResult(leakage, rise, fall)
