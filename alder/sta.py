from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path


def run(folder: Path, script: str, label: str, error: type[Exception]) -> str:
    """Runs OpenSTA on the Tcl file `script` in `folder` and returns its report; a missing
    OpenSTA, an exit other than 0 or any warning raises `error` naming `label`."""
    if shutil.which("sta") is None:
        raise error("OpenSTA (sta) is not on PATH")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], cwd=folder,
                          capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (folder / "sta.log").write_text(text)
    problems = [line.strip() for line in text.splitlines() if re.match(r"^\s*(Warning|Error)\b", line)]
    if proc.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit {proc.returncode}"
        raise error(f"{label}: OpenSTA failed: {detail} (log: {folder / 'sta.log'})")
    return text


def sections(text: str, head: str, end: str) -> tuple[dict[str, list[str]], list[str], bool]:
    """The report's lines under each `HEAD KEY` line that the script's puts printed, up to
    the next such line or the line `END`; also the keys printed more than once, and whether
    `END` came."""
    found: dict[str, list[str]] = {}
    twice: list[str] = []
    current: list[str] | None = None
    ended = False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == head:
            key = " ".join(words[1:])
            if key in found:
                twice.append(key)
            current = found.setdefault(key, [])
        elif line.strip() == end:
            current, ended = None, True
        elif current is not None:
            current.append(line)
    return found, twice, ended


def not_one_path(lines: list[str], start: str, end: str) -> str | None:
    """Why the report of one report_checks is not OpenSTA's one path from input port
    `start` to output port `end`, or None."""
    if any("No paths found" in line for line in lines):
        return "found no path"
    starts = [line for line in lines if line.startswith("Startpoint:")]
    ends = [line for line in lines if line.startswith("Endpoint:")]
    if starts != [f"Startpoint: {start} (input port)"] or ends != [f"Endpoint: {end} (output port)"]:
        return "report is not one path"
    return None
