"""model/cell.py: each figure against values worked by hand, the direction of every shift, the
smaller lobe in both orders, and garbled input and parameters refused."""
import json
import math

import numpy as np
import pytest

from model import cell
from model.cell import Params

UT27 = 8.617333262e-5 * 300.15          # 0.0258649 V


def params():
    """Hand-made parameters at 27 C (not a fit): RD and RA as in the worked values below."""
    sigma = {d: 0.01 for d in cell.DEVICES}
    sigma.update({"RD": 0.02, "RA": 0.01, "PUL": 0.01, "PDL": 0.02, "PUR": 0.01, "PDR": 0.02})
    read = {"RD": {"b": 1e-5, "v": 0.3, "n": 1.5, "a": 2.0},
            "RA": {"b": 2e-5, "v": 0.2, "n": 1.2, "a": 1.5}, "eta": 0.1,
            "kappa": 0.0}
    hold = {"q0": {"m": 0.40, "g": [0.3, -0.3, -0.1, 0.2], "h": [[0.0] * 4 for _ in range(4)],
                   "c": [0.0] * 4},
            "q1": {"m": 0.42, "g": [-0.1, 0.2, 0.3, -0.3], "h": [[0.0] * 4 for _ in range(4)],
                   "c": [0.0] * 4}}
    leak = {"i0": [1e-10, 0, 0, 2e-10, 3e-11, 0, 0, 4e-10], "n": [1.2, 1, 1, 1.3, 1.4, 1, 1, 1.5],
            "fixed": 5e-11}
    return Params("tt", 1.2, 27.0, sigma, read, hold, leak).check()


def test_thermal_voltage():
    assert cell.thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)
    assert cell.thermal_voltage(-40) == pytest.approx(0.0200913, rel=1e-5)
    with pytest.raises(ValueError):
        cell.thermal_voltage(-300)


# Worked by hand (tests/test_cell.py's params, U_T = 25.8649 mV):
#   x = (0, 0): I_RD = 1e-5 ln(1 + e^(0.3/(3 U_T)))^2 = 151.085 uA, I_RA = 2e-5 ln(1 +
#   e^(0.2/(2.4 U_T)))^1.5 = 117.774 uA, I = 1/(1/I_RD + 1/I_RA) = 66.183 uA
#   x = (1, 2): u_RA = 0.02, u_RD = 0.02 + 0.1 * 0.02 = 0.022: 57.063 uA
#   x = (-2, 1): 69.731 uA;  x = (10, 0): 19.574 uA
@pytest.mark.parametrize("x,want", [((0, 0), 66.18299e-6), ((1, 2), 57.06255e-6),
                                    ((-2, 1), 69.73100e-6), ((10, 0), 19.57400e-6)])
def test_read_current_known(x, want):
    got = cell.read_current(np.array([x], float), params())[0]
    assert got == pytest.approx(want, rel=1e-5)


# Worked by hand with kappa = 10 /V (the rest as above): g(u) = (2 / kappa) ln((1 + e^(kappa u)) / 2)
#   x = (5, -30): u_RA = -0.3, g = 0.2 ln((1 + e^-3) / 2) = -0.128912, u_RD = 0.1 - 0.0128912
#   = 0.087109: 67.1686 uA (linear coupling 75.80, kappa's sign swapped 84.74, g halved 64.01)
#   x = (5, 10): u_RA = 0.1, g = 0.2 ln((1 + e) / 2) = 0.124023, u_RD = 0.112402: 27.1837 uA
#   (linear 27.450, sign swapped 27.713, g halved 27.865, kappa doubled 26.967)
#   x = (0, -60): u_RA = -0.6, g = -0.138130, u_RD = -0.013813: 140.007 uA (linear 175.21)
@pytest.mark.parametrize("x,want", [((5, -30), 67.16855e-6), ((5, 10), 27.18368e-6),
                                    ((0, -60), 140.0070e-6)])
def test_read_current_coupling_known(x, want):
    p = params()
    p.read["kappa"] = 10.0
    got = cell.read_current(np.array([x], float), p)[0]
    assert got == pytest.approx(want, rel=1e-5)


