from __future__ import annotations

import hashlib
import json
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import bench, constraint, liberty
from .bench import KIT_GRID, SETTLE_TRIES, CellView, Grid, Point
from .offsets import Offsets, offsets
from .spice import CharError, Corner, kit_root, run, values


@dataclass(frozen=True)
class Job:
    cell: CellView
    corner: Corner
    grid: Grid
    pin: str | None        # None: leakage and pin capacitance
    folder: Path
    models: Path
    quiet: bool = False    # the pin's moves that switch no output
    sample: bool = False   # the middle point alone (`make libcheck`)
    offsets: Offsets = field(default_factory=dict)
    setup_hold: bool = False    # SIN's setup and hold to GC rising


def _key(job: Job) -> tuple:
    return job.pin, "setup_hold" if job.setup_hold else job.quiet


def _plan(job: Job):
    if job.quiet:
        return bench.plan_quiet(job.cell, job.pin, job.corner, job.grid, job.offsets)
    return bench.plan_arc(job.cell, job.pin, job.corner, job.grid, job.offsets)


def _sweep(job: Job, plan) -> tuple[dict[str, float], list[Point], int]:
    """Runs the plan's points, and again with a doubled window those whose outputs had not
    settled, at most SETTLE_TRIES times; returns the values, the points and the number
    of simulations (a DUT copy through one transient)."""
    points = plan.middle() if job.sample else plan.points()
    got: dict[str, float] = {}
    done: list[Point] = []
    sims = 0
    for tries in range(SETTLE_TRIES):
        if not points:
            break
        deck, names = bench.arc_deck(plan, job.models, points)
        text = run(deck, job.folder / f"try{tries}", plan.label(), job.models)
        found = values(text, names, plan.label())
        sims += len(plan.copies) * len(points)
        again = []
        for point in points:
            why = bench.unsettled(plan, point, found)
            if why is None:
                done.append(point)
            elif tries + 1 < SETTLE_TRIES:
                again.append(replace(point, tries=tries + 1))
            else:
                raise CharError(f"{plan.label()}: an output did not settle within {SETTLE_TRIES} windows: {why}")
        got.update(found)
        points = again
    return got, [Point(p.slew, p.load) for p in done], sims


def _work(job: Job):
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    if job.setup_hold:
        points = [constraint.middle()] if job.sample else None
        result, sims = constraint.characterise(job.cell, job.corner, job.folder, job.models, points)
    elif job.pin is None:
        plan = bench.plan_static(job.cell, job.corner, job.grid)
        deck, names = bench.static_deck(plan, job.models)
        text = run(deck, job.folder, plan.label(), job.models)
        result = bench.read_static(plan, values(text, names, plan.label()))
        sims = len(plan.states) + len(plan.caps)
    else:
        plan = _plan(job)
        got, points, sims = _sweep(job, plan)
        if job.quiet:
            result = bench.read_quiet(plan, got, points)
        else:
            result = bench.read_arcs(plan, got, points)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start_cpu.ru_utime) + (used.ru_stime - start_cpu.ru_stime)
    return job, result, sims, cpu, time.monotonic() - start


def jobs_of(cell: CellView, corner: Corner, grid: Grid, base: Path, models: Path,
            sample: bool = False, static: bool = True, moved: Offsets | None = None) -> list[Job]:
    jobs = []
    moved = moved or {}
    for pin in cell.arc_pins():
        jobs.append(Job(cell, corner, grid, pin, base / pin, models, sample=sample, offsets=moved))
        if bench.plan_quiet(cell, pin, corner, grid) is not None:
            jobs.append(Job(cell, corner, grid, pin, base / f"{pin}_quiet", models, quiet=True, sample=sample,
                            offsets=moved))
    if constraint.applies(cell):
        jobs.append(Job(cell, corner, grid, constraint.PIN, base / "constraint", models, sample=sample,
                        setup_hold=True))
    if static:
        jobs.append(Job(cell, corner, grid, None, base / "static", models, sample=sample))
    return jobs


def run_jobs(jobs: list[Job], workers: int, log=sys.stderr) -> dict:
    """Results by (cell, corner) and then by (pin, quiet): (result, simulations, CPU s, wall s)."""
    results: dict = {}
    if not jobs:
        return results
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_work, job) for job in jobs]
        for f in futures:
            try:
                job, result, sims, cpu, wall = f.result()
            except Exception:
                pool.shutdown(wait=True, cancel_futures=True)
                raise
            what = "static" if job.pin is None else f"{job.pin} setup and hold" if job.setup_hold \
                else job.pin + (" quiet" if job.quiet else "")
            results.setdefault((job.cell.name, job.corner.name), {})[_key(job)] = (result, sims, cpu, wall)
            print(f"{job.cell.name} {job.corner.name} {what}: {sims} simulations, "
                  f"{cpu:.0f} CPU s, {wall:.0f} s", file=log)
    return results


