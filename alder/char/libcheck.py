from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.types import EscapedString
from liberty.types import Group as ParsedGroup

from .. import liberty
from ..function import LogicError
from ..liberty import Group, LibertyError
from . import cells, constraint
from .bench import DELAY_TABLES, KIT_GRID, POWER_TABLES, ArcResult, Grid, PinEnergy, StaticResult, middle
from .liberty import SLOWEST, _num
from .logic import when
from .offsets import offsets
from .run import gather, jobs_of, run_jobs
from .spice import CharError, kit_root


@dataclass
class Fresh:
    """One cell's runs at the middle point: its arcs, its pins' own energy, and at the
    typical corner its leakage and pin capacitance."""

    arcs: list[ArcResult]
    energies: dict[str, PinEnergy]
    static: StaticResult | None
    setup_hold: constraint.ConstraintResult | None = None


def _replace(table: Group, row: int, column: int, value: float) -> None:
    rows = table.complex("values")[0]
    numbers = [number.strip() for number in liberty.text(rows[row]).split(",")]
    numbers[column] = _num(value)
    rows[row] = EscapedString(", ".join(numbers))


def _table(parent: Group, kind: str, grid: Grid, two: bool = True) -> Group:
    found = parent.subgroups(kind)
    if len(found) != 1:
        raise CharError(f"{parent.where}: {len(found)} {kind} tables, not one")
    table = found[0]
    read = liberty.table(table)
    if read.index_1 != list(grid.slews_ns):
        raise CharError(f"{table.where}: index_1 is not the grid's slews")
    if read.index_2 != (list(grid.loads_pf) if two else []):
        raise CharError(f"{table.where}: index_2 is not the grid's loads")
    return table


def _related(group: Group) -> str:
    if "related_pin" not in group.attributes:
        raise CharError(f"{group.where}: no related_pin")
    return group.attributes["related_pin"]


def _fresh_arc(group: Group, arcs: dict) -> ArcResult:
    arc = arcs.get(_related(group))
    if arc is None:
        raise CharError(f"{group.where}: the committed arc is not made by the fresh run")
    return arc


def _arcs(pin: Group, arcs: dict, grid: Grid) -> None:
    point = middle(grid)
    for timing in pin.subgroups("timing"):
        arc = _fresh_arc(timing, arcs)
        for kind in DELAY_TABLES:
            table = _table(timing, kind, grid)
            side = timing.attributes.get(SLOWEST[kind])
            if side is None:
                raise CharError(f"{timing.where}: no {SLOWEST[kind]} records the slowest side state")
            found = arc.sides[kind][(point.slew, point.load)]
            if side not in found:
                raise CharError(f"{timing.where}: the recorded side state {side!r} of {kind} is no move of "
                                f"the fresh run ({', '.join(sorted(found))})")
            _replace(table, point.slew, point.load, found[side])
    for power in pin.subgroups("internal_power"):
        arc = _fresh_arc(power, arcs)
        for kind in POWER_TABLES:
            table = _table(power, kind, grid)
            _replace(table, point.slew, point.load, arc.tables[kind][point.slew][point.load])


def _input(pin: Group, name: str, fresh: Fresh, grid: Grid) -> None:
    point = middle(grid)
    powers = pin.subgroups("internal_power")
    energy = fresh.energies.get(name)
    if bool(powers) != (energy is not None):
        made = "makes" if energy is not None else "makes no"
        raise CharError(f"{pin.where}: the committed pin energy and the fresh run disagree: the run {made} "
                        f"a move of {name} that switches no output")
    for power in powers:
        for kind, values in (("rise_power", energy.rise), ("fall_power", energy.fall)):
            table = _table(power, kind, grid, two=False)
            _replace(table, 0, point.slew, values[point.slew])
    if fresh.static is not None:
        rise, fall = fresh.static.rise_cap_pf[name], fresh.static.fall_cap_pf[name]
        for attribute, value in (("capacitance", (rise + fall) / 2), ("rise_capacitance", rise),
                                 ("fall_capacitance", fall)):
            if attribute not in pin.attributes:
                raise CharError(f"{pin.where}: no {attribute}")
            pin.group[attribute] = _num(value)


def _setup_hold(pin: Group, name: str, fresh: Fresh) -> None:
    timings = pin.subgroups("timing")
    made = fresh.setup_hold if name == constraint.PIN else None
    if bool(timings) != (made is not None):
        which = "makes" if made is not None else "makes no"
        raise CharError(f"{pin.where}: the committed setup and hold and the fresh run disagree: the run "
                        f"{which} setup and hold of {name}")
    sides = {kind: side for side, kind in constraint.TIMING_TYPES.items()}
    sin, gc = constraint.middle()
    for timing in timings:
        kind = str(timing.attributes.get("timing_type"))
        if kind not in sides or _related(timing) != constraint.RELATED:
            raise CharError(f"{timing.where}: {kind} to {_related(timing)} is not a setup or hold that the "
                            f"characteriser makes")
        tables = getattr(made, sides[kind])
        for table_name, rise in (("rise_constraint", True), ("fall_constraint", False)):
            _replace(_table(timing, table_name, constraint.GRID), sin, gc, tables[rise][sin][gc])


