from __future__ import annotations

import hashlib
import json
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench, liberty
from .bench import KIT_GRID, CellView, Grid
from .cells import FUNCTIONS
from .spice import CharError, Corner, kit_root, run, values


@dataclass(frozen=True)
class Job:
    cell: CellView
    corner: Corner
    grid: Grid
    pin: str | None        # None: leakage and pin capacitance
    folder: Path
    models: Path


def _work(job: Job):
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    if job.pin is None:
        plan = bench.plan_static(job.cell, job.corner, job.grid)
        deck, names = bench.static_deck(plan, job.models)
        text = run(deck, job.folder, plan.label(), job.models)
        result = bench.read_static(plan, values(text, names, plan.label()))
        sims = len(plan.states) + len(plan.caps)
    else:
        plan = bench.plan_arc(job.cell, job.pin, job.corner, job.grid)
        deck, names = bench.arc_deck(plan, job.models)
        text = run(deck, job.folder, plan.label(), job.models)
        result = bench.read_arcs(plan, values(text, names, plan.label()))
        sims = len(plan.copies) * len(job.grid.slews_ns)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start_cpu.ru_utime) + (used.ru_stime - start_cpu.ru_stime)
    return job.cell.name, job.corner.name, job.pin, result, sims, cpu, time.monotonic() - start


def fingerprint(cell: CellView, corner: Corner, grid: Grid) -> str:
    h = hashlib.sha256()
    h.update(Path(cell.netlist).read_bytes())
    for source in sorted(Path(__file__).parent.glob("*.py")):
        h.update(source.name.encode())
        h.update(source.read_bytes())
    h.update(repr((grid, corner, FUNCTIONS.get(cell.name), cell.legal.text if cell.legal else None,
                   cell.ports, cell.area_um2, sorted(cell.drivers.items()))).encode())
    for name in cell.driver_cells():
        # a driver that cannot be read stops its arc's run, which names the arc
        try:
            h.update(bench.kit_subckt(cell.kit_netlist, name)[1].encode())
        except CharError as e:
            h.update(str(e).encode())
    return h.hexdigest()


def characterise(views: dict[str, CellView], corners: list[Corner], out: Path, work: Path,
                 workers: int, grid: Grid = KIT_GRID, log=sys.stderr) -> dict:
    """Writes out/CORNER/CELL.lib fragments, re-running only those whose fingerprint changed."""
    models = kit_root() / "models"
    jobs, stale = [], {}
    for corner in corners:
        for name, cell in views.items():
            frag = out / corner.name / f"{name}.lib"
            stamp = out / corner.name / f"{name}.json"
            key = fingerprint(cell, corner, grid)
            if frag.is_file() and stamp.is_file() and json.loads(stamp.read_text()).get("fingerprint") == key:
                print(f"{name} {corner.name}: fragment up to date", file=log)
                continue
            stale[(name, corner.name)] = key
            base = work / corner.name / name
            for pin in cell.arc_pins():
                jobs.append(Job(cell, corner, grid, pin, base / pin, models))
            jobs.append(Job(cell, corner, grid, None, base / "static", models))
    results: dict = {}
    if jobs:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(_work, job) for job in jobs]
            for f in futures:
                try:
                    name, corner_name, pin, result, sims, cpu, wall = f.result()
                except Exception:
                    pool.shutdown(wait=True, cancel_futures=True)
                    raise
                results.setdefault((name, corner_name), {})[pin] = (result, sims, cpu, wall)
                print(f"{name} {corner_name} {pin or 'static'}: {sims} simulations, "
                      f"{cpu:.0f} CPU s, {wall:.0f} s", file=log)
    summary = {}
    for (name, corner_name), key in stale.items():
        got = results[(name, corner_name)]
        cell = views[name]
        static = got[None][0]
        arcs, energies = [], []
        for pin in cell.arc_pins():
            found, energy = got[pin][0]
            arcs += found
            if energy is not None:
                energies.append(energy)
        text = liberty.cell_group(cell, grid, static, arcs, energies)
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
