"""Tests of meas/leakage.py on synthetic waveforms with known answers."""
import os

import numpy as np
import pytest

from waveio import VDD, ramp_wave, run, write  # noqa: F401


def leak_file(folder, i0, i1, v0=1e-6, v1=2e-6, t_end=40.0):
    t = np.arange(0, t_end + 1e-9, 0.05) * 1e-9
    clk = ramp_wave(t, [(10, VDD), (15, 0.0), (20, VDD), (25, 0.0)], 0.0)
    cols = {"time": t, "clk": clk, "vdd0": np.full_like(t, VDD),
            "vvdda0#branch": np.full_like(t, -i0), "vvdda1#branch": np.full_like(t, -i1),
            "vvdd0#branch": np.full_like(t, -v0), "vvdd1#branch": np.full_like(t, -v1)}
    # a large current spike before the window must not count
    cols["vvdda0#branch"][t < 26e-9] = -1e-3
    write(os.path.join(folder, "lk.txt"), cols)


@pytest.mark.parametrize("i0, i1", [(256 * 1e-9, 256 * 3e-9), (256 * 3e-9, 256 * 1e-9)])
def test_leakage_worse_state_either_order(tmp_path, i0, i1):
    leak_file(tmp_path, i0, i1)
    rc, f, err = run("leakage", tmp_path)
    assert rc == 0, err
    assert f["ileak_na_per_bit"] == pytest.approx(3.0, rel=1e-3)
    assert f["ivdd_idle_na"] == pytest.approx(2000.0, rel=1e-3)


def test_leakage_sinking_supply_fails(tmp_path):
    leak_file(tmp_path, -256e-9, 256e-9)
    rc, f, err = run("leakage", tmp_path)
    assert rc != 0 and not f


def test_leakage_short_run_fails(tmp_path):
    leak_file(tmp_path, 256e-9, 256e-9, t_end=32.0)
    rc, f, err = run("leakage", tmp_path)
    assert rc != 0 and not f


def test_leakage_missing_vector_fails(tmp_path):
    leak_file(tmp_path, 256e-9, 256e-9)
    p = tmp_path / "lk.txt"
    txt = p.read_text().replace("vvdd1#branch", "other", 1)
    p.write_text(txt)
    rc, f, err = run("leakage", tmp_path)
    assert rc != 0 and not f