def gather(cell: CellView, got: dict):
    """A cell's arcs, its pins' own energies and its static figures (None where no static
    job ran) from run_jobs' results for one corner."""
    arcs, energies = [], []
    for pin in cell.arc_pins():
        arcs += got[(pin, False)][0]
        if (pin, True) in got:
            energies.append(got[(pin, True)][0])
    static = got[(None, False)][0] if (None, False) in got else None
    return arcs, energies, static


def sources() -> list[Path]:
    """The characteriser's own modules and the function parser and Liberty reader that it uses."""
    package = Path(__file__).parent.parent
    return sorted(Path(__file__).parent.glob("*.py")) + [package / "function.py", package / "liberty.py"]


def fingerprint(cell: CellView, corner: Corner, grid: Grid, moved: Offsets | None = None) -> str:
    h = hashlib.sha256()
    h.update(Path(cell.netlist).read_bytes())
    for source in sources():
        h.update(source.name.encode())
        h.update(source.read_bytes())
    h.update(repr((grid, corner, {o: f.text for o, f in cell.outputs.items()},
                   cell.legal.text if cell.legal else None,
                   cell.ports, cell.area_um2, sorted(cell.drivers.items()))).encode())
    h.update(repr(sorted((repr(move), variants) for move, variants in (moved or {}).items())).encode())
    for name in cell.driver_cells():
        # a driver that cannot be read stops its arc's run, which names the arc
        try:
            h.update(bench.kit_subckt(cell.kit_netlist, name)[1].encode())
        except CharError as e:
            h.update(str(e).encode())
    return h.hexdigest()


def source_of(pattern: str | None, corner: Corner) -> Path | None:
    """The Liberty that gives the offsets at a corner, from a pattern with {corner}."""
    return Path(pattern.format(corner=corner.name)) if pattern else None


def stale(cell: CellView, corner: Corner, grid: Grid, out: Path, source: str | None = None) -> str | None:
    """Why the cell's fragment at the corner cannot be merged as it is, or None; `source`
    names the Liberty, {corner} in it, that gives the offsets of a cell in a word."""
    frag = out / corner.name / f"{cell.name}.lib"
    stamp = out / corner.name / f"{cell.name}.json"
    if not frag.is_file() or not stamp.is_file():
        return f"no fragment {frag}"
    try:
        made = json.loads(stamp.read_text()).get("fingerprint")
    except json.JSONDecodeError:
        return f"{stamp} cannot be read"
    moved = offsets(cell, corner, source_of(source, corner), grid.slews_ns)
    if made != fingerprint(cell, corner, grid, moved):
        return (f"the fragment {frag} was made from another netlist, function, grid, decoder "
                f"delay or characteriser than today's")
    return None


def characterise(views: dict[str, CellView], corners: list[Corner], out: Path, work: Path,
                 workers: int, grid: Grid = KIT_GRID, log=sys.stderr, source: str | None = None) -> dict:
    """Writes out/CORNER/CELL.lib fragments, re-running only those whose fingerprint changed."""
    models = kit_root() / "models"
    jobs, keys = [], {}
    for corner in corners:
        for name, cell in views.items():
            if stale(cell, corner, grid, out, source) is None:
                print(f"{name} {corner.name}: fragment up to date", file=log)
                continue
            moved = offsets(cell, corner, source_of(source, corner), grid.slews_ns)
            keys[(name, corner.name)] = fingerprint(cell, corner, grid, moved)
            jobs += jobs_of(cell, corner, grid, work / corner.name / name, models, moved=moved)
    results = run_jobs(jobs, workers, log)
    summary = {}
    for (name, corner_name), key in keys.items():
        got = results[(name, corner_name)]
        cell = views[name]
        arcs, energies, static = gather(cell, got)
        found = got.get((constraint.PIN, "setup_hold"))
        text = liberty.cell_group(cell, grid, static, arcs, energies, found[0] if found else None)
        folder = out / corner_name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.lib").write_text(text)
        sims = sum(v[1] for v in got.values())
        cpu = sum(v[2] for v in got.values())
        wall = max(v[3] for v in got.values())
        (folder / f"{name}.json").write_text(json.dumps(
            {"fingerprint": key, "simulations": sims, "cpu_s": round(cpu, 1), "longest_run_s": round(wall, 1)},
            indent=1) + "\n")
        summary[(name, corner_name)] = (sims, cpu, wall)
    return summary
