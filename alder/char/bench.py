from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

from ..function import Expr
from .logic import Move, arcs, moves, quiet_moves, vectors, when
from .spice import CharError, Corner, header

# thresholds of the kit's Liberty: delay at 50 %, slew from 20 % to 80 %
DELAY_AT = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START_NS = 0.1
CAP_SLEW_NS = 0.0966    # input edge and load of the pin-capacitance runs
CAP_LOAD_PF = 0.0234
CAP_SETTLE_NS = 6.0

# Each point's window after the input ramp grows with its load, and is doubled where an
# output had not settled, at most SETTLE_TRIES times.  An output within SETTLED of its
# rail has settled: the next edge starts from there, and 1 % short of the rail would
# already move the next delay by about 1.5 %.
SETTLE_BASE_NS = 0.5
SETTLE_NS_PER_PF = 25.0
SETTLE_TRIES = 4
SETTLED = 0.005

# The transient's step follows the local truncation error up to MAX_STEP_PS.  The kit's
# PSP devices (OSDI) leave that control to the netlist's capacitors, whose fF charges lie
# under ngspice's default chgtol of 1e-14 C: at that default a 200 ps step jumped over
# output edges in a trial on alder_slice2f0_1.
STEP_PS = 10
MAX_STEP_PS = 200
OPTIONS = ".option chgtol=1e-17 trtol=1 reltol=1e-4"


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

    def held(self, pin: str) -> list[str]:
        """Inputs held by kit cells in the arcs of `pin`; a driven input's own arcs hold none."""
        if pin in self.drivers:
            return []
        return [name for name in self.inputs if name in self.drivers]

    def driver_cells(self) -> list[str]:
        return sorted({driver.cell for hold in self.drivers.values() for driver in (hold.high, hold.low)})

    def arcs(self, pin: str):
        return [arc for output, function in self.outputs.items()
                for arc in arcs(output, function, self.inputs, self.legal) if arc.pin == pin]

    def arc_pins(self) -> list[str]:
        pins = set()
        for function in self.outputs.values():
            pins |= function.pins
        return [pin for pin in self.inputs if pin in pins]


@dataclass(frozen=True)
class Point:
    """One grid point of a run, by slew and load index, and how often its window was doubled."""

    slew: int
    load: int
    tries: int = 0


def settle_ns(load_pf: float, tries: int = 0) -> float:
    return (SETTLE_BASE_NS + SETTLE_NS_PER_PF * load_pf) * 2 ** tries


