"""Tests of model/vret.py's V_ret search on toy rate functions."""
import math

import numpy as np
import pytest

from model import check, fit, vret


def toy(decades_per_volt, v0, spread=0.0):
    """rate(v) = 10^(-(v - v0) decades_per_volt), capped at 1, its interval +-spread of it; the
    supplies evaluated are kept in .tried."""
    tried = []

    def evaluate(v):
        tried.append(v)
        r = min(1.0, 10.0 ** (-(v - v0) * decades_per_volt))
        return vret.Point(v, r, r * (1 - spread), r * (1 + spread))
    evaluate.tried = tried
    return evaluate


def test_grid():
    g = vret.grid(0.15, 0.45)
    assert len(g) == 31 and g[0] == 0.15 and g[-1] == 0.45 and g[1] == 0.16
    with pytest.raises(vret.SearchError, match="whole number"):
        vret.grid(0.15, 0.455)
    with pytest.raises(vret.SearchError, match="no grid"):
        vret.grid(0.45, 0.15)


def test_search_known_crossing():
    # 1e-9 where (v - 0.1) 47 = 9: v = 0.29149; the lowest grid point below it is 0.30
    ev = toy(47.0, 0.1)
    volts = vret.grid()
    i, seen = vret.search(ev, volts)
    assert volts[i] == 0.30
    assert seen[0.30].rate < 1e-9 <= seen[0.29].rate
    # a bisection: the two ends, then about log2(30) more, each supply once
    assert ev.tried[:2] == [0.45, 0.15]
    assert len(ev.tried) <= 2 + math.ceil(math.log2(len(volts) - 1))
    assert len(set(ev.tried)) == len(ev.tried)


@pytest.mark.parametrize("v0", [0.1, 0.1049, 0.17, 0.2])
def test_search_against_a_scan(v0):
    ev = toy(40.0, v0)
    volts = vret.grid()
    i, _ = vret.search(ev, volts)
    scan = next(v for v in volts if toy(40.0, v0)(v).meets)
    assert volts[i] == scan


def test_search_counts_the_interval():
    # the rate itself is below 1e-9 at 0.29 (9.44e-10) but not its interval (+10%): V_ret is 0.30
    ev = toy(47.5, 0.1, spread=0.1)
    i, seen = vret.search(ev, vret.grid())
    assert vret.grid()[i] == 0.30
    assert seen[0.29].rate < 1e-9 < seen[0.29].ci_high


def test_search_refuses_when_no_supply_meets():
    ev = toy(1.0, 0.1)          # 1e-3 and worse everywhere on the grid
    with pytest.raises(vret.SearchError, match="no supply on the grid meets"):
        vret.search(ev, vret.grid())
    assert ev.tried == [0.45]   # the top alone decides


def test_search_refuses_when_the_lowest_meets():
    ev = toy(200.0, 0.05)       # 1e-20 at 0.15 V
    with pytest.raises(vret.SearchError, match="already meets"):
        vret.search(ev, vret.grid())


def test_search_refuses_garbled():
    with pytest.raises(vret.SearchError, match="not finite"):
        vret.search(lambda v: vret.Point(v, float("nan"), 0.0, 1.0), vret.grid())
    with pytest.raises(vret.SearchError, match="ascending"):
        vret.search(toy(47.0, 0.1), [0.3, 0.2])


def test_run_prints_both_ends_and_the_worse_distance():
    lc = lambda k, d: check.LobeCheck(k, np.ones(4), 6.0, 0.001, 0.01, d, False, 1e-10)
    base = toy(47.0, 0.1)

    def ev(v):
        pt = base(v)
        pt.lobes = [lc(0, 0.01 * round(v * 100) / 30), lc(1, -0.02)]
        pt.hold_nom_mv = 80.0
        return pt
    lines = dict(vret.run(None, evaluate=ev))
    assert lines["v_ret_v"] == 0.30 and lines["below_v"] == 0.29
    # worst of |0.01|, |-0.02| at 0.30 and 0.29 V: 0.02
    assert lines["v_ret_model_at_x"] == pytest.approx(0.02)
    assert lines["v_ret_lobe1_dist"] == -0.02
    assert lines["rate_300mv"] == pytest.approx(10 ** (-0.2 * 47))


def test_a_supply_with_no_state_fails_outright(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.9\n")
    c = fit.Corner(str(tmp_path), str(header), fit.os.path.join(fit.ROOT, "cells", "dactyl_bitcell.sp"),
                   "sf", 0.9, -40.0)

    def no_state(corner, parts):
        raise fit.NoStateError("hold reach: the nominal cell has a lobe closed")
    monkeypatch.setattr(fit, "fit_corner", no_state)
    pt = vret.evaluate_at(c, 0.12)
    assert pt.rate == 1.0 and not pt.meets and "lobe closed" in pt.note


def test_main_refuses_without_signoff(monkeypatch, capsys):
    assert vret.main({"SIGNOFF_DIR": "/tmp"}) == 1
    assert "not run by signoff" in capsys.readouterr().err
