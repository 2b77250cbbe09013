from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT_TCL = ROOT / "block" / "report.tcl"

_MASTER = re.compile(r"^master (\S+) (\d+)$")
_CORE = re.compile(r"^core_um2 (\d+(?:\.\d+)?)$")
_UTIL = re.compile(r"^utilisation (\d+(?:\.\d+)?)$")
_ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
_DRT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
SETUP = "finish__timing__setup__ws"
HOLD = "finish__timing__hold__ws"


class BlockError(RuntimeError):
    pass


def read_report(text: str) -> dict:
    """Masters, core area, utilisation and antenna count from report.tcl's output."""
    masters: dict[str, int] = {}
    found: dict = {}
    for line in text.splitlines():
        line = line.strip()
        m = _MASTER.match(line)
        if m:
            if m.group(1) in masters:
                raise BlockError(f"master {m.group(1)} reported twice")
            masters[m.group(1)] = int(m.group(2))
            continue
        if line.startswith("master "):
            raise BlockError(f"cannot read {line!r}")
        for key, pattern in (("core_um2", _CORE), ("utilisation", _UTIL), ("antenna_nets", _ANTENNA)):
            m = pattern.match(line)
            if m:
                if key in found:
                    raise BlockError(f"{key} reported twice")
                found[key] = float(m.group(1))
    if not masters:
        raise BlockError("the report lists no master")
    missing = [k for k in ("core_um2", "utilisation", "antenna_nets") if k not in found]
    if missing:
        raise BlockError(f"the report has no {', '.join(missing)}")
    found["antenna_nets"] = int(found["antenna_nets"])
    return {"masters": masters, **found}


def route_violations(log: Path) -> int:
    if not log.is_file():
        raise BlockError(f"no detailed-route log {log}")
    counts = [int(m.group(1)) for line in log.read_text().splitlines() if (m := _DRT.match(line.strip()))]
    if not counts:
        raise BlockError(f"{log} gives no violation count")
    return counts[-1]


def worst_slack(metrics: Path, key: str = SETUP) -> float:
    if not metrics.is_file():
        raise BlockError(f"no final metrics {metrics}")
    try:
        data = json.loads(metrics.read_text())
    except json.JSONDecodeError as e:
        raise BlockError(f"cannot read {metrics}: {e}") from None
    if key not in data:
        raise BlockError(f"{metrics} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlockError(f"{metrics}: {key} is {value!r}, not a number")
    return float(value)


def failures(violations: int, antenna_nets: int, setup: float, hold: float) -> list[str]:
    """What keeps the block from being clean: any routing or antenna violation, negative slack."""
    found = []
    if violations > 0:
        found.append(f"{violations} detailed-route violations")
    if antenna_nets > 0:
        found.append(f"{antenna_nets} nets with antenna violations")
    if setup < 0:
        found.append(f"worst setup slack {setup:.3f} ns")
    if hold < 0:
        found.append(f"worst hold slack {hold:.3f} ns")
    return found


def run_report(db: Path, lefs: list[Path] = ()) -> dict:
    if not db.is_file():
        raise BlockError(f"no block database {db}")
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not on PATH")
    env = dict(os.environ, BLOCK_DB=str(db), BLOCK_LEFS=" ".join(str(p) for p in lefs))
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT_TCL)],
                          env=env, capture_output=True, text=True)
    if proc.returncode != 0:
        raise BlockError(f"openroad failed on {db}: {(proc.stdout + proc.stderr).strip()[-400:]}")
    return read_report(proc.stdout)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m alder.block",
                                 description="report a routed block; fail on violations or negative slack")
    ap.add_argument("db", type=Path, help="final odb")
    ap.add_argument("--route-log", type=Path, required=True, help="the detailed router's log")
    ap.add_argument("--metrics", type=Path, required=True, help="the flow's final metrics (json)")
    args = ap.parse_args(argv)
    try:
        report = run_report(args.db)
        violations = route_violations(args.route_log)
        setup = worst_slack(args.metrics, SETUP)
        hold = worst_slack(args.metrics, HOLD)
    except BlockError as e:
        print(f"alder.block: {e}", file=sys.stderr)
        return 1

    print("instances by master:")
    for name, count in sorted(report["masters"].items()):
        print(f"  {name:<24} {count}")
    print(f"core area: {report['core_um2']:.1f} um2, utilisation {100 * report['utilisation']:.1f} %")
    print(f"detailed route violations: {violations}")
    print(f"antenna violations (nets): {report['antenna_nets']}")
    print(f"worst setup slack: {setup:.3f} ns")
    print(f"worst hold slack: {hold:.3f} ns")
    found = failures(violations, report["antenna_nets"], setup, hold)
    for failure in found:
        print(f"alder.block: {failure}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
