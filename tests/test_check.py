"""Tests of model/check.py on known answers and a stand-in for the transistors."""
import math

import numpy as np
import pytest

from model import cell, check, fit
from model.cell import DEVICES, Params
from tests.test_cell import params
from tests.test_fit import made_params


# ---- the distance on known answers ---------------------------------------------------------------

def test_distance_of_a_linear_margin():
    # the model's margin 2 (3 - x_1): boundary at x_1 = 3, gradient norm 2 per sigma. The
    # transistors' margin 2 (3.5 - x_1) puts their boundary 0.5 sigma further out: at x* = (3, 0)
    # it reads 1.0, and 1.0 / 2 = +0.5 sigma (a factor of 2 would give 1.0 or 0.25)
    model = lambda x: 2.0 * (3.0 - np.asarray(x)[:, 0])
    xs = check.boundary_point(model, 2, np.array([4.0, 0.3]))
    assert xs == pytest.approx([3.0, 0.0], abs=1e-6)
    g = check.gradient(model, xs)
    assert g == pytest.approx([-2.0, 0.0])
    assert check.distance(2.0 * (3.5 - xs[0]), g) == pytest.approx(0.5, abs=1e-6)
    # their boundary 0.5 sigma nearer: they have failed at x*, and the distance is negative
    assert check.distance(2.0 * (2.5 - xs[0]), g) == pytest.approx(-0.5, abs=1e-6)


def test_distance_in_a_turned_direction():
    # margin 5 - (3 x_1 + 4 x_2) / 5 * 2: normal (0.6, 0.8), gradient norm 2, boundary at 2.5
    # along it. The transistors' margin 0.3 at x* is 0.15 sigma
    model = lambda x: 5.0 - 2.0 * (0.6 * np.asarray(x)[:, 0] + 0.8 * np.asarray(x)[:, 1])
    xs = check.boundary_point(model, 2, np.array([3.0, 3.0]))
    assert xs == pytest.approx([1.5, 2.0], abs=1e-5)
    assert np.linalg.norm(check.gradient(model, xs)) == pytest.approx(2.0)
    assert check.distance(0.3, check.gradient(model, xs)) == pytest.approx(0.15)


def test_worst_of_two_lobes_in_both_orders():
    assert check.worst([0.02, -0.3]) == 1
    assert check.worst([-0.3, 0.02]) == 0
    assert check.worst([0.2, -0.2]) == 0          # equals: the first
    assert check.worst([0.07]) == 0


@pytest.mark.parametrize("m_tr,grad,msg", [
    (float("nan"), [1.0, 0.0], "not finite"),
    (float("inf"), [1.0, 0.0], "not finite"),
    ("garbled", [1.0, 0.0], "not a number"),
    (None, [1.0, 0.0], "not a number"),
    (0.1, [0.0, 0.0], "no normal"),
    (0.1, [float("nan"), 1.0], "no normal"),
])
def test_distance_refuses_garbled(m_tr, grad, msg):
    with pytest.raises(check.CheckError, match=msg):
        check.distance(m_tr, np.array(grad))


def test_worst_refuses_garbled():
    with pytest.raises(check.CheckError, match="no distances"):
        check.worst([])
    with pytest.raises(check.CheckError, match="not finite"):
        check.worst([0.1, float("nan")])


def test_boundary_point_refuses_no_start():
    model = lambda x: 3.0 - np.asarray(x)[:, 0]
    with pytest.raises(check.CheckError, match="no most likely failure point"):
        check.boundary_point(model, 2, None)
    with pytest.raises(ValueError, match="outside the failure set"):
        check.boundary_point(model, 2, np.array([1.0, 0.0]))


def test_gradient_refuses_a_model_that_fails():
    with pytest.raises(check.CheckError, match="not finite"):
        check.gradient(lambda x: np.full(len(x), np.nan), np.array([1.0, 2.0]))


# ---- the transistors' boundary on a ray ---------------------------------------------------------

