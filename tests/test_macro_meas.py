"""Tests of the access, leakage and energy post scripts on synthetic waveforms with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import checkerboard_plan as plan  # noqa: E402

VDD = 1.2


def run(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], env=env,
                       capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split(" = ")
        figs[k] = float(v)
    return p.returncode, figs, p.stderr


def write(path, cols):
    names = list(cols)
    mat = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in mat:
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def ramp_wave(t, events, v0):
    """events: list of (t_start_ns, level); 0.1 ns ramps."""
    tp, vp = [0.0], [v0]
    for ts, lv in events:
        tp += [ts, ts + 0.1]
        vp += [vp[-1], lv]
    tp.append(t[-1] * 1e9 + 1)
    vp.append(vp[-1])
    return np.interp(t * 1e9, tp, vp)


# ---- access ------------------------------------------------------------------------------------

def access_file(folder, fall_ns, rise_ns, tper=10.0, end_low=None):
    t = np.arange(0, 4 * tper + 1e-9, 0.01) * 1e-9
    clk_ev = []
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
    rc, f, err = run("access_meas.py", tmp_path)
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
    rc, f, err = run("access_meas.py", tmp_path)
    assert rc == 0, err
    assert f["t_access_ns"] == pytest.approx(3.1, abs=0.01)


def test_access_output_that_never_rises_fails(tmp_path):
    access_file(tmp_path, [1.0] * 16, [1.0] * 16, end_low=4)
    rc, f, err = run("access_meas.py", tmp_path)
    assert rc != 0 and not f and "q4" in err


def test_access_missing_file_fails(tmp_path):
    rc, f, err = run("access_meas.py", tmp_path)
    assert rc != 0 and not f


# ---- leakage -----------------------------------------------------------------------------------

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
    rc, f, err = run("leakage_meas.py", tmp_path)
    assert rc == 0, err
    assert f["ileak_na_per_bit"] == pytest.approx(3.0, rel=1e-3)
    assert f["ivdd_idle_na"] == pytest.approx(2000.0, rel=1e-3)


def test_leakage_sinking_supply_fails(tmp_path):
    leak_file(tmp_path, -256e-9, 256e-9)
    rc, f, err = run("leakage_meas.py", tmp_path)
    assert rc != 0 and not f


def test_leakage_short_run_fails(tmp_path):
    leak_file(tmp_path, 256e-9, 256e-9, t_end=32.0)
    rc, f, err = run("leakage_meas.py", tmp_path)
    assert rc != 0 and not f


def test_leakage_missing_vector_fails(tmp_path):
    leak_file(tmp_path, 256e-9, 256e-9)
    p = tmp_path / "lk.txt"
    txt = p.read_text().replace("vvdd1#branch", "other", 1)
    p.write_text(txt)
    rc, f, err = run("leakage_meas.py", tmp_path)
    assert rc != 0 and not f


# ---- energy ------------------------------------------------------------------------------------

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
    rc, f, err = run("energy_meas.py", tmp_path)
    assert rc == 0, err
    assert f["e_read_pj"] == pytest.approx(1.8, rel=0.02)
    assert f["e_write_pj"] == pytest.approx(2.4, rel=0.02)


def test_energy_counts_both_supplies(tmp_path):
    energy_file(tmp_path, read_ma=(0.0, 1.5))
    rc, f, err = run("energy_meas.py", tmp_path)
    assert rc == 0, err
    assert f["e_read_pj"] == pytest.approx(1.8, rel=0.02)


def test_energy_sign_error_fails(tmp_path):
    energy_file(tmp_path, read_ma=(-1.0, -0.5))
    rc, f, err = run("energy_meas.py", tmp_path)
    assert rc != 0 and not f


def test_energy_missing_file_fails(tmp_path):
    rc, f, err = run("energy_meas.py", tmp_path)
    assert rc != 0 and not f
