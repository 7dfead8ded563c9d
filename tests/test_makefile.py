"""Every make target that simulates the macro draws the array first (make -n on a clean tree)."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# targets whose recipes simulate the macro (its benches take the drawn array's extraction)
TARGETS = ["all", "checkerboard", "plots", "crossings", "signoff", "test"]
SIM = ("signoff sim", "signoff run", "scripts/crossings.py")
DRAW = "layout/dactyl_array.tcl"


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    dst = tmp_path_factory.mktemp("tree") / "dactyl"
    shutil.copytree(ROOT, dst, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    return dst


def dry_run(tree, target):
    p = subprocess.run(["make", "-n", "-C", str(tree), target], capture_output=True, text=True,
                       env=dict(os.environ, MAKEFLAGS=""))
    assert p.returncode == 0, p.stderr
    return p.stdout.splitlines()


def first(lines, words):
    for i, line in enumerate(lines):
        if any(w in line for w in words):
            return i
    return None


@pytest.mark.parametrize("target", TARGETS)
def test_array_drawn_before_simulation(clean_tree, target):
    lines = dry_run(clean_tree, target)
    sim = first(lines, SIM)
    assert sim is not None, f"make -n {target} runs no simulation"
    draw = first(lines, (DRAW,))
    assert draw is not None and draw < sim, f"make {target} simulates before drawing the array"


def test_dry_run_sees_a_target_without_the_layout(clean_tree, tmp_path):
    # the check itself: a Makefile whose checkerboard skips the layout is caught
    tree = tmp_path / "t"
    shutil.copytree(clean_tree, tree)
    mk = tree / "Makefile"
    mk.write_text(mk.read_text().replace("checkerboard: ctrl layout $(PYDEPS)",
                                         "checkerboard: ctrl $(PYDEPS)"))
    lines = dry_run(tree, "checkerboard")
    assert first(lines, (DRAW,)) is None and first(lines, SIM) is not None
