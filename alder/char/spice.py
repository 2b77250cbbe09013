from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
SEED = 1

_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.IGNORECASE)
_FAILED = re.compile(r"^\s*(?:meas|measure)\b.*\bfailed!?\s*$|^Error: measure\s+(\S+)", re.IGNORECASE)


class CharError(RuntimeError):
    """A characterisation run that cannot give its figures, named by cell, arc and corner."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def kit_cells() -> Path:
    return kit_root().parents[1] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def spiceinit(models: Path) -> str:
    # absolute OSDI paths: the kit's own .spiceinit goes through $PDK, which names another kit here
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = models.parent / "osdi" / name
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def header(title: str, corner: Corner, netlist: Path, models: Path) -> str:
    lib = models / "cornerMOSlv.lib"
    return "\n".join([
        title,
        f".lib '{lib}' {SECTIONS[corner.process]}",
        f".include '{netlist}'",
        f".temp {corner.temp:g}",
        f".option seed={SEED}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def check_models(models: Path, label: str) -> None:
    needed = [models / "cornerMOSlv.lib"] + [models.parent / "osdi" / n for n in OSDI]
    for path in needed:
        if not path.is_file():
            raise CharError(f"{label}: model file missing: {path}")


def run(deck: str, folder: Path, label: str, models: Path) -> str:
    """Runs one ngspice process in `folder` on `deck`; returns its output or raises naming `label`."""
    if shutil.which("ngspice") is None:
        raise CharError(f"{label}: ngspice is not on PATH")
    check_models(models, label)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(models))
    (folder / "run.sp").write_text(deck)
    env = {k: v for k, v in os.environ.items() if k not in ("SPICE_SCRIPTS", "SPICE_LIB_DIR")}
    env["HOME"] = str(folder)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (folder / "run.log").write_text(text)
    problems = [line.strip() for line in text.splitlines()
                if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE)
                or "could not find" in line.lower()
                or "unable to find definition of model" in line.lower()
                or "osdi" in line.lower() and "error" in line.lower()]
    if proc.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"ngspice exit {proc.returncode}"
        raise CharError(f"{label}: ngspice failed: {detail} (log: {folder / 'run.log'})")
    return text


def values(text: str, names: list[str], label: str) -> dict[str, float]:
    """Reads `name = number` lines; every name must appear once, and no measure may fail."""
    wanted = {n.lower() for n in names}
    found: dict[str, float] = {}
    for line in text.splitlines():
        if _FAILED.match(line):
            raise CharError(f"{label}: measure failed: {line.strip()}")
        m = _VALUE.match(line)
        if not m:
            head = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=", line, re.IGNORECASE)
            if head and head.group(1).lower() in wanted:
                raise CharError(f"{label}: cannot read {line.strip()!r}")
            continue
        name = m.group(1).lower()
        if name not in wanted:
            continue
        if name in found:
            raise CharError(f"{label}: {name} printed twice")
        found[name] = float(m.group(2))
    missing = sorted(wanted - found.keys())
    if missing:
        raise CharError(f"{label}: no value for {', '.join(missing[:5])}"
                        + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return found
