from __future__ import annotations

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "forced.sp"
LIMITS = ROOT / "signoff" / "alder.limits.toml"
VDD = 1.2
CELLS = ["mux2f0_1", "mux2f0_2", "slice2f0_1"]


def limit_pct() -> float:
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "forced0"]
    assert len(rows) == 1, "alder.limits.toml has no single spec row forced0"
    assert rows[0]["figure"] == "forced.f0_dev_pct"
    return float(rows[0]["max"])


def stubs(leak: dict[str, float], stuck: str = "") -> str:
    """Behavioural cells: OUT passes the selected operand until GC rises, then leaks a
    share of OP0 while gated; the stuck cell never passes its operand."""
    gate = "v(GC,VSS)/v(VDD,VSS)"
    select = "(v(SIN,VSS)*v(OP1,VSS) + v(VDD,SIN)*v(OP0,VSS))/v(VDD,VSS)"
    slices = "(v(S0,VSS)*v(OP0,VSS) + v(S1,VSS)*v(OP1,VSS))/v(VDD,VSS)"

    def out(cell: str, passes: str) -> str:
        passed = "0" if cell == stuck else passes
        return f"bout OUT VSS v='{passed} + {leak[cell]:.6g}*{gate}*v(OP0,VSS)'"

    mux = [f".subckt alder_{cell} OP0 OP1 SIN GC OUT VDD VSS\n"
           f"{out(cell, f'(1 - {gate})*{select}')}\n.ends" for cell in ("mux2f0_1", "mux2f0_2")]
    return "\n".join([
        *mux,
        ".subckt alder_gcdec_1 SIN GC S0 S0B S1 S1B GCB VDD VSS",
        "bs0 S0 VSS v='v(VDD,SIN)*v(VDD,GC)/v(VDD,VSS)'",
        "bs1 S1 VSS v='v(SIN,VSS)*v(VDD,GC)/v(VDD,VSS)'",
        "bs0b S0B VSS v='v(VDD,VSS) - v(S0,VSS)'",
        "bs1b S1B VSS v='v(VDD,VSS) - v(S1,VSS)'",
        "bgcb GCB VSS v='v(VDD,GC)'",
        ".ends",
        ".subckt alder_slice2f0_1 OP0 OP1 S0 S0B S1 S1B GC OUT VDD VSS",
        out("slice2f0_1", slices),
        ".ends",
    ])


def held(deck: str, source: str, level: str) -> str:
    changed, count = re.subn(rf"(?m)^({source} \S+ 0) .*$", rf"\g<1> {level}", deck)
    assert count == 1, f"the deck has no single source {source}"
    return changed


def simulate(folder: Path, deck: str, cells: str) -> tuple[int, str]:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    body, count = re.subn(r"(?m)^\.end\s*\Z", "", deck)
    assert count == 1, "the deck does not end with .end"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "forced.sp").write_text(f"{body}.param vdd={VDD}\n{cells}\n.end\n")
    env = {k: v for k, v in os.environ.items() if k not in ("SPICE_SCRIPTS", "SPICE_LIB_DIR")}
    env["HOME"] = str(folder)
    done = subprocess.run(["ngspice", "-b", "forced.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def figures(text: str) -> dict[str, list[float | None]]:
    """Every `name = value` line; None where the measure failed."""
    found: dict[str, list[float | None]] = {}
    for name, value in re.findall(r"(?m)^\s*([a-z_]\w*)\s*=\s*(\S+)", text):
        if value == "failed":
            found.setdefault(name, []).append(None)
        elif re.fullmatch(r"[-+]?\d+\.?\d*(e[-+]?\d+)?", value, re.IGNORECASE):
            found.setdefault(name, []).append(float(value))
    return found


def run(tmp_path: Path, leak: dict[str, float], deck: str = "", stuck: str = "") -> dict:
    code, text = simulate(tmp_path / "run", deck or DECK.read_text(), stubs(leak, stuck))
    assert code == 0, text[-2000:]
    return figures(text)


def no_figure(got: dict, cell: str) -> bool:
    return got.get(f"f0_dev_pct_{cell}") == [None] and None in got.get("f0_dev_pct", [])


def test_out_just_within_the_limit_passes(tmp_path):
    within = 0.99 * limit_pct()
    got = run(tmp_path, {cell: within / 100 for cell in CELLS})
    assert len(got["f0_dev_pct"]) == 3
    for value in got["f0_dev_pct"] + [got[f"f0_dev_pct_{cell}"][0] for cell in CELLS]:
        assert value == pytest.approx(within, rel=1e-3)
        assert value <= limit_pct()


@pytest.mark.parametrize("past", CELLS)
def test_out_just_past_the_limit_fails(tmp_path, past):
    leak = {cell: 0.99 * limit_pct() / 100 for cell in CELLS} | {past: 1.01 * limit_pct() / 100}
    got = run(tmp_path, leak)
    assert max(got["f0_dev_pct"]) > limit_pct()
    assert got[f"f0_dev_pct_{past}"][0] > limit_pct()
    assert all(got[f"f0_dev_pct_{cell}"][0] <= limit_pct() for cell in CELLS if cell != past)


@pytest.mark.parametrize("cell", CELLS)
def test_gc_that_never_rises_gives_no_figure(tmp_path, cell):
    deck = held(DECK.read_text(), f"vgc_{cell}", "0")
    assert no_figure(run(tmp_path, {c: 0.0 for c in CELLS}, deck), cell)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("operand, level", [("op0", "{vdd}"), ("op1", "0")])
def test_operand_that_never_toggles_gives_no_figure(tmp_path, cell, operand, level):
    deck = held(DECK.read_text(), f"v{operand}_{cell}", level)
    assert no_figure(run(tmp_path, {c: 0.0 for c in CELLS}, deck), cell)


@pytest.mark.parametrize("cell", CELLS)
def test_out_not_at_1_before_gc_gives_no_figure(tmp_path, cell):
    assert no_figure(run(tmp_path, {c: 0.0 for c in CELLS}, stuck=cell), cell)


def test_missing_cell_gives_no_figure(tmp_path):
    cells = re.sub(r"(?s)\.subckt alder_gcdec_1 .*?\.ends", "", stubs({c: 0.0 for c in CELLS}))
    code, text = simulate(tmp_path / "run", DECK.read_text(), cells)
    got = figures(text)
    assert code != 0 or re.search(r"(?mi)^\s*error", text)
    assert not [v for v in got.get("f0_dev_pct", []) if v is not None]