def test_ray_boundary_known():
    ts = np.array([-2.0, -1.0, -0.4, 0.0, 0.4, 1.0, 2.0])
    # a lobe falling 10 mV a sigma, closing 0.3 sigma past x*; past closure it jumps (-0.15 V)
    vals = np.where(ts < 0.3, 0.01 * (0.3 - ts), -0.15)
    t0, closed_from = check.ray_boundary(ts, vals)
    assert t0 == pytest.approx(0.3) and closed_from == 0.4
    # closed at x* already: the boundary lies behind it (negative)
    vals = np.where(ts < -0.25, 0.01 * (-0.25 - ts), -0.15)
    assert check.ray_boundary(ts, vals)[0] == pytest.approx(-0.25)
    # open to the end: carried on along the line, at most one span past the ladder
    assert check.ray_boundary(ts, 0.01 * (3.0 - ts))[0] == pytest.approx(3.0)
    assert check.ray_boundary(ts, 0.01 * (30.0 - ts))[0] == pytest.approx(6.0)
    # closed everywhere: none
    assert check.ray_boundary(ts, np.full(len(ts), -0.1)) is None


def test_ray_boundary_refuses_garbled():
    with pytest.raises(check.CheckError, match="not finite"):
        check.ray_boundary([0.0, 1.0], [0.1, float("nan")])
    with pytest.raises(check.CheckError, match="ascending"):
        check.ray_boundary([1.0, 0.0], [0.1, 0.2])


# ---- the hold check and refit on a stand-in for the transistors ---------------------------------

def linear_hold(m0, m1):
    """Linear lobes (sigma 10 mV on the hold devices): q0 = m0 - 0.3 u_PUL... with |g s| = 5 mV
    a sigma, so the boundary lies m0 / 5 mV sigma out; q1 likewise on the other side."""
    p = params()
    for d in cell.HOLD_DEVICES:
        p.sigma[d] = 0.01
    zero = [[0.0] * 4 for _ in range(4)]
    p.hold = {"q0": {"m": m0, "g": [0.3, -0.4, 0.0, 0.0], "h": zero, "c": [0.0] * 4},
              "q1": {"m": m1, "g": [0.0, 0.0, 0.3, -0.4], "h": zero, "c": [0.0] * 4}}
    p.meta = {"direction": {d: 1 for d in DEVICES}}
    return p.check()


def stand_in(truth, calls):
    def simulate_hold(c, xs, sigma, direction, name="model_hold", steps=fit.HOLD_SWEEP):
        calls.append(name)
        return cell.hold_lobes(np.asarray(xs, float).reshape(-1, 4), truth)
    return simulate_hold


def with_points(p, truth):
    xs = fit.hold_grid(6.0)
    p.meta["hold_points"] = {"x": xs.tolist(), "lobes": cell.hold_lobes(xs, truth).tolist()}
    p.meta["hold_fit"] = {}
    return p


def test_checked_hold_known_distance_then_refit(monkeypatch):
    # the model's q0 boundary at 25 mV / 5 mV = 5 sigma; the transistors' 1 mV further (0.2
    # sigma out); q1 the same in both (6 sigma)
    truth = linear_hold(0.026, 0.030)
    p = with_points(linear_hold(0.025, 0.030), truth)
    calls = []
    monkeypatch.setattr(fit, "simulate_hold", stand_in(truth, calls))
    p, g, attempts = check.checked_hold(None, p, seed=3)
    first = attempts[0]
    assert first[0].beta == pytest.approx(5.0, abs=1e-4)
    assert first[0].dist == pytest.approx(0.2, abs=1e-4)
    assert first[0].m_tr == pytest.approx(0.001, abs=1e-7)
    assert first[0].grad_norm == pytest.approx(0.005, rel=1e-6)
    assert first[1].dist == pytest.approx(0.0, abs=1e-4)
    assert len(attempts) == 2                    # one refit along x*, then within REFIT_AT
    assert all(abs(ch.dist) <= check.REFIT_AT for ch in attempts[-1])
    assert attempts[-1][0].beta == pytest.approx(5.2, abs=1e-3)
    assert g.rate == pytest.approx(math.erfc(5.2 / math.sqrt(2)) / 2 + math.erfc(6.0 / math.sqrt(2)) / 2,
                                   rel=0.15)
    assert calls[0] == "check0" and "ray0_0" in calls


def test_checked_hold_transistors_failed_at_x(monkeypatch):
    # the transistors' q0 closes 0.2 sigma before the model's: closed at x*, measured on the ray
    truth = linear_hold(0.024, 0.030)
    p = with_points(linear_hold(0.025, 0.030), truth)
    monkeypatch.setattr(fit, "simulate_hold", stand_in(truth, []))
    _, _, attempts = check.checked_hold(None, p, seed=3, refits=0)
    assert attempts[0][0].closed
    assert attempts[0][0].dist == pytest.approx(-0.2, abs=1e-3)
    assert check.worst([ch.dist for ch in attempts[0]]) == 0


