"""Tests of meas/access.py on synthetic waveforms with known answers."""
import os

import numpy as np
import pytest

from waveio import VDD, ramp_wave, run, write  # noqa: F401


def access_file(folder, fall_ns, rise_ns, tper=10.0, end_low=None, wobble=False):
    t = np.arange(0, 4 * tper + 1e-9, 0.01) * 1e-9
    # wobble: the clock's driver, started from its initial conditions, lifts CLK past 50% briefly
    clk_ev = [(0.05, 0.55 * VDD), (0.3, 0.0)] if wobble else []
    for k in range(3):
        r = tper * (k + 1)
        clk_ev += [(r - 0.05, VDD), (r + tper / 2 - 0.05, 0.0)]
    cols = {"time": t, "clk": ramp_wave(t, clk_ev, 0.0), "vdd": np.full_like(t, VDD)}
    for b in range(16):
        ev = [(tper + fall_ns[b] - 0.05, 0.0), (3 * tper + rise_ns[b] - 0.05, VDD)]
        if end_low == b:
            ev = ev[:1]
        cols[f"q{b}"] = ramp_wave(t, ev, VDD)
    write(os.path.join(folder, "acc.txt"), cols)


def test_access_known_answer(tmp_path):
    fall = [1.0] * 16
    rise = [0.8] * 16
    fall[15] = 2.5
    access_file(tmp_path, fall, rise)
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    assert f["t_access_ns"] == pytest.approx(2.5, abs=0.01)
    assert f["t_access0_ns"] == pytest.approx(2.5, abs=0.01)
    assert f["t_access1_ns"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("slow_fall", [True, False])
def test_access_worst_either_polarity(tmp_path, slow_fall):
    fall = [1.0] * 16
    rise = [1.0] * 16
    if slow_fall:
        fall[0], rise[9] = 3.1, 2.2
    else:
        fall[0], rise[9] = 2.2, 3.1
    access_file(tmp_path, fall, rise)
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    assert f["t_access_ns"] == pytest.approx(3.1, abs=0.01)


def test_access_start_up_wobble_is_no_cycle(tmp_path):
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, wobble=True)
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    assert f["t_access_ns"] == pytest.approx(1.0, abs=0.01)


def test_access_output_that_never_rises_fails(tmp_path):
    access_file(tmp_path, [1.0] * 16, [1.0] * 16, end_low=4)
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f and "q4" in err


def test_access_missing_file_fails(tmp_path):
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f


def test_access_garbled_file_fails(tmp_path):
    access_file(tmp_path, [1.0] * 16, [1.0] * 16)
    p = tmp_path / "acc.txt"
    lines = p.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f


def test_access_missing_output_fails(tmp_path):
    access_file(tmp_path, [1.0] * 16, [1.0] * 16)
    p = tmp_path / "acc.txt"
    text = p.read_text().replace(" q9 ", " x9 ", 1)
    p.write_text(text)
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f and "q9" in err
