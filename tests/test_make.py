from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import tomllib

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "cases" / "faults"
DRAWN = sorted(p.stem for p in (ROOT / "cells").glob("*.cdl"))

# the specification's faults that are built so far, each with the cell its build redraws
BUILT = sorted({(Path(f["patch"]).name, f["build"].split("CELLS=")[1])
                for f in tomllib.loads((ROOT / "signoff" / "alder.limits.toml").read_text())["fault"]
                if (ROOT / f["patch"]).is_file()})


@pytest.fixture
def built(tmp_path) -> Path:
    """A copy of the project whose layouts are built after every source, as sign-off's
    fault copies are: copied with their times kept."""
    copy = tmp_path / "project"
    copy.mkdir()
    for name in ("Makefile", "alder", "cells", "signoff", "tests"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    then = time.time() - 60
    for path in copy.rglob("*"):
        os.utime(path, (then, then))
    for folder, suffix in (("gds", "gds"), ("lef", "lef")):
        (copy / "build" / folder).mkdir(parents=True)
        for cell in DRAWN:
            target = copy / "build" / folder / f"{cell}.{suffix}"
            target.write_text("drawn before the copy\n")
            os.utime(target, (then + 30, then + 30))
    return copy


def make(copy: Path, *args: str) -> list[str]:
    """The cells that `make -n ARGS` would draw."""
    env = {**os.environ, "PYTHONPATH": str(copy)}
    done = subprocess.run(["make", "-n", *args], cwd=copy, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return sorted(m.group(1) for m in re.finditer(r"-m alder.draw build .* (\S+)$", done.stdout, re.M))


def patch(copy: Path, name: str) -> None:
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / name)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_built_copy_draws_nothing_again(built):
    assert make(built, "gds", "CELLS=alder_mux2f0_1") == []
    assert make(built, "gds") == []


def test_every_fault_of_the_specification_that_is_built_is_tried():
    assert len(BUILT) == 5


@pytest.mark.parametrize("fault, cell", BUILT)
def test_a_fault_build_draws_the_damaged_cell_alone(built, fault, cell):
    patch(built, fault)
    assert make(built, "gds", f"CELLS={cell}") == [cell]


def test_an_edit_of_another_cell_leaves_the_fault_build_alone(built):
    cdl = built / "cells" / "alder_slice2f0_1.cdl"
    cdl.write_text(cdl.read_text() + "* edited\n")
    assert make(built, "gds", "CELLS=alder_mux2f0_1") == []
    assert make(built, "gds", "CELLS=alder_slice2f0_1") == ["alder_slice2f0_1"]


def test_lib_of_one_cell_draws_and_extracts_an_edited_other_cell(built):
    # so that the merge sees the edited cell's fragment against today's netlist
    cdl = built / "cells" / "alder_mux2f0_1.cdl"
    cdl.write_text(cdl.read_text() + "* edited\n")
    env = {**os.environ, "PYTHONPATH": str(built)}
    done = subprocess.run(["make", "-n", "lib", "CELLS=alder_slice2f0_1"], cwd=built, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "-m alder.draw build --gds build/gds --lef build/lef alder_mux2f0_1" in done.stdout
    extract = next(line for line in done.stdout.splitlines() if " extract " in line)
    assert sorted(extract.split()[3:]) == DRAWN