def test_coupling_shape():
    u = np.array([-2.0, -0.3, -1e-3, 0.0, 1e-3, 0.1, 2.0])
    assert cell.coupling(u, 0.0) == pytest.approx(u, abs=1e-15)
    g = cell.coupling(u, 10.0)
    assert g[3] == 0.0
    assert g == pytest.approx([-0.2 * math.log(2) + 0.2 * math.log1p(math.exp(-20.0)),
                               -0.128912, -0.99750e-3, 0.0, 1.00250e-3, 0.124023,
                               4.0 - 0.2 * math.log(2) + 0.2 * math.log1p(math.exp(-20.0))],
                              rel=2e-5, abs=1e-9)
    # slope 1 at the origin, 0 with RA far stronger, 2 with RA far weaker
    h = 1e-6
    for u0, slope in ((0.0, 1.0), (-3.0, 0.0), (3.0, 2.0)):
        d = (cell.coupling(np.array([u0 + h]), 10.0) - cell.coupling(np.array([u0 - h]), 10.0))
        assert d[0] / (2 * h) == pytest.approx(slope, abs=1e-6)
    # the series below |kappa u| = 1e-4 meets the closed form
    inside, outside = cell.coupling(np.array([0.99999e-4, 1.00001e-4]), 1.0)
    assert outside - inside == pytest.approx(2e-9, rel=1e-3)


def test_read_current_is_the_written_equation():
    p = params()

    def dev(r, u):
        return r["b"] * math.log1p(math.exp((r["v"] - u) / (2 * r["n"] * UT27))) ** r["a"]

    x = np.array([[0.7, -1.3], [2.5, 3.0], [-4.0, -4.0], [30.0, -45.0]])
    for kappa in (0.0, 2.5):
        p.read["kappa"] = kappa
        got = cell.read_current(x, p)
        for (xd, xa), g in zip(x, got):
            ua = 0.01 * xa
            share = ua if kappa == 0 else (2 / kappa) * math.log((1 + math.exp(kappa * ua)) / 2)
            ud = 0.02 * xd + 0.1 * share
            want = 1 / (1 / dev(p.read["RD"], ud) + 1 / dev(p.read["RA"], ua))
            assert g == pytest.approx(want, rel=1e-9)


def test_positive_shift_lowers_read_current():
    p = params()
    i0 = cell.read_current(np.zeros((1, 2)), p)[0]
    for x in ([1, 0], [0, 1], [3, 3]):
        assert cell.read_current(np.array([x], float), p)[0] < i0
        assert cell.read_current(-np.array([x], float), p)[0] > i0


def test_read_current_finite_far_below_threshold():
    # RD 100 sigma out (2 V past its V): deep subthreshold, I = b e^(a (V - u) / (2 n U_T))
    p = params()
    x = np.array([[100.0, 0.0]])
    got = cell.read_current(x, p)[0]
    want = 1e-5 * math.exp(2.0 * (0.3 - 2.0) / (3 * UT27))
    assert got == pytest.approx(want, rel=1e-6)
    assert np.all(cell.read_current(np.array([[1e4, 1e4]]), p) >= 0)


@pytest.mark.parametrize("x", [np.array([[np.nan, 0.0]]), np.array([[0.0, np.inf]]),
                               np.zeros((3, 3)), np.zeros(2), [["a", "b"]]])
def test_read_current_refuses_garbled_x(x):
    with pytest.raises(ValueError):
        cell.read_current(x, params())


def test_hold_lobes_known_and_smaller_in_both_orders():
    p = params()
    # x = (1, 0, 0, 0): u = (0.01, 0, 0, 0): q0 = 0.40 + 0.003, q1 = 0.42 - 0.001
    lobes = cell.hold_lobes(np.array([[1.0, 0, 0, 0]]), p)[0]
    assert lobes == pytest.approx([0.403, 0.419], abs=1e-12)
    assert cell.hold_margin(np.array([[1.0, 0, 0, 0]]), p)[0] == pytest.approx(0.403)
    # PDL weaker (x = 5, u = 0.1): q0 = 0.40 - 0.03 = 0.37, q1 = 0.42 + 0.02 = 0.44: q0 smaller
    assert cell.hold_margin(np.array([[0, 5.0, 0, 0]]), p)[0] == pytest.approx(0.37)
    # PDR weaker (x = 5, u = 0.1): q0 = 0.42, q1 = 0.39: q1 smaller
    assert cell.hold_lobes(np.array([[0, 0, 0, 5.0]]), p)[0] == pytest.approx([0.42, 0.39])
    assert cell.hold_margin(np.array([[0, 0, 0, 5.0]]), p)[0] == pytest.approx(0.39)


