"""model/bench.py: the 1e-3 threshold and the nearest failure point on hand-made parameters, each
against an answer worked independently; the turned held-out points; refusals. The bench's own
ngspice runs are the model bench's (signoff sim signoff/dactyl.toml model --corner X)."""
import math

import numpy as np
import pytest
from scipy.stats import norm

from model import bench, cell, fit
from model.cell import DEVICES, Params


def subthreshold_params():
    """RA far stronger than RD, and RD deep below threshold: I = I_RD = b e^(a (V - s x)/(2 n U_T)),
    so ln I is linear in x_RD alone (to 1e-9): the failure set {I < I_th} is a half-plane."""
    sigma = {d: 0.01 for d in DEVICES}
    sigma["RD"], sigma["RA"] = 0.02, 0.01
    read = {"RD": {"b": 1e-6, "v": -0.5, "n": 1.5, "a": 2.0},
            "RA": {"b": 1.0, "v": 1.0, "n": 1.0, "a": 1.0}, "eta": 0.0,
            "kappa": 0.0}
    hold = {lobe: {"m": 0.4, "g": [0.0] * 4, "h": [[0.0] * 4 for _ in range(4)], "c": [0.0] * 4}
            for lobe in cell.LOBES}
    leak = {"i0": [0.0] * 8, "n": [1.0] * 8, "fixed": 1e-12}
    return Params("tt", 1.2, 27.0, sigma, read, hold, leak).check()


def test_threshold_at_rate_half_plane():
    p = subthreshold_params()
    i_th = bench.threshold_at_rate(p, 1e-3, n=10 ** 6)
    # I < I_th exactly when x_RD > beta with I(beta) = I_th; P = Phi(-beta) = 1e-3
    beta = -norm.ppf(1e-3)
    want = float(cell.read_current(np.array([[beta, 0.0]]), p)[0])
    # 10^6 draws: the empirical quantile of x sits within about 0.02 of beta
    slope = 2.0 * 0.02 / (2 * 1.5 * cell.thermal_voltage(27.0))   # d ln I / d x_RD
    assert math.log(i_th / want) == pytest.approx(0.0, abs=0.03 * slope)


def test_nearest_failure_point_half_plane():
    p = subthreshold_params()
    x_want = np.array([[4.0, 0.0]])
    i_th = float(cell.read_current(x_want, p)[0])
    got = bench.nearest_failure_point(p, i_th)
    assert got == pytest.approx([4.0, 0.0], abs=1e-6)


def test_nearest_failure_point_against_a_dense_grid():
    p = subthreshold_params()
    p.read["RA"] = {"b": 2e-5, "v": 0.25, "n": 1.3, "a": 2.0}
    p.read["RD"] = {"b": 1e-5, "v": 0.3, "n": 1.5, "a": 2.0}
    p.read["eta"] = 0.1
    i_th = 0.7 * float(cell.read_current(np.zeros((1, 2)), p)[0])
    got = bench.nearest_failure_point(p, i_th)
    assert float(cell.read_current(got[None, :], p)[0]) == pytest.approx(i_th, rel=1e-6)
    g = np.linspace(-20, 20, 2001)
    xx, yy = np.meshgrid(g, g)
    pts = np.column_stack((xx.ravel(), yy.ravel()))
    fails = cell.read_current(pts, p) < i_th
    r_grid = np.min(np.hypot(pts[fails, 0], pts[fails, 1]))
    assert np.hypot(*got) <= r_grid + 1e-9
    assert np.hypot(*got) >= r_grid - 0.03        # grid step 0.02
    assert got[0] > 0 and got[1] > 0               # both devices weaker


def test_nearest_failure_point_refuses():
    p = subthreshold_params()
    i_nom = float(cell.read_current(np.zeros((1, 2)), p)[0])
    with pytest.raises(ValueError, match="nominal"):
        bench.nearest_failure_point(p, 2 * i_nom)
    with pytest.raises(ValueError, match="no failure"):
        bench.nearest_failure_point(p, 1e-300)


def test_rotate_known_answers():
    assert bench.rotate(np.array([1.0, 0.0]), 90.0) == pytest.approx([0.0, 1.0], abs=1e-12)
    assert bench.rotate(np.array([1.0, 0.0]), -90.0) == pytest.approx([0.0, -1.0], abs=1e-12)
    c, s = math.cos(math.radians(20.0)), math.sin(math.radians(20.0))
    assert bench.rotate(np.array([2.0, 0.0]), 20.0) == pytest.approx([2 * c, 2 * s], abs=1e-12)
    x = np.array([34.9, 1.3])
    back = bench.rotate(bench.rotate(x, 20.0), -20.0)
    assert back == pytest.approx(x, abs=1e-12)
    for deg in bench.ROTATIONS:
        assert np.hypot(*bench.rotate(x, deg)) == pytest.approx(np.hypot(*x), rel=1e-12)


def test_rotation_names():
    assert [bench.rotation_name("far", d) for d in bench.ROTATIONS] == \
        ["far_p20", "far_m20", "far_p40", "far_m40"]


def test_fit_distance():
    fit_pts = np.array([[1.0, 0.0], [0.0, 2.0]])
    d = bench.fit_distance(np.array([[4.0, -4.0], [1.0, 0.0], [0.0, 2.5]]), fit_pts)
    assert d == pytest.approx([5.0, 0.0, 0.5])


def test_held_out_point_on_a_fit_point_refused():
    fit_pts = fit.read_grid()
    bench.check_held_out(["nom", "p3", "m3"], np.array([[0.0, 0.0], [3.0, 3.0], [-3.0, -3.0]]),
                         fit_pts)
    on = fit_pts[len(fit_pts) // 3]
    with pytest.raises(ValueError, match="far_p20 .* is a fit point"):
        bench.check_held_out(["nom", "far_p20"], np.array([[0.0, 0.0], on]), fit_pts)
    with pytest.raises(ValueError, match="is a fit point"):
        bench.check_held_out(["mlfp_m40"], np.array([on + 1e-8]), fit_pts)


def test_main_refuses_without_signoff(tmp_path):
    with pytest.raises(ValueError, match="not run by signoff"):
        bench.main({"SIGNOFF_DIR": str(tmp_path)})
