"""Tests of the datasheet's plot modules (plots/): the tables they read, and that each draws a PNG
from a known run folder and refuses a missing or garbled one."""
import os

import pytest

from plots.access_supply import read_access
from plots import access_supply, butterfly
from plots.common import PlotError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

TABLE = """row,where,value,unit,netlist
access,ss temp=-40 vdd=1.08,2.1,ns,schematic
access,ss temp=-40 vdd=0.9,3.1,ns,schematic
access,ff temp=85 vdd=0.9,1.4,ns,schematic
hold_margin,ss temp=-40,388.5,mV,schematic
"""


def test_read_access_groups_and_sorts(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text(TABLE)
    got = read_access(str(p))
    assert got == {("ss", -40.0): [(0.9, 3.1), (1.08, 2.1)], ("ff", 85.0): [(0.9, 1.4)]}


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\nhold_margin,ss,1,mV,schematic\n", "no access rows"),
    ("row,where,value,unit,netlist\naccess,ss vdd=0.9,3.1,ns,schematic\n", "unexpected"),
    ("row,where,value,unit,netlist\naccess,ss temp=-40 vdd=0.9,x,ns,schematic\n", "not a number"),
])
def test_read_access_refuses(tmp_path, text, message):
    p = tmp_path / "values.csv"
    p.write_text(text)
    with pytest.raises(PlotError, match=message):
        read_access(str(p))


def test_read_access_missing_file(tmp_path):
    with pytest.raises(PlotError):
        read_access(str(tmp_path / "none.csv"))


def test_plots_draw(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text(TABLE)
    assert access_supply.main(["x", str(p), str(tmp_path / "a.png"), "run"]) == 0
    assert butterfly.main(["x", os.path.join(CASES, "snm_sym"), str(tmp_path / "b.png"), "run"]) == 0
    assert (tmp_path / "a.png").stat().st_size > 1000
    assert (tmp_path / "b.png").stat().st_size > 1000


def test_butterfly_refuses_missing_folder(tmp_path):
    assert butterfly.main(["x", str(tmp_path), str(tmp_path / "b.png"), "run"]) == 1
