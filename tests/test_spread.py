"""model/spread.py: the samples read from a mismatch run's folders (tests/cases/spread_*, by
tests/cases/model_make.py), refusals, and the model's spread against a lognormal worked by hand."""
import math
import os

import numpy as np
import pytest

from model import cell, spread
from model.cell import DEVICES, Params

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_read_samples_ok():
    assert spread.read_samples(os.path.join(CASES, "spread_ok")) == {1: 20.0, 2: 22.0, 3: 18.0}


@pytest.mark.parametrize("case,msg", [("spread_nan", "not a positive number"),
                                      ("spread_twice", "2 times"),
                                      ("spread_nolog", "missing"),
                                      ("nowhere", "no folder")])
def test_read_samples_refuses(case, msg):
    with pytest.raises(ValueError, match=msg):
        spread.read_samples(os.path.join(CASES, case))


def test_model_spread_lognormal():
    # RD deep below threshold, RA far stronger: ln I = ln I0 - (a s / (2 n U_T)) x_RD, so I is
    # lognormal with sigma_ln = a s / (2 n U_T) = 2 * 0.01 / (3 U_T) = 0.2577 at 27 C:
    # mean I0 e^(sigma_ln^2 / 2), sigma mean sqrt(e^(sigma_ln^2) - 1)
    sigma = {d: 0.01 for d in DEVICES}
    read = {"RD": {"b": 1e-6, "v": -0.5, "n": 1.5, "a": 2.0},
            "RA": {"b": 1.0, "v": 1.0, "n": 1.0, "a": 1.0}, "eta": 0.0,
            "kappa": 0.0}
    hold = {lobe: {"m": 0.4, "g": [0.0] * 4, "h": [[0.0] * 4 for _ in range(4)], "c": [0.0] * 4}
            for lobe in cell.LOBES}
    p = Params("tt", 1.2, 27.0, sigma, read, hold, {"i0": [0.0] * 8, "n": [1.0] * 8, "fixed": 0.0})
    i0 = float(cell.read_current(np.zeros((1, 2)), p)[0])
    s_ln = 2 * 0.01 / (3 * cell.thermal_voltage(27.0))
    mean, sig = spread.model_spread(p, n=10 ** 6)
    assert mean == pytest.approx(i0 * math.exp(s_ln ** 2 / 2), rel=2e-3)
    assert sig == pytest.approx(mean * math.sqrt(math.exp(s_ln ** 2) - 1), rel=5e-3)


def test_main_writes_the_samples(tmp_path, capsys):
    sigma = {d: 0.01 for d in DEVICES}
    read = {"RD": {"b": 1e-5, "v": 0.3, "n": 1.5, "a": 2.0},
            "RA": {"b": 2e-5, "v": 0.2, "n": 1.2, "a": 1.5}, "eta": 0.0,
            "kappa": 0.0}
    hold = {lobe: {"m": 0.4, "g": [0.0] * 4, "h": [[0.0] * 4 for _ in range(4)], "c": [0.0] * 4}
            for lobe in cell.LOBES}
    p = Params("ss", 0.9, -40.0, sigma, read, hold, {"i0": [0.0] * 8, "n": [1.0] * 8, "fixed": 0.0})
    p.save(tmp_path / "p.json")
    out = tmp_path / "s.csv"
    assert spread.main([os.path.join(CASES, "spread_ok"), str(tmp_path / "p.json"), str(out)]) == 0
    text = capsys.readouterr().out
    assert "samples = 3" in text and "tran_mean_ua = 20\n" in text and "tran_sigma_ua = 2\n" in text
    assert out.read_text().splitlines()[1:] == ["sample,iread_ua", "1,20.000000", "2,22.000000",
                                                "3,18.000000"]
    assert spread.main([os.path.join(CASES, "spread_nan"), str(tmp_path / "p.json"), str(out)]) == 1