def _leakage(cell: Group, static: StaticResult) -> None:
    fresh = {when(state): value for state, value in static.leakage_pw}
    committed = {}
    for leak in cell.subgroups("leakage_power"):
        if "when" not in leak.attributes or "value" not in leak.attributes:
            raise CharError(f"{leak.where}: a leakage_power group without when and value")
        committed[leak.attributes["when"]] = leak
    if set(committed) != set(fresh):
        raise CharError(f"{cell.where}: the committed leakage states are not the fresh run's")
    for state, leak in committed.items():
        leak.group["value"] = _num(fresh[state])
    values = [value for _, value in static.leakage_pw]
    if "cell_leakage_power" not in cell.attributes:
        raise CharError(f"{cell.where}: no cell_leakage_power")
    cell.group["cell_leakage_power"] = _num(sum(values) / len(values))


def rewrite(committed: str, fresh: dict[str, Fresh], grid: Grid,
            source: str = "the committed Liberty") -> ParsedGroup:
    """The committed library with the middle point of every table, and where the fresh run
    has them, pin capacitances and leakage, replaced by the fresh values."""
    library = liberty.parse_liberty(committed, source)
    cells_committed = liberty.cells(library)
    for name in fresh:
        if name not in cells_committed:
            raise CharError(f"{source} has no cell {name}")
    for name, cell in cells_committed.items():
        if name not in fresh:
            raise CharError(f"{source} has cell {name}, which is not characterised here")
        run = fresh[name]
        arcs: dict[str, dict[str, ArcResult]] = {}
        for arc in run.arcs:
            arcs.setdefault(arc.output, {})[arc.pin] = arc
        committed_arcs = set()
        for pin_name, pin in liberty.pins(cell).items():
            direction = liberty.direction(pin)
            if direction == "output":
                _arcs(pin, arcs.get(pin_name, {}), grid)
                committed_arcs |= {(pin_name, _related(timing)) for timing in pin.subgroups("timing")}
            elif direction == "input":
                _input(pin, pin_name, run, grid)
                _setup_hold(pin, pin_name, run)
            else:
                raise CharError(f"{pin.where}: direction {direction!r}")
        made = {(arc.output, arc.pin) for arc in run.arcs}
        missing = sorted(f"{output} from {pin}" for output, pin in made - committed_arcs)
        if missing:
            raise CharError(f"{cell.where}: no arc {', '.join(missing)}, which the fresh run makes")
        if run.static is not None:
            _leakage(cell, run.static)
    return library.group


def fresh_of(results: dict, name: str, corner: str, view) -> Fresh:
    got = results[(name, corner)]
    arcs, energies, static = gather(view, got)
    found = got.get((constraint.PIN, "setup_hold"))
    return Fresh(arcs, {e.pin: e for e in energies}, static, found[0] if found else None)


def note(corner: str, grid: Grid, static: bool) -> str:
    point = middle(grid)
    extra = ", and every pin capacitance and leakage state," if static else ""
    return (f"Made by `make libcheck` (python3 -m alder.char.libcheck): lib/alder_{corner}.lib with "
            f"the middle point (slew {grid.slews_ns[point.slew]} ns, load {grid.loads_pf[point.load]} pF) "
            f"of every delay, slew and energy table{extra} re-made in ngspice on the netlists extracted "
            f"from the layouts just built; every other figure is the committed one.")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m alder.char.libcheck",
                                 description="re-make one point of every table of the committed Liberty")
    ap.add_argument("--config", type=Path, required=True)
    ap.add_argument("--cells", nargs="+", required=True, help="every drawn cell")
    ap.add_argument("--corners", nargs="*", help="default: every corner of the configuration")
    ap.add_argument("--static-corner", default="typ_1p20V_25C",
                    help="the corner whose pin capacitances and leakage are re-made")
    ap.add_argument("--netlist", default="build/extracted/{cell}.spice")
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--committed", default="lib/alder_{corner}.lib")
    ap.add_argument("--out", default="build/lib/alder_{corner}.lib")
    ap.add_argument("--work", type=Path, required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args(argv)

    try:
        config = cells.read_config(args.config)
        cells.chosen_corners(config, [args.static_corner], args.config)
        corners = cells.chosen_corners(config, args.corners, args.config)
        names = [corner.name for corner in corners]
        for corner in names:
            committed = Path(args.committed.format(corner=corner))
            if not committed.is_file():
                raise CharError(f"no committed Liberty {committed}")
        views = cells.views(config, args.cells, args.netlist, args.lef)
        models = kit_root() / "models"
        jobs = []
        for corner in corners:
            for cell, view in views.items():
                # the offsets of a cell in a word come from the committed Liberty, as in `make lib`
                moved = offsets(view, corner, Path(args.committed.format(corner=corner.name)), KIT_GRID.slews_ns)
                jobs += jobs_of(view, corner, KIT_GRID, args.work / corner.name / cell, models,
                                sample=True, static=corner.name == args.static_corner, moved=moved)
        start = time.monotonic()
        results = run_jobs(jobs, args.jobs)
        cpu = sum(outcome[2] for got in results.values() for outcome in got.values())
        print(f"sampled {len(jobs)} runs in {time.monotonic() - start:.0f} s, {cpu:.0f} CPU s, "
              f"on {args.jobs} workers")
        for corner in names:
            committed = Path(args.committed.format(corner=corner))
            fresh = {cell: fresh_of(results, cell, corner, view) for cell, view in views.items()}
            library = rewrite(committed.read_text(), fresh, KIT_GRID, str(committed))
            out = Path(args.out.format(corner=corner))
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(f"/* {note(corner, KIT_GRID, corner == args.static_corner)} */\n{library}\n")
            print(f"wrote {out}")
    except (CharError, LibertyError, LogicError) as error:
        print(f"alder.char.libcheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
