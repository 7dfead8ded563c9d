"""Tests of meas/snm.py, the hold bench's static noise margin, on the cases in tests/cases/snm_*.

The cases are piecewise-linear inverters (tests/cases/snm_make.py): output V up to t - w/2, a ramp
to 0 at t + w/2. Expected squares, worked by hand in the plane (x = Q, y = QB), with curve f the
QB(Q) inverter (knees a1 = t1 - w/2, b1 = t1 + w/2) and g the Q(QB) one (a2, b2):
- upper-left lobe (Q = 0 held): bottom-left corner on g, top-right corner on f;
- lower-right lobe (Q = 1 held): the mirror image.
When the knees (a1, V) of f and (0, b2) of g lie on one diagonal (a1 = V - b2), the best square
spans them: side a1. Otherwise the top-right corner slides down f's ramp (slope -k, k = V/w) until
the bottom-left one reaches g's knee: side (V - b2 + k a1) / (1 + k).
"""
import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "meas", "snm.py")

spec = importlib.util.spec_from_file_location("snm", SCRIPT)
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)


def run(case):
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    return subprocess.run([sys.executable, "-m", "meas.snm"], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(out):
    result = {}
    for line in out.splitlines():
        name, value = line.split("=")
        result[name.strip()] = float(value)
    return result


@pytest.mark.parametrize("case, snm_mv, q0_mv, q1_mv", [
    # t 0.5/0.5, w 0.2: knees (0.4, 1) and (0, 0.6) on one diagonal: side 0.4 in each lobe
    ("snm_sym", 400.0, 400.0, 400.0),
    # the same cell at twice the voltage: twice the square
    ("snm_sym_x2", 800.0, 800.0, 800.0),
    # t 0.4/0.6, w 0.1: upper left a1 = 0.35, lower right V - b1 = 0.55; the smaller is Q = 0's
    ("snm_asym", 350.0, 350.0, 550.0),
    # the curves' roles swapped: the smaller lobe is now Q = 1's, and the SNM the same
    ("snm_asym_swap", 350.0, 550.0, 350.0),
    # t 0.4/0.5, w 0.1, k 10: upper left (0.45 + 3.5) / 11 = 0.359091; lower right, by the
    # mirror image, (1 - 0.45 + 10 * 0.45) / 11 = 0.459091
    ("snm_offset", 359.09, 359.09, 459.09),
])
def test_known_squares(case, snm_mv, q0_mv, q1_mv):
    r = run(case)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert got["snm_mv"] == pytest.approx(snm_mv, abs=0.02)
    assert got["snm_q0_mv"] == pytest.approx(q0_mv, abs=0.02)
    assert got["snm_q1_mv"] == pytest.approx(q1_mv, abs=0.02)


def test_scale_by_two():
    one = figures(run("snm_sym").stdout)["snm_mv"]
    two = figures(run("snm_sym_x2").stdout)["snm_mv"]
    assert two == pytest.approx(2 * one, rel=1e-6)


def test_smooth_curves_against_brute_force():
    # two tanh inverters with unequal trips; the lobes checked against a direct search over
    # squares (bottom-left corner on a grid, side grown until a corner leaves the lobe)
    v = 1.0
    x = np.linspace(0, v, 201)
    f = v / 2 * (1 - np.tanh((x - 0.45) / 0.04))     # QB(Q), trip 0.45
    g = v / 2 * (1 - np.tanh((x - 0.55) / 0.06))     # Q(QB), trip 0.55
    q0, q1 = snm.snm_lobes(x, f, x, g)

    fq = lambda q: np.interp(q, x, f)                # QB on curve f at Q = q
    gq = lambda qb: np.interp(qb, x, g)              # Q on curve g at QB = qb
    s = np.linspace(0, v, 2001)
    best_ul = best_lr = 0.0
    for x0 in np.linspace(0, v, 401):
        for y0 in np.linspace(0, v, 401):
            # upper left: inside means right of g and below f
            if x0 >= gq(y0) and y0 <= fq(x0):
                ok = (y0 + s <= fq(x0 + s)) & (x0 + s <= v)
                best_ul = max(best_ul, s[ok].max())
            # lower right: inside means left of g and above f (bottom-left corner on f)
            if x0 <= gq(y0) and y0 >= fq(x0):
                ok = (x0 + s <= gq(y0 + s)) & (y0 + s <= v)
                best_lr = max(best_lr, s[ok].max())
    assert q0 == pytest.approx(best_ul, abs=0.004)
    assert q1 == pytest.approx(best_lr, abs=0.004)
    assert q0 < q1                                    # the lower trip of f starves Q = 0's lobe


def test_monostable_cell_has_no_margin():
    # f trips low and g high, both with a gain near 5: the curves cross once, the upper-left
    # lobe is gone and its square is nil, while the lower-right one is large
    x = np.linspace(0, 1.0, 101)
    f = 0.5 * (1 - np.tanh((x - 0.15) / 0.1))
    g = 0.5 * (1 - np.tanh((x - 0.85) / 0.1))
    q0, q1 = snm.snm_lobes(x, f, x, g)
    assert q0 < 1e-4 and q1 > 0.6
    assert snm.snm(x, f, x, g) == q0


@pytest.mark.parametrize("case, message", [
    ("snm_missing", "missing"),
    ("snm_nan", "non-finite"),
    ("snm_text", "not a number"),
    ("snm_nonmono", "rises"),
    ("snm_short", "points"),
    ("snm_flat", "swings"),
])
def test_bad_input_fails(case, message):
    r = run(case)
    assert r.returncode != 0
    assert r.stdout == ""
    assert message in r.stderr


def test_no_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-m", "meas.snm"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and r.stdout == ""


def test_input_sweeping_down_fails():
    x = np.linspace(0, 1.0, 101)
    y = np.where(x < 0.5, 1.0, 0.0)
    with pytest.raises(snm.CurveError):
        snm.snm(x[::-1], y[::-1], x, y)


def test_square_corners_asym():
    # snm_asym: f knees a1 = 0.35, b1 = 0.45 (t 0.4); g knees a2 = 0.55, b2 = 0.65 (t 0.6), V = 1.
    # Upper-left: knees (0.35, 1) of f and (0, 0.65) of g lie on one diagonal, so the square spans
    # them, from (0, 0.65) to (0.35, 1). Lower-right: side 0.55, from (0.45, 0) to (1, 0.55).
    q_in, qb_out = snm.read_curve(os.path.join(CASES, "snm_asym", "hold_q.txt")).T
    qb_in, q_out = snm.read_curve(os.path.join(CASES, "snm_asym", "hold_qb.txt")).T
    upper, lower = snm.snm_squares(q_in, qb_out, qb_in, q_out)
    assert upper == pytest.approx((0.35, 0.0, 0.65), abs=2e-3)
    assert lower == pytest.approx((0.55, 0.45, 0.0), abs=2e-3)


# ---- signed lobes (the cell model's fit and its check at x*) ---------------------------------------

def test_signed_lobes_equal_the_squares_where_both_are_open():
    v = 1.0
    x = np.linspace(0, v, 201)
    f = v / 2 * (1 - np.tanh((x - 0.45) / 0.04))
    g = v / 2 * (1 - np.tanh((x - 0.55) / 0.06))
    assert snm.signed_lobes(x, f, x, g) == pytest.approx(snm.snm_lobes(x, f, x, g), abs=1e-12)
    for case in ("snm_asym", "snm_sym"):
        q_in, qb_out = snm.read_curve(os.path.join(CASES, case, "hold_q.txt")).T
        qb_in, q_out = snm.read_curve(os.path.join(CASES, case, "hold_qb.txt")).T
        assert snm.signed_lobes(q_in, qb_out, qb_in, q_out) == \
            pytest.approx(snm.snm_lobes(q_in, qb_out, qb_in, q_out), abs=1e-12)


def test_signed_lobe_of_a_monostable_cell_is_negative():
    # the monostable cell above: snm_lobes reads about 0 for the closed lobe (the curves meet at
    # the other state's corner); signed_lobes reads it negative, the other lobe unchanged
    x = np.linspace(0, 1.0, 101)
    f = 0.5 * (1 - np.tanh((x - 0.15) / 0.1))
    g = 0.5 * (1 - np.tanh((x - 0.85) / 0.1))
    q0, q1 = snm.signed_lobes(x, f, x, g)
    assert q0 < -0.02
    assert q1 == pytest.approx(snm.snm_lobes(x, f, x, g)[1], abs=1e-12)


def test_signed_lobes_of_a_stuck_inverter():
    # Q(QB) stuck near VDD (a pull-down that no longer pulls down): the swing check of snm_lobes
    # refuses it, signed_lobes reads q0 closed (negative) and q1 open
    x = np.linspace(0, 1.0, 101)
    f = 0.5 * (1 - np.tanh((x - 0.5) / 0.05))
    g = 1.0 - 0.05 * x
    with pytest.raises(snm.CurveError, match="swings"):
        snm.snm_lobes(x, f, x, g)
    q0, q1 = snm.signed_lobes(x, f, x, g)
    assert q0 < 0 < q1


def test_signed_lobes_close_continuously():
    # the left inverter's low output lifted step by step (a weakening pull-down): q0 shrinks to 0
    # and then reads negative; q1 stays open
    x = np.linspace(0, 1.0, 401)
    f = 0.5 * (1 - np.tanh((x - 0.5) / 0.05))
    lobes = []
    for off in np.linspace(0.0, 0.8, 17):
        g = (1 - off) * 0.5 * (1 - np.tanh((x - 0.5) / 0.05)) + off
        lobes.append(snm.signed_lobes(x, f, x, g))
    q0s = np.array(lobes)[:, 0]
    assert q0s[0] > 0.3 and q0s[-1] < 0
    assert np.all(np.diff(q0s) < 0)
    assert np.all(np.array(lobes)[:, 1] > 0)


def test_signed_lobes_refuse_garbled():
    x = np.linspace(0, 1.0, 101)
    f = 0.5 * (1 - np.tanh((x - 0.5) / 0.05))
    bad = f.copy()
    bad[40] = np.nan
    with pytest.raises(snm.CurveError, match="non-finite"):
        snm.signed_lobes(x, f, x, bad)
    with pytest.raises(snm.CurveError, match="rises"):
        snm.signed_lobes(x, f, x, x)
