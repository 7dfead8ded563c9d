"""The planted test bugs (tests/faults/*.patch): each says in its first line that it is a deliberate
test bug, and each still applies to the tree as it is, so that signoff can plant it. This checks the
patch files only; whether a planted bug is caught is signoff's to judge."""
import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_says_it_is_a_test_bug(path):
    first = open(path).readline()
    assert first.startswith("DELIBERATE TEST BUG"), first


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_applies_to_the_tree(path):
    assert shutil.which("patch"), "the patch command is missing"
    r = subprocess.run(["patch", "-p1", "--dry-run", "-i", path], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
