"""Tests of meas/energy.py on synthetic waveforms with known answers."""
import os

import numpy as np
import pytest

from meas import energy
from waveio import VDD, ramp_wave, run, write


def energy_file(folder, read_ma=(1.0, 0.5), write_ma=(2.0, 0.0), idle_ma=(0.25, 0.0), tper=10.0,
                odd=None, drop=None, garble=False):
    """One 1 ns current pulse a cycle: reads read_ma, writes write_ma, idle (CE = 0) idle_ma
    (VDD, VDDA in mA). odd = (k-th scored read, mA on VDD) gives one read another current."""
    cyc = energy.cycles()
    n = len(cyc)
    t = np.arange(0, (n + 1) * tper + 1e-9, 0.05) * 1e-9
    clk_ev = []
    ivdd = np.zeros_like(t)
    ivdda = np.zeros_like(t)
    scored = 0
    for k, c in enumerate(cyc):
        r = tper * (k + 1)
        clk_ev += [(r - 0.05, VDD), (r + tper / 2 - 0.05, 0.0)]
        win = (t >= (r + 1) * 1e-9) & (t < (r + 2) * 1e-9)   # a 1 ns pulse inside the cycle
        ma = (0.0, 0.0)
        if c["op"] == "read":
            ma = read_ma
            if c["scored"]:
                if odd and odd[0] == scored:
                    ma = (odd[1], 0.0)
                scored += 1
        elif c["op"] == "write":
            ma = write_ma
        elif c["ce"] == 0:
            ma = idle_ma
        ivdd[win], ivdda[win] = -ma[0] * 1e-3, -ma[1] * 1e-3
    cols = {"time": t, "clk": ramp_wave(t, clk_ev, 0.0), "vdd": np.full_like(t, VDD),
            "vvdd#branch": ivdd, "vvdda#branch": ivdda}
    if drop:
        del cols[drop]
    write(os.path.join(folder, "cb.txt"), cols)
    if garble:
        p = os.path.join(folder, "cb.txt")
        lines = open(p).read().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        open(p, "w").write("\n".join(lines) + "\n")


def test_plan_ends_in_idle_cycles_with_inputs_held():
    cyc = energy.cycles()
    idle = [c for c in cyc if c["op"] == "idle" and c["ce"] == 0]
    assert len(idle) == energy.IDLE_CYCLES and cyc[-len(idle):] == idle
    last_read = cyc[-len(idle) - 1]
    assert all(c["addr"] == last_read["addr"] and c["data"] == last_read["data"] for c in idle)


def test_energy_known_answer(tmp_path):
    # read: 1.5 mA for 1 ns at 1.2 V = 1.8 pJ; write: 2 mA for 1 ns = 2.4 pJ; idle 0.25 mA = 0.3 pJ
    energy_file(tmp_path)
    rc, f, err = run("energy", tmp_path)
    assert rc == 0, err
    assert f["e_read_pj"] == pytest.approx(1.8, rel=0.02)
    assert f["e_read_max_pj"] == pytest.approx(1.8, rel=0.02)
    assert f["e_write_pj"] == pytest.approx(2.4, rel=0.02)
    assert f["e_idle_pj"] == pytest.approx(0.3, rel=0.02)


def test_energy_counts_both_supplies(tmp_path):
    energy_file(tmp_path, read_ma=(0.0, 1.5))
    rc, f, err = run("energy", tmp_path)
    assert rc == 0, err
    assert f["e_read_pj"] == pytest.approx(1.8, rel=0.02)


@pytest.mark.parametrize("which", [0, 9])
def test_energy_largest_read_first_or_last(tmp_path, which):
    # one read of 3 mA (3.6 pJ) among nine of 1.5 mA, first or last: the largest is 3.6 pJ either way
    energy_file(tmp_path, odd=(which, 3.0))
    rc, f, err = run("energy", tmp_path)
    assert rc == 0, err
    assert f["e_read_max_pj"] == pytest.approx(3.6, rel=0.02)
    assert f["e_read_pj"] == pytest.approx((9 * 1.8 + 3.6) / 10, rel=0.02)


def test_energy_sign_error_fails(tmp_path):
    energy_file(tmp_path, read_ma=(-1.0, -0.5))
    rc, f, err = run("energy", tmp_path)
    assert rc != 0 and not f


def test_energy_idle_sign_error_fails(tmp_path):
    energy_file(tmp_path, idle_ma=(-0.25, 0.0))
    rc, f, err = run("energy", tmp_path)
    assert rc != 0 and not f


def test_energy_missing_file_fails(tmp_path):
    rc, f, err = run("energy", tmp_path)
    assert rc != 0 and not f


def test_energy_missing_supply_fails(tmp_path):
    energy_file(tmp_path, drop="vvdda#branch")
    rc, f, err = run("energy", tmp_path)
    assert rc != 0 and not f and "vvdda#branch" in err


def test_energy_garbled_file_fails(tmp_path):
    energy_file(tmp_path, garble=True)
    rc, f, err = run("energy", tmp_path)
    assert rc != 0 and not f
