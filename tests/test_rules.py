"""Tests of layout/rules.py (LU.b and the wide-metal space) on the small GDS cases that
tests/cases/rules_make.py writes, with known answers. Both scripts run under $PYTHON_EXE, the
Python that has the klayout module, as the sign-off bench runs rules.py; without it the tests
fail."""
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(ROOT, "layout", "rules.py")
MAKE = os.path.join(ROOT, "tests", "cases", "rules_make.py")


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set: layout/rules.py needs the Python that has klayout")
    return exe


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("rules_cases")
    p = subprocess.run([python_exe(), MAKE, str(out)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return out


def run(path, *args):
    """Run rules.py on a GDS; return (exit code, {figure: value}, stdout + stderr)."""
    p = subprocess.run([python_exe(), RULES, str(path), *args], capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            figs[k] = float(v)
    return p.returncode, figs, p.stdout + p.stderr


def measured(cases, name, *args):
    rc, figs, out = run(cases / f"{name}.gds", *args)
    assert rc == 0, out
    return figs


# ---- LU.b -----------------------------------------------------------------------------------

@pytest.mark.parametrize("name, n, worst", [
    ("lu_19", 0, 19.000),          # N+ 1 x 1 um, its far side 19 um from the tie
    ("lu_21", 1, 21.000),
    ("lu_diag_19", 0, 19.105),     # the tie's corner 13, 14 um off the N+'s far corner
    ("lu_diag_21", 1, 21.213),     # 15, 15 um off: 15 um along each axis, 21.2 um Euclidean
    ("lu_hier_19", 0, 19.000),     # the tie in a child cell, placed by an instance
    ("lu_hier_21", 1, 21.000),
    ("lu_wells", 1, 30.000),       # n-tap in NWell, p+ in NWell, nSD:block: none counted
])
def test_lu_b_known(cases, name, n, worst):
    f = measured(cases, name)
    assert f["lu_b_violations"] == n
    assert f["lu_b_worst_um"] == pytest.approx(worst, abs=0.0015)


@pytest.mark.parametrize("name", ["lu_order_far_first", "lu_order_far_last"])
def test_lu_b_worst_either_order(cases, name):
    f = measured(cases, name)           # ties at 21 and 23 um, drawn in either order
    assert f["lu_b_violations"] == 2
    assert f["lu_b_worst_um"] == pytest.approx(23.0, abs=0.0015)


def test_lu_b_figures_on_wide_cases(cases):
    f = measured(cases, "m1_021")       # every wide-space case: N+ 5 um from its tie
    assert f["lu_b_violations"] == 0
    assert f["lu_b_worst_um"] == pytest.approx(5.0, abs=0.0015)


# ---- wide-metal space --------------------------------------------------------------------------

@pytest.mark.parametrize("name, n, worst", [
    ("m1_021", 1, 0.21),            # Metal1 0.5 um line, 0.2 um neighbour, 5 um run
    ("m1_023", 0, 0.23),
    ("m1_run_11", 1, 0.21),         # neighbour 1.1 um long: run over 1 um
    ("m1_both_wide_021", 1, 0.21),  # two 0.5 um lines: one place, found from either side
    ("m1_notch_021", 1, 0.21),      # the slot of a wide U: a space within one line counts
    ("m1_notch_023", 0, 0.23),
    ("m1_10um_059", 1, 0.59),       # two 11 um lines, 12 um run: 0.6 um (M1.f)
    ("m1_10um_061", 0, 0.61),
    ("m1_10um_shielded", 2, 0.20),  # 0.2 um short of M1.e and of M1.f; the far line's 0.54 um
                                    # through the near one merges with the near space's marker
    ("m2_023", 1, 0.23),            # Metal2: 0.24 um
    ("m2_025", 0, 0.25),
    ("m2_both_wide_023", 1, 0.23),
    ("m2_10um_059", 1, 0.59),
    ("m2_10um_061", 0, 0.61),
    ("m345_023", 3, 0.23),          # Metal3, Metal4 and Metal5 alike
    ("tm2_49", 1, 4.9),             # TopMetal2 6 um line, 60 um run: 5 um
    ("tm2_51", 0, 5.1),
])
def test_wide_space_known(cases, name, n, worst):
    f = measured(cases, name)
    assert f["wide_space_violations"] == n
    assert f["wide_space_worst_um"] == pytest.approx(worst, abs=0.0015)


@pytest.mark.parametrize("name", [
    "m1_exactly_030",               # the wide line exactly 0.3 um: not wider, no rule
    "m1_run_09",                    # run 0.9 um
    "m2_035_wide",                  # Metal2 0.35 um: wide on Metal1, not on Metal2
    "m2_10um_run9",                 # 11 um lines 0.59 um apart over a 9 um run
    "tm2_run_40",                   # TopMetal2 run 40 um
    "lu_19",                        # no wide line at all
])
def test_wide_space_not_applied(cases, name):
    rc, f, out = run(cases / f"{name}.gds")
    assert rc == 0, out
    assert f["wide_space_violations"] == 0
    assert "wide_space_worst_um" not in f
    assert "no wide line has a neighbour" in out


@pytest.mark.parametrize("name", ["m1_order_020_first", "m1_order_020_last"])
def test_wide_space_worst_either_order(cases, name):
    f = measured(cases, name)           # Metal1 spaces 0.20 and 0.21 um, either order
    assert f["wide_space_violations"] == 2
    assert f["wide_space_worst_um"] == pytest.approx(0.20, abs=0.0015)


@pytest.mark.parametrize("name", ["mixed_order_tm2_first", "mixed_order_tm2_last"])
def test_wide_space_worst_by_rule_either_order(cases, name):
    # Metal1 0.21 um (0.95 of its 0.22 um) and TopMetal2 4.0 um (0.8 of its 5 um): the worst is the
    # one furthest short of its rule, not the smallest space
    rc, f, out = run(cases / f"{name}.gds")
    assert rc == 0, out
    assert f["wide_space_violations"] == 2
    assert f["wide_space_worst_um"] == pytest.approx(4.0, abs=0.0015)
    assert "TopMetal2, rule TM2.bR" in out


# ---- inputs that must fail ---------------------------------------------------------------------

def test_top_named(cases):
    assert measured(cases, "two_tops", "--top", "top")["lu_b_worst_um"] == pytest.approx(5.0)


@pytest.mark.parametrize("name, args, message", [
    ("garbled", [], "cannot read"),
    ("two_tops", [], "several top cells"),
    ("lu_19", ["--top", "nosuch"], "no cell named nosuch"),
    ("no_nplus", [], "no N+ active outside a well"),
    ("no_tie", [], "no substrate tie"),
    ("no_metal1", [], "no Metal1"),
])
def test_bad_input_fails(cases, name, args, message):
    rc, f, out = run(cases / f"{name}.gds", *args)
    assert rc != 0 and not f
    assert message in out


def test_missing_gds_fails(tmp_path):
    rc, f, out = run(tmp_path / "none.gds")
    assert rc != 0 and not f
    assert "no GDS file" in out