def test_hold_quadratic_and_cubic_terms():
    p = params()
    p.hold["q0"]["h"] = [[-1.0, 0.5, 0, 0], [0.5, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]]
    # u = (0.01, 0.02, 0, 0): u^T H u = -1e-4 + 2 * 0.5 * 2e-4 = 1e-4; linear 0.003 - 0.006
    got = cell.hold_lobes(np.array([[1.0, 1.0, 0, 0]]), p)[0, 0]
    assert got == pytest.approx(0.40 + 0.003 - 0.006 + 1e-4)
    # cubic: c = (0, -2, 0, 0), u_PDL = 0.1 (x = 5): -2e-3 on top of 0.40 - 0.03
    p.hold["q0"]["c"] = [0.0, -2.0, 0.0, 0.0]
    got = cell.hold_lobes(np.array([[0, 5.0, 0, 0]]), p)[0, 0]
    assert got == pytest.approx(0.40 - 0.03 - 2e-3)


def test_hold_refuses_garbled_x():
    with pytest.raises(ValueError):
        cell.hold_lobes(np.zeros((2, 2)), params())
    with pytest.raises(ValueError):
        cell.hold_margin(np.array([[0, np.nan, 0, 0]]), params())


def test_leakage_known_and_direction():
    p = params()
    assert cell.leakage(np.zeros((1, 8)), p)[0] == pytest.approx(7.8e-10)
    # RA 2 sigma weaker: 4e-10 e^(-0.02 / (1.5 U_T)) = 2.3872e-10, rest unchanged
    x = np.zeros((1, 8))
    x[0, 7] = 2.0
    want = 7.8e-10 - 4e-10 + 4e-10 * math.exp(-0.02 / (1.5 * UT27))
    assert cell.leakage(x, p)[0] == pytest.approx(want, rel=1e-9)
    assert cell.leakage(-x, p)[0] > 7.8e-10
    with pytest.raises(ValueError):
        cell.leakage(np.zeros((1, 7)), p)
    with pytest.raises(ValueError):
        cell.leakage(np.full((1, 8), np.nan), p)


def test_params_roundtrip(tmp_path):
    p = params()
    path = tmp_path / "p.json"
    p.save(path)
    q = Params.load(path)
    x = np.array([[0.3, -1.0], [5.0, 2.0]])
    assert np.array_equal(cell.read_current(x, p), cell.read_current(x, q))


def test_params_refuse_garbled(tmp_path):
    path = tmp_path / "p.json"
    with pytest.raises(ValueError, match="no file"):
        Params.load(tmp_path / "missing.json")
    path.write_text("{not json")
    with pytest.raises(ValueError, match="not JSON"):
        Params.load(path)
    d = json.loads(json.dumps(params().__dict__))
    del d["read"]
    path.write_text(json.dumps(d))
    with pytest.raises(ValueError, match="lacks"):
        Params.load(path)
    p = params()
    p.read["RA"]["v"] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        p.check()
    p = params()
    p.sigma["RD"] = -0.01
    with pytest.raises(ValueError, match="positive"):
        p.check()
    p = params()
    p.read["kappa"] = -1.0
    with pytest.raises(ValueError, match="kappa"):
        p.check()
    p = params()
    del p.read["kappa"]
    with pytest.raises(ValueError, match="kappa"):
        p.check()
    p = params()
    p.hold["q1"]["h"] = [0.0] * 4
    with pytest.raises(ValueError, match="shape"):
        p.check()


def test_non_finite_parameter_or_output_refused():
    p = params()
    p.read["RD"]["b"] = float("inf")
    with pytest.raises(ValueError, match="not finite"):
        cell.read_current(np.zeros((1, 2)), p)
    p = params()
    p.hold["q0"]["m"] = 1e308
    p.hold["q0"]["g"] = [1e308] * 4
    with pytest.raises(ValueError, match="non-finite"):
        cell.hold_lobes(np.full((1, 4), 100.0), p)
