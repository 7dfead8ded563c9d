"""Tests of meas/leakage.py on synthetic waveforms with known answers."""
import os

import numpy as np
import pytest

from meas.leakage import BLOCKS
from waveio import VDD, ramp_wave, run, write

# nA per block for state 0 and state 1 (VDDA blocks: arr, pre, saa, slp)
STATE0 = {"arr": 512.0, "pre": 16.0, "saa": 16.0, "slp": 4.0, "ctrl": 400.0, "dec": 200.0, "sa": 100.0,
          "wd": 50.0}
STATE1 = {"arr": 768.0, "pre": 8.0, "saa": 8.0, "slp": 2.0, "ctrl": 300.0, "dec": 250.0, "sa": 100.0,
          "wd": 60.0}


def leak_file(folder, s0=STATE0, s1=STATE1, t_end=40.0, drop=None, garble=False):
    t = np.arange(0, t_end + 1e-9, 0.05) * 1e-9
    clk = ramp_wave(t, [(10, VDD), (15, 0.0), (20, VDD), (25, 0.0)], 0.0)
    cols = {"time": t, "clk": clk, "vdrv": np.full_like(t, VDD)}
    for state, cur in ((0, s0), (1, s1)):
        for blk in BLOCKS:
            i = np.full_like(t, -cur[blk] * 1e-9)
            i[t < 26e-9] = -1e-3          # a large current before the window must not count
            cols[f"vs_{blk}{state}#branch"] = i
    if drop:
        del cols[drop]
    write(os.path.join(folder, "lk.txt"), cols)
    if garble:
        p = os.path.join(folder, "lk.txt")
        lines = open(p).read().splitlines()
        lines[-3] = lines[-3][:20]
        open(p, "w").write("\n".join(lines) + "\n")


@pytest.mark.parametrize("swap", [False, True])
def test_leakage_known_answer_either_state_worse(tmp_path, swap):
    s0, s1 = (STATE1, STATE0) if swap else (STATE0, STATE1)
    leak_file(tmp_path, s0, s1)
    rc, f, err = run("leakage", tmp_path)
    assert rc == 0, err
    # VDDA: state 0 548, state 1 786 nA -> 786 / 256
    assert f["ileak_na_per_bit"] == pytest.approx(786 / 256, rel=1e-3)
    assert f["ileak_array_na_per_bit"] == pytest.approx(3.0, rel=1e-3)
    # whole macro: state 0 1298, state 1 1496 nA -> 1496 / 256
    assert f["imacro_na_per_bit"] == pytest.approx(1496 / 256, rel=1e-3)
    # VDD: state 0 750, state 1 710 -> 750
    assert f["ivdd_idle_na"] == pytest.approx(750, rel=1e-3)
    assert f["i_ctrl_na"] == pytest.approx(400, rel=1e-3)
    assert f["i_dec_na"] == pytest.approx(250, rel=1e-3)
    assert f["i_wd_na"] == pytest.approx(60, rel=1e-3)


def test_leakage_sinking_supply_fails(tmp_path):
    leak_file(tmp_path, dict(STATE0, dec=-200.0))
    rc, f, err = run("leakage", tmp_path)
    assert rc != 0 and not f and "vs_dec0" in err


def test_leakage_short_run_fails(tmp_path):
    leak_file(tmp_path, t_end=32.0)
    rc, f, err = run("leakage", tmp_path)
    assert rc != 0 and not f


def test_leakage_missing_supply_fails(tmp_path):
    leak_file(tmp_path, drop="vs_wd1#branch")
    rc, f, err = run("leakage", tmp_path)
    assert rc != 0 and not f and "vs_wd1" in err


def test_leakage_missing_file_fails(tmp_path):
    rc, f, err = run("leakage", tmp_path)
    assert rc != 0 and not f


def test_leakage_garbled_file_fails(tmp_path):
    leak_file(tmp_path, garble=True)
    rc, f, err = run("leakage", tmp_path)
    assert rc != 0 and not f
