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
