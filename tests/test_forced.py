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
CELLS = {"f0": ["mux2f0_1", "mux2f0_2", "slice2f0_1"], "f1": ["mux2f1_1", "slice2f1_1"]}
ROWS = {"f0": "forced0", "f1": "forced1"}
EVERY = [(force, cell) for force, cells in CELLS.items() for cell in cells]
# the levels at which each force holds its operands before they toggle
RESTING = {"f0": {"op0": "{vdd}", "op1": "0"}, "f1": {"op0": "0", "op1": "{vdd}"}}


def limit_pct(force: str) -> float:
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == ROWS[force]]
    assert len(rows) == 1, f"alder.limits.toml has no single spec row {ROWS[force]}"
    assert rows[0]["figure"] == f"forced.{force}_dev_pct"
    return float(rows[0]["max"])


def stubs(leak: dict[str, float], stuck: str = "") -> str:
    """Behavioural cells: OUT passes the selected operand until GC rises, then sits at
    its forced rail less a share of OP0; the stuck cell never passes its operand."""
    gate = "v(GC,VSS)/v(VDD,VSS)"
    gate_b = "v(VDD,GCB)/v(VDD,VSS)"
    select = "(v(SIN,VSS)*v(OP1,VSS) + v(VDD,SIN)*v(OP0,VSS))/v(VDD,VSS)"
    slices = "(v(S0,VSS)*v(OP0,VSS) + v(S1,VSS)*v(OP1,VSS))/v(VDD,VSS)"

    def out(cell: str, gated: str, passes: str) -> str:
        if cell in CELLS["f0"]:
            passed = "0" if cell == stuck else passes
            return f"bout OUT VSS v='{passed} + {leak[cell]:.6g}*{gated}*v(OP0,VSS)'"
        passed = f"(1 - {gated})*v(VDD,VSS)" if cell == stuck else passes
        return f"bout OUT VSS v='{passed} + {gated}*(v(VDD,VSS) - {leak[cell]:.6g}*v(OP0,VSS))'"

    mux = [f".subckt alder_{cell} OP0 OP1 SIN GC OUT VDD VSS\n"
           f"{out(cell, gate, f'(1 - {gate})*{select}')}\n.ends"
           for cell in ("mux2f0_1", "mux2f0_2", "mux2f1_1")]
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
        out("slice2f0_1", gate, slices),
        ".ends",
        ".subckt alder_slice2f1_1 OP0 OP1 S0 S0B S1 S1B GCB OUT VDD VSS",
        out("slice2f1_1", gate_b, slices),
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


def within() -> dict[str, float]:
    return {cell: 0.99 * limit_pct(force) / 100 for force, cell in EVERY}


def no_figure(got: dict, force: str, cell: str) -> bool:
    return got.get(f"{force}_dev_pct_{cell}") == [None] and None in got.get(f"{force}_dev_pct", [])


@pytest.mark.parametrize("force", CELLS)
def test_out_just_within_the_limit_passes(tmp_path, force):
    got = run(tmp_path, within())
    assert len(got[f"{force}_dev_pct"]) == len(CELLS[force])
    for value in got[f"{force}_dev_pct"] + [got[f"{force}_dev_pct_{cell}"][0] for cell in CELLS[force]]:
        assert value == pytest.approx(0.99 * limit_pct(force), rel=1e-3)
        assert value <= limit_pct(force)


@pytest.mark.parametrize("force, past", EVERY)
def test_out_just_past_the_limit_fails(tmp_path, force, past):
    got = run(tmp_path, within() | {past: 1.01 * limit_pct(force) / 100})
    assert max(got[f"{force}_dev_pct"]) > limit_pct(force)
    assert got[f"{force}_dev_pct_{past}"][0] > limit_pct(force)
    assert all(got[f"{force}_dev_pct_{cell}"][0] <= limit_pct(force) for cell in CELLS[force] if cell != past)


@pytest.mark.parametrize("force, cell", EVERY)
def test_gc_that_never_rises_gives_no_figure(tmp_path, force, cell):
    deck = held(DECK.read_text(), f"vgc_{cell}", "0")
    assert no_figure(run(tmp_path, {c: 0.0 for _, c in EVERY}, deck), force, cell)


@pytest.mark.parametrize("force, cell", EVERY)
@pytest.mark.parametrize("operand", ["op0", "op1"])
def test_operand_that_never_toggles_gives_no_figure(tmp_path, force, cell, operand):
    deck = held(DECK.read_text(), f"v{operand}_{cell}", RESTING[force][operand])
    assert no_figure(run(tmp_path, {c: 0.0 for _, c in EVERY}, deck), force, cell)


@pytest.mark.parametrize("force, cell", EVERY)
def test_out_not_at_the_selected_level_before_gc_gives_no_figure(tmp_path, force, cell):
    assert no_figure(run(tmp_path, {c: 0.0 for _, c in EVERY}, stuck=cell), force, cell)


def test_missing_cell_gives_no_figure(tmp_path):
    cells = re.sub(r"(?s)\.subckt alder_gcdec_1 .*?\.ends", "", stubs({c: 0.0 for _, c in EVERY}))
    code, text = simulate(tmp_path / "run", DECK.read_text(), cells)
    got = figures(text)
    assert code != 0 or re.search(r"(?mi)^\s*error", text)
    for force in CELLS:
        assert not [v for v in got.get(f"{force}_dev_pct", []) if v is not None]
