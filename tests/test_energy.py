"""Tests of meas/energy.py on synthetic waveforms with known answers."""
import os

import numpy as np
import pytest

from waveio import VDD, ramp_wave, run, write  # noqa: F401
from meas import checkerboard_plan as plan

def energy_file(folder, read_ma=(1.0, 0.5), write_ma=(2.0, 0.0), tper=10.0):
    cyc = plan.cycles()
    n = len(cyc)
    t = np.arange(0, (n + 1) * tper + 1e-9, 0.05) * 1e-9
    clk_ev = []
    ivdd = np.zeros_like(t)
    ivdda = np.zeros_like(t)
    for k, c in enumerate(cyc):
        r = tper * (k + 1)
        clk_ev += [(r - 0.05, VDD), (r + tper / 2 - 0.05, 0.0)]
        win = (t >= (r + 1) * 1e-9) & (t < (r + 2) * 1e-9)   # a 1 ns pulse inside the cycle
        if c["op"] == "read":
            ivdd[win], ivdda[win] = -read_ma[0] * 1e-3, -read_ma[1] * 1e-3
        elif c["op"] == "write":
            ivdd[win], ivdda[win] = -write_ma[0] * 1e-3, -write_ma[1] * 1e-3
    cols = {"time": t, "clk": ramp_wave(t, clk_ev, 0.0), "vdd": np.full_like(t, VDD),
            "vvdd#branch": ivdd, "vvdda#branch": ivdda}
    write(os.path.join(folder, "cb.txt"), cols)


def test_energy_known_answer(tmp_path):
    # read: 1.5 mA for 1 ns at 1.2 V = 1.8 pJ; write: 2 mA for 1 ns = 2.4 pJ
    energy_file(tmp_path)
    rc, f, err = run("energy", tmp_path)
    assert rc == 0, err
    assert f["e_read_pj"] == pytest.approx(1.8, rel=0.02)
    assert f["e_write_pj"] == pytest.approx(2.4, rel=0.02)


def test_energy_counts_both_supplies(tmp_path):
    energy_file(tmp_path, read_ma=(0.0, 1.5))
    rc, f, err = run("energy", tmp_path)
    assert rc == 0, err
    assert f["e_read_pj"] == pytest.approx(1.8, rel=0.02)


def test_energy_sign_error_fails(tmp_path):
    energy_file(tmp_path, read_ma=(-1.0, -0.5))
    rc, f, err = run("energy", tmp_path)
    assert rc != 0 and not f


def test_energy_missing_file_fails(tmp_path):
    rc, f, err = run("energy", tmp_path)
    assert rc != 0 and not f