def middle(grid: Grid) -> Point:
    """The point that `make libcheck` re-runs: the middle slew and the middle load."""
    return Point(len(grid.slews_ns) // 2, len(grid.loads_pf) // 2)


def ramp_times(slew_ns: float, settle: float, lead: float = 0.0, lag: float = 0.0) -> tuple[float, float, float, float]:
    """The ramp and the related pin's two edges; partners may move `lead` ns before an edge
    and `lag` ns after it, so each window opens `lead` before its edge."""
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    t1 = START_NS + lead
    t2 = t1 + ramp + lag + settle + lead
    stop = t2 + ramp + lag + settle
    return ramp, t1, t2, stop


def subckt(netlist: Path, cell: str) -> tuple[list[str], str] | None:
    """Ports and text of one .subckt of a netlist, or None where it has none."""
    lines = netlist.read_text().splitlines()
    for first, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        ports = words[2:]
        for more in lines[first + 1:]:
            if not more.startswith("+"):
                break
            ports += more[1:].split()
        for end in range(first + 1, len(lines)):
            if lines[end].strip().lower().startswith(".ends"):
                return [port for port in ports if "=" not in port], "\n".join(lines[first:end + 1])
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
    return [node if port == driver.output else "drv" if port == "VDD" else "0" if port == "VSS" else tie
            for port in ports]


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
    switching: dict[str, bool]  # output -> rises on the first edge
    variant: int = 0            # which of the move's partner variants it runs


@dataclass
class ArcPlan:
    """Copies of the cell for one related pin, one per rising move.  An arc plan holds the
    moves that switch an output and runs at every load; a quiet plan holds those that
    switch none (the pin's own energy) and runs at the smallest load.  The second edge of
    each copy is the reverse move."""

    cell: CellView
    pin: str
    corner: Corner
    grid: Grid
    copies: list[Copy]
    arcs: list
    quiet: bool = False
    offsets: dict = field(default_factory=dict)

    def partners(self, copy: Copy, slew: int) -> dict[str, tuple[float, float | None, float, float | None]]:
        """The pins of a copy that do not move with the related pin's edges, at the grid's
        slew `slew`: each one's 50 % crossing in ns after the related pin's and its own slew
        (None: the related pin's) on the first edge (the move) and on the second (its
        reverse)."""
        first = _variant(self.offsets, copy.move, copy.variant, slew)
        second = _variant(self.offsets, reverse(copy.move), copy.variant, slew)
        return {pin: (*first.get(pin, (0.0, None)), *second.get(pin, (0.0, None)))
                for pin in copy.move.group if pin != copy.move.pin and (pin in first or pin in second)}

    def starts(self, copy: Copy, slew: int) -> dict[str, tuple[float, float, float, float]]:
        """Each partner's ramp on the first and on the second edge, as its start in ns after
        the related pin's ramp starts and its full swing in ns."""
        ramp = self.grid.slews_ns[slew] / (SLEW_HIGH - SLEW_LOW)
        found = {}
        for pin, (one, slew_one, two, slew_two) in self.partners(copy, slew).items():
            edges = []
            for offset, own in ((one, slew_one), (two, slew_two)):
                swing = ramp if own is None else own / (SLEW_HIGH - SLEW_LOW)
                edges += [offset + (ramp - swing) / 2, swing]
            found[pin] = tuple(edges)
        return found

    def lead(self) -> float:
        return max([0.0] + [-start for copy in self.copies for slew in range(len(self.grid.slews_ns))
                            for one, _, two, _ in self.starts(copy, slew).values() for start in (one, two)])

    def lag(self) -> float:
        return max([0.0] + [start + swing for copy in self.copies for slew in range(len(self.grid.slews_ns))
                            for a, b, c, d in self.starts(copy, slew).values()
                            for start, swing in ((a, b), (c, d))])

    def label(self) -> str:
        what = "quiet moves of" if self.quiet else "arc"
        return f"{self.cell.name} {what} {self.pin} at {self.corner.name}"

    def points(self) -> list[Point]:
        loads = [0] if self.quiet else range(len(self.grid.loads_pf))
        return [Point(s, load) for s in range(len(self.grid.slews_ns)) for load in loads]

    def middle(self) -> list[Point]:
        point = middle(self.grid)
        return [Point(point.slew, 0 if self.quiet else point.load)]


def reverse(move: Move) -> Move:
    return Move(move.pin, not move.rise, tuple(move.end.items()), move.group)


def _variant(offsets: dict, move: Move, variant: int, slew: int) -> dict:
    variants = offsets.get(move)
    if not variants:
        return {}
    return variants[variant][slew]


def variants(offsets: dict, move: Move) -> int:
    """How many partner variants a rising move and its reverse run; the two must agree."""
    counts = {len(offsets.get(m) or ((),)) for m in (move, reverse(move))}
    if len(counts) != 1:
        raise CharError(f"move of {move.pin} from {_state(move.start)}: its edges have "
                        f"{' and '.join(str(c) for c in sorted(counts))} partner variants")
    return counts.pop()


def plan_arc(cell: CellView, pin: str, corner: Corner, grid: Grid, offsets: dict | None = None) -> ArcPlan:
    found = cell.arcs(pin)
    if offsets:
        # a move with partners that the offsets leave out belongs to another pin's arc
        found = [replace(arc, moves=tuple((move, after) for move, after in arc.moves
                                          if len(move.group) == 1 or move in offsets))
                 for arc in found]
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
    copies = []
    for j, move in enumerate(rising):
        switching = {}
        for output, function in cell.outputs.items():
            if function(move.start) != function(move.end):
                switching[output] = function(move.end)
        for k in range(variants(offsets or {}, move)):
            copies.append(Copy(f"{j}v{k}" if k else str(j), move, switching, k))
    return ArcPlan(cell, pin, corner, grid, copies, found, offsets=offsets or {})


def plan_quiet(cell: CellView, pin: str, corner: Corner, grid: Grid, offsets: dict | None = None) -> ArcPlan | None:
    quiet = [move for move in quiet_moves(pin, cell.outputs, cell.inputs, cell.legal) if move.rise]
    if not quiet:
        return None
    copies = [Copy(f"q{j}v{k}" if k else f"q{j}", move, {}, k) for j, move in enumerate(quiet)
              for k in range(variants(offsets or {}, move))]
    return ArcPlan(cell, pin, corner, grid, copies, [], quiet=True, offsets=offsets or {})


def window(plan: ArcPlan, point: Point) -> tuple[float, float, float, float]:
    load = plan.grid.loads_pf[point.load]
    return ramp_times(plan.grid.slews_ns[point.slew], settle_ns(load, point.tries), plan.lead(), plan.lag())


def edges(plan: ArcPlan, point: Point) -> tuple[tuple[int, float, float], tuple[int, float, float]]:
    """Each edge's window: from `lead` before the related pin's edge to the next window."""
    ramp, t1, t2, stop = window(plan, point)
    lead = plan.lead()
    return (1, t1 - lead, t2 - lead), (2, t2 - lead, stop)


def key(point: Point, copy: Copy) -> str:
    return f"{point.slew}_{point.load}_{copy.tag}"


def _measures(plan: ArcPlan, point: Point) -> tuple[list[str], list[str]]:
    vdd = plan.corner.vdd
    lines, names = [], []
    for copy in plan.copies:
        at = key(point, copy)
        for edge, start, end in edges(plan, point):
            trigger = "rise" if edge == 1 else "fall"
            for output, up in copy.switching.items():
                rises = up if edge == 1 else not up
                target = "rise" if rises else "fall"
                low, high = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
                node = f"o{copy.tag}_{output}".lower()
                name = f"d{edge}_{at}_{output}".lower()
                lines.append(f"meas tran {name} trig v(up) val={DELAY_AT * vdd:.6g} {trigger}=1 td={start:.6g}n "
                             f"targ v({node}) val={DELAY_AT * vdd:.6g} {target}=1 td={start:.6g}n")
                names.append(name)
                name = f"t{edge}_{at}_{output}".lower()
                lines.append(f"meas tran {name} trig v({node}) val={low * vdd:.6g} {target}=1 td={start:.6g}n "
                             f"targ v({node}) val={high * vdd:.6g} {target}=1 td={start:.6g}n")
                names.append(name)
                name = f"v{edge}_{at}_{output}".lower()
                lines.append(f"meas tran {name} find v({node}) at={end - 0.001:.6g}n")
                names.append(name)
                name = f"q{edge}_{at}_{output}".lower()
                lines.append(f"meas tran {name} integ i(vl{copy.tag}_{output.lower()}) "
                             f"from={start:.6g}n to={end:.6g}n")
                names.append(name)
            name = f"e{edge}_{at}"
            lines.append(f"meas tran {name} integ i(vd{copy.tag}) from={start:.6g}n to={end:.6g}n")
            names.append(name)
        # leakage from the settled start; at a window's end a large load still draws charge
        name = f"i0_{at}"
        lines.append(f"meas tran {name} find i(vd{copy.tag}) at={edges(plan, point)[0][1] - 0.001:.6g}n")
        names.append(name)
    return lines, names


def arc_deck(plan: ArcPlan, models: Path, points: list[Point]) -> tuple[str, list[str]]:
    """One transient per point, each after `reset` with every parameter set anew, so that a
    point comes out the same in a deck of one point as in the whole grid's."""
    cell, corner, grid = plan.cell, plan.corner, plan.grid
    ramp, t1, t2, stop = window(plan, Point(0, 0))
    out = [header(f"{cell.name}: {'quiet moves' if plan.quiet else 'arcs'} of {plan.pin} at {corner.name}",
                  corner, cell.netlist, models)]
    out.append(OPTIONS)
    out.append(f".param ramp={ramp:.6g}n t1={t1:.6g}n t2={t2:.6g}n cload={grid.loads_pf[0]:g}p")
    out.append("vhi hi 0 {vdd}")
    out.append("* the related pin and the pins that move with it: rise at t1, fall at t2")
    out.append("vup up 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)")
    out.append("vdn dn 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t2} 0 {t2+ramp} {vdd})")
    moved = [(copy, pin) for copy in plan.copies for pin in plan.starts(copy, 0)]
    if moved:
        out.append("* partners as the word's decoder drives them: each ramp's start after the related pin's "
                   "and its swing, in s, set anew at each slew")
        out.append(".param " + " ".join(f"{name}={value:.6e}" for name, value in _partner_params(plan, 0)))
    for copy, pin in moved:
        low, high = ("{vdd}", "0") if copy.move.start[pin] else ("0", "{vdd}")
        a, b, c, d = (f"p{k}_{copy.tag}_{pin}".lower() for k in "abcd")
        out.append(f"vu{copy.tag}_{pin} u{copy.tag}_{pin} 0 pwl(0 {low} {{t1+{a}}} {low} {{t1+{a}+{b}}} {high} "
                   f"{{t2+{c}}} {high} {{t2+{c}+{d}}} {low})".lower())
    held = cell.held(plan.pin)
    drivers = {}
    if held:
        try:
            for name in cell.driver_cells():
                drivers[name] = kit_subckt(cell.kit_netlist, name)
        except CharError as error:
            raise CharError(f"{plan.label()}: {error}") from None
        # the drivers get their own supply so that the cell's leakage and energy stay its
        # own: a driver's charge into the cell (N1 of a slice) is input energy, as it was
        # from an ideal source
        out.append(f"* {', '.join(held)} held by kit cells ({cell.kit_netlist}) on their own supply")
        out += [text for _, text in drivers.values()]
        out.append("vdrv drv 0 {vdd}")
    for copy in plan.copies:
        moving = {pin: ("up" if not copy.move.start[pin] else "dn") for pin in copy.move.group}
        moving.update({pin: f"u{copy.tag}_{pin}".lower() for pin in plan.starts(copy, 0)})
        nodes = _connect(cell, copy.move, copy.tag, moving, {pin: f"h{copy.tag}_{pin}".lower() for pin in held})
        out.append(f"* {copy.move.pin} rises from {_state(copy.move.start)}")
        out.append(f"x{copy.tag} {' '.join(nodes)} {cell.name}")
        for pin in held:
            hold = cell.drivers[pin]
            driver = hold.high if copy.move.start[pin] else hold.low
            try:
                pins = _driver(driver, drivers[driver.cell][0], f"h{copy.tag}_{pin}".lower())
            except CharError as error:
                raise CharError(f"{plan.label()}: {error}") from None
            out.append(f"xh{copy.tag}_{pin.lower()} {' '.join(pins)} {driver.cell}")
        out.append(f"vd{copy.tag} d{copy.tag} 0 {{vdd}}")
        # each load behind a 0 V source, whose charge is integrated on the same time points
        # as the supply's
        for output in cell.outputs:
            out.append(f"vl{copy.tag}_{output} o{copy.tag}_{output} l{copy.tag}_{output} 0".lower())
            out.append(f"c{copy.tag}_{output} l{copy.tag}_{output} 0 {{cload}}".lower())
    out.append(".control")
    names = []
    for point in points:
        ramp, t1, t2, stop = window(plan, point)
        out.append(f"alterparam ramp={ramp:.6g}n")
        out.append(f"alterparam t2={t2:.6g}n")
        out.append(f"alterparam cload={grid.loads_pf[point.load]:g}p")
        out += [f"alterparam {name}={value:.6e}" for name, value in _partner_params(plan, point.slew)]
        out.append("reset")
        out.append(f"tran {STEP_PS}p {stop:.6g}n 0 {MAX_STEP_PS}p")
        lines, got = _measures(plan, point)
        out.extend(lines)
        names.extend(got)
        out.append("destroy all")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n", names


def _partner_params(plan: ArcPlan, slew: int) -> list[tuple[str, float]]:
    found = []
    for copy in plan.copies:
        for pin, values in plan.starts(copy, slew).items():
            found += [(f"p{k}_{copy.tag}_{pin}".lower(), value * 1e-9) for k, value in zip("abcd", values)]
    return found


def _state(state: dict[str, bool]) -> str:
    return " ".join(f"{pin}={int(level)}" for pin, level in state.items())


def unsettled(plan: ArcPlan, point: Point, got: dict[str, float]) -> str | None:
    """Why the point's outputs had not settled at the end of a window, or None."""
    vdd = plan.corner.vdd
    for copy in plan.copies:
        for edge in (1, 2):
            for output, up in copy.switching.items():
                rises = up if edge == 1 else not up
                level = got[f"v{edge}_{key(point, copy)}_{output}".lower()]
                if abs(level - (vdd if rises else 0.0)) > SETTLED * vdd:
                    return (f"{output} at {level:.4f} V, slew {plan.grid.slews_ns[point.slew]} ns, "
                            f"load {plan.grid.loads_pf[point.load]} pF, "
                            f"{copy.move.pin} from {_state(copy.move.start)}")
    return None


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TABLES = DELAY_TABLES + POWER_TABLES


@dataclass
class ArcResult:
    """Tables of one arc at the points that were run (None elsewhere), and, for the delay
    and slew tables, each side state's own value at each point."""

    output: str
    pin: str
    sense: str
    tables: dict[str, list[list[float | None]]]
    sides: dict[str, dict[tuple[int, int], dict[str, float]]]

    def slowest(self, table: str, point: Point) -> str:
        found = self.sides[table][(point.slew, point.load)]
        return max(found, key=lambda side: found[side])


@dataclass
class PinEnergy:
    pin: str
    rise: list[float | None]
    fall: list[float | None]


def _energy(plan: ArcPlan, point: Point, copy: Copy, edge: int, got: dict[str, float]) -> float:
    """The supply's energy over one edge's window in pJ, less leakage and less the charge
    that went on into the load of each rising output.  At a large load the cell's own
    energy is under 1 % of the load's C·V², so the two charges are integrated over the
    same time points, where their sampling errors cancel."""
    vdd = plan.corner.vdd
    _, start, end = edges(plan, point)[edge - 1]
    span = end - start
    at = key(point, copy)
    charge = got[f"e{edge}_{at}"]
    leak = got[f"i0_{at}"]
    for output, up in copy.switching.items():
        if (up if edge == 1 else not up):
            charge += got[f"q{edge}_{at}_{output}".lower()]
    return -vdd * (charge - leak * span * 1e-9) * 1e12


def read_arcs(plan: ArcPlan, got: dict[str, float], points: list[Point]) -> list[ArcResult]:
    """Tables from one arc plan's runs: at each point the slowest move and partner variant
    for delay and slew, the mean of the moves in their first variant for energy (each
    move's shared by the outputs it switches)."""
    grid = plan.grid
    label = plan.label()
    copies_of: dict[Move, list[Copy]] = {}
    for copy in plan.copies:
        copies_of.setdefault(copy.move, []).append(copy)

    def edge_of(move: Move) -> tuple[list[Copy], int]:
        if move.rise:
            return copies_of[move], 1
        return copies_of[reverse(move)], 2

    results = []
    for arc in plan.arcs:
        tables = {name: [[None] * len(grid.loads_pf) for _ in grid.slews_ns] for name in TABLES}
        sides: dict[str, dict] = {name: {} for name in DELAY_TABLES}
        for edge_name, pick in (("rise", arc.rise_moves()), ("fall", arc.fall_moves())):
            if not pick:
                raise CharError(f"{label}: no move makes {arc.output} {edge_name} from {arc.pin}")
            delay_table, slew_table = ("cell_rise", "rise_transition") if edge_name == "rise" \
                else ("cell_fall", "fall_transition")
            for point in points:
                delays, slews, energies = {}, {}, []
                for move in pick:
                    copies, edge = edge_of(move)
                    measured = [f"{edge}_{key(point, copy)}_{arc.output}".lower() for copy in copies]
                    side = when(move.side())
                    delays[side] = max(got[f"d{name}"] for name in measured) * 1e9
                    slews[side] = max(got[f"t{name}"] for name in measured) * 1e9
                    energies.append(_energy(plan, point, copies[0], edge, got) / len(copies[0].switching))
                at = (point.slew, point.load)
                sides[delay_table][at] = delays
                sides[slew_table][at] = slews
                tables[delay_table][point.slew][point.load] = max(delays.values())
                tables[slew_table][point.slew][point.load] = max(slews.values())
                tables[f"{edge_name}_power"][point.slew][point.load] = sum(energies) / len(energies)
        results.append(ArcResult(arc.output, arc.pin, arc.sense, tables, sides))
    return results


def read_quiet(plan: ArcPlan, got: dict[str, float], points: list[Point]) -> PinEnergy:
    """The pin's own energy at each slew: the mean over the moves that switch no output."""
    rise: list[float | None] = [None] * len(plan.grid.slews_ns)
    fall: list[float | None] = [None] * len(plan.grid.slews_ns)
    for point in points:
        first = [copy for copy in plan.copies if copy.variant == 0]
        rise[point.slew] = sum(_energy(plan, point, copy, 1, got) for copy in first) / len(first)
        fall[point.slew] = sum(_energy(plan, point, copy, 2, got) for copy in first) / len(first)
    return PinEnergy(plan.pin, rise, fall)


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
        found = [move for move in moves(pin, cell.inputs, cell.legal) if move.rise]
        if not found:
            raise CharError(f"{cell.name}: input {pin} has no legal move, so no capacitance")
        caps.extend((pin, move) for move in found)
    return StaticPlan(cell, corner, grid, states, caps)


def static_deck(plan: StaticPlan, models: Path) -> tuple[str, list[str]]:
    cell, corner, grid = plan.cell, plan.corner, plan.grid
    ramp, t1, t2, stop = ramp_times(CAP_SLEW_NS, CAP_SETTLE_NS)
    out = [header(f"{cell.name}: leakage and pin capacitance at {corner.name}", corner, cell.netlist, models)]
    out.append(OPTIONS)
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
        for moved in move.group:
            node = f"p{tag}_{moved}".lower()
            moving[moved] = node
            if move.start[moved]:
                wave = f"pwl(0 {{vdd}} {t1:.6g}n {{vdd}} {t1 + ramp:.6g}n 0 {t2:.6g}n 0 {t2 + ramp:.6g}n {{vdd}})"
            else:
                wave = f"pwl(0 0 {t1:.6g}n 0 {t1 + ramp:.6g}n {{vdd}} {t2:.6g}n {{vdd}} {t2 + ramp:.6g}n 0)"
            out.append(f"v{node} {node} 0 {wave}")
        nodes = _connect(cell, move, tag, moving)
        out.append(f"* {pin} rises from {_state(move.start)}")
        out.append(f"x{tag} {' '.join(nodes)} {cell.name}")
        out.append(f"vd{tag} d{tag} 0 {{vdd}}")
        for output in cell.outputs:
            out.append(f"c{tag}_{output} o{tag}_{output} 0 {CAP_LOAD_PF:g}p".lower())
    out.append(".control")
    out.append("op")
    names = []
    for k in range(len(plan.states)):
        out.append(f"let leak{k} = -(i(vdl{k}) + i(vhl{k})) * {corner.vdd:g}")
        out.append(f"print leak{k}")
        names.append(f"leak{k}")
    out.append(f"tran {STEP_PS}p {stop:.6g}n 0 {MAX_STEP_PS}p")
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
        rise_capacitance = -got[f"qr{k}"] / vdd * 1e12
        fall_capacitance = got[f"qf{k}"] / vdd * 1e12
        if rise_capacitance <= 0 or fall_capacitance <= 0:
            raise CharError(f"{plan.label()}: {pin} takes no charge "
                            f"({rise_capacitance:.3g}, {fall_capacitance:.3g} pF)")
        rise[pin] = max(rise.get(pin, 0.0), rise_capacitance)
        fall[pin] = max(fall.get(pin, 0.0), fall_capacitance)
    return StaticResult(leakage, rise, fall)
