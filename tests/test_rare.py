"""model/rare.py, the rare-event benches' driver: the failure sets' margins (sign, which lobe),
a rate on hand-made parameters against brute force, and runs that cannot start, which must fail."""
import numpy as np
import pytest

from model import cell, estimator, rare
from tests.test_cell import params


def test_read_margin_sign_and_zero():
    p = params()
    i0 = float(cell.read_current(np.zeros((1, 2)), p)[0])
    m = rare.read_margin(p, i0)
    x = np.array([[0.0, 0.0], [3.0, 3.0], [-3.0, -3.0]])
    got = m(x)
    assert got[0] == pytest.approx(0.0, abs=1e-12)
    assert got[1] < 0 < got[2]          # a weaker stack fails, a stronger one does not
    # half the threshold: the nominal cell has a margin of exactly 1 (twice the current)
    assert rare.read_margin(p, i0 / 2)(np.zeros((1, 2)))[0] == pytest.approx(1.0)


def test_lobe_margin_picks_its_own_lobe():
    p = params()
    x = np.array([[1.0, -1.0, 0.5, 0.0]])
    lobes = cell.hold_lobes(x, p)[0]
    assert lobes[0] != lobes[1]
    assert rare.lobe_margin(p, 0)(x)[0] == pytest.approx(lobes[0])
    assert rare.lobe_margin(p, 1)(x)[0] == pytest.approx(lobes[1])


def test_read_rate_against_brute_force():
    # the hand-made cell's 1e-2 quantile as threshold: the Gibbs estimate within 20% of 10^6 draws
    p = params()
    x = np.random.default_rng(3).standard_normal((10 ** 6, 2))
    th = float(np.quantile(cell.read_current(x, p), 1e-2))
    m = rare.read_margin(p, th)
    g = estimator.gibbs_rate(m, 2, seed=1)
    b = estimator.brute_force(m, 2, 10 ** 6, 2)
    assert g.rate == pytest.approx(b.rate, rel=0.2)
    assert b.rate == pytest.approx(1e-2, rel=0.1)


def test_usage_and_missing_environment(monkeypatch, capsys):
    assert rare.main(["rare"]) == 2
    assert rare.main(["rare", "sideways"]) == 2
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert rare.main(["rare", "read"]) == 1
    assert "not run by signoff" in capsys.readouterr().err