def test_checked_hold_failed_transistor_run(monkeypatch):
    p = with_points(linear_hold(0.025, 0.030), linear_hold(0.025, 0.030))

    def broken(*a, **k):
        raise fit.FitError("check0: ngspice failed (exit 1) in /run: Error: no such model")
    monkeypatch.setattr(fit, "simulate_hold", broken)
    with pytest.raises(fit.FitError, match="ngspice failed"):
        check.checked_hold(None, p, seed=3)


def test_checked_hold_nan_from_the_transistors(monkeypatch):
    p = with_points(linear_hold(0.025, 0.030), linear_hold(0.025, 0.030))
    monkeypatch.setattr(fit, "simulate_hold",
                        lambda c, xs, *a, **k: np.full((len(xs), 2), np.nan))
    with pytest.raises(check.CheckError, match="not finite"):
        check.checked_hold(None, p, seed=3)


def test_checked_hold_needs_its_fit_points():
    p = linear_hold(0.025, 0.030)
    with pytest.raises(check.CheckError, match="no fit points"):
        check.checked_hold(None, p, seed=3)


# ---- the read check --------------------------------------------------------------------------

class FakeCorner:
    temp, vdd, corner = -40.0, 0.9, "ss"


def test_checked_read_known_distance_then_refit(monkeypatch):
    model = made_params()
    truth = made_params()
    truth.read["RA"]["b"] *= 0.97          # the transistors' RA a little weaker
    xs = fit.read_grid()
    cur = cell.read_current(xs, truth)
    keep = cur >= fit.I_FLOOR
    model.meta = {"direction": {d: 1 for d in DEVICES}, "read_fit": {},
                  "read_points": {"x": xs[keep].tolist(), "i": cur[keep].tolist()}}
    monkeypatch.setattr(fit, "simulate_read",
                        lambda c, x, sigma, direction, name="": cell.read_current(
                            np.asarray(x, float).reshape(-1, 2), truth))
    i_th = 0.6 * float(cell.read_current(np.zeros((1, 2)), model)[0])
    p, g, got_th, attempts = check.checked_read(FakeCorner(), model, lambda q: i_th, seed=5)
    first = attempts[0]
    x = first.x
    lnm = lambda z: np.log(cell.read_current(z, made_params()))
    gn = np.linalg.norm([(lnm(x[None] + e) - lnm(x[None] - e))[0] / 2e-6
                         for e in np.eye(2) * 1e-6])
    want = math.log(float(cell.read_current(x[None], truth)[0]) / i_th) / gn
    assert want < -0.05                    # the stand-in misses: the model is optimistic
    assert first.dist == pytest.approx(want, rel=1e-4)
    assert first.i_model == pytest.approx(i_th, rel=1e-6)
    assert got_th == i_th
    assert len(attempts) >= 2 and abs(attempts[-1].dist) <= check.REFIT_AT


def test_checked_read_refuses_garbled(monkeypatch):
    model = made_params()
    model.meta = {"direction": {d: 1 for d in DEVICES}, "read_fit": {},
                  "read_points": {"x": [[0.0, 0.0]], "i": [1e-5]}}
    monkeypatch.setattr(fit, "simulate_read", lambda *a, **k: np.array([np.nan]))
    i_th = 0.6 * float(cell.read_current(np.zeros((1, 2)), model)[0])
    with pytest.raises(check.CheckError, match="read current at x\\*"):
        check.checked_read(FakeCorner(), model, lambda q: i_th, seed=5)
    model.meta["read_points"] = None
    with pytest.raises(check.CheckError, match="no fit points"):
        check.checked_read(FakeCorner(), model, lambda q: i_th, seed=5)


def test_checked_hold_missing_curve_file(tmp_path, monkeypatch):
    # the real simulate_hold on a run that wrote no curves: refused, naming the file
    from tests.test_fit import corner
    c = corner(tmp_path)
    monkeypatch.setattr(c, "run", lambda template, control, name: "")
    p = with_points(linear_hold(0.025, 0.030), linear_hold(0.025, 0.030))
    with pytest.raises(fit.FitError, match="missing curve file: .*check0_q_0.txt"):
        check.checked_hold(c, p, seed=3)
