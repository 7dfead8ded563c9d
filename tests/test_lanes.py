"""Tests of meas/lanes.py (the lanes bench's plan and scoring) on synthetic waveforms with known
answers (tests/cb_synth.py with the lanes plan)."""
import os
import subprocess
import sys

import numpy as np
import pytest

import cb_synth
from meas import lanes

CYC = lanes.cycles()


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, "-m", "meas.lanes"], env=env, capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split(" = ")
        figs[k] = float(v)
    return p.returncode, figs, p.stderr


def write(folder, names, mat):
    with open(os.path.join(folder, "ln.txt"), "w") as f:
        f.write(" ".join(names) + "\n")
        for row in mat:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def synth(folder, **kw):
    names, mat = cb_synth.build(cycles=CYC, **kw)
    write(folder, names, mat)
    return names, mat


def test_plan_separates_every_pair_of_lanes():
    words = [c["data"] for c in CYC if c["op"] == "read"]
    for i in range(16):
        for j in range(i + 1, 16):
            assert any(((w >> i) & 1) != ((w >> j) & 1) for w in words), (i, j)
    assert sum(c["scored"] for c in CYC) == 8
    # every word read was written before with the same data
    for k, c in enumerate(CYC):
        if c["op"] == "read":
            w = [x for x in CYC[:k] if x["op"] == "write" and x["addr"] == c["addr"]]
            assert w and w[-1]["data"] == c["data"]


def test_known_answers(tmp_path):
    synth(tmp_path, q_pulse=(0.3, 0.8))
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["bits_ok"] == 128
    assert f["q_pulse_max_v_frac"] == pytest.approx(1.0, abs=1e-3)
    assert f["q_pulse_start_ns"] == pytest.approx(0.35, abs=2e-3)
    assert f["q_pulse_end_ns"] == pytest.approx(0.85, abs=2e-3)
    assert f["t_q_valid_ns"] == pytest.approx(2.05, abs=2e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_pulse_window_either_order(tmp_path, swap):
    # reads in cycles 9 and 11 pulse over unequal windows: the earliest start and latest end
    a, b = (0.3, 0.8), (0.5, 1.2)
    synth(tmp_path, q_pulse={9: b, 11: a} if swap else {9: a, 11: b})
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["q_pulse_start_ns"] == pytest.approx(0.35, abs=2e-3)
    assert f["q_pulse_end_ns"] == pytest.approx(1.25, abs=2e-3)


def test_no_pulse_prints_no_window(tmp_path):
    synth(tmp_path)
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["q_pulse_max_v_frac"] == pytest.approx(0.0, abs=1e-3)
    assert "q_pulse_start_ns" not in f and "q_pulse_end_ns" not in f


def test_swapped_lanes_lose_bits(tmp_path):
    # Q0 and Q2 exchanged: 0xCCCC and 0x3333 give them different values: 2 reads x 2 bits lost
    names, mat = cb_synth.build(cycles=CYC)
    i, j = names.index("q0"), names.index("q2")
    mat[:, [i, j]] = mat[:, [j, i]]
    write(tmp_path, names, mat)
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["bits_ok"] == 124


def test_checkerboard_cannot_see_the_swap():
    # the reason for the bench: 0x5555 and 0xAAAA give lanes 0 and 2 the same value
    for w in (0x5555, 0xAAAA):
        assert (w & 1) == ((w >> 2) & 1)


def test_double_select_loses_word(tmp_path):
    # cycle 9 reads word 1; RWL9 rises with it
    synth(tmp_path, extra_wl={9: "xm.rwl9"})
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["bits_ok"] == 112


def test_missing_file_fails(tmp_path):
    rc, f, err = run(tmp_path)
    assert rc != 0 and not f


def test_missing_output_fails(tmp_path):
    names, mat = cb_synth.build(cycles=CYC)
    i = names.index("q7")
    write(tmp_path, names[:i] + names[i + 1:], np.delete(mat, i, axis=1))
    rc, f, err = run(tmp_path)
    assert rc != 0 and not f and "q7" in err


def test_cut_run_fails(tmp_path):
    names, mat = cb_synth.build(cycles=CYC)
    write(tmp_path, names, mat[: len(mat) // 2])
    rc, f, err = run(tmp_path)
    assert rc != 0 and not f and "CLK" in err


def test_garbled_file_fails(tmp_path):
    synth(tmp_path)
    p = tmp_path / "ln.txt"
    lines = p.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    rc, f, err = run(tmp_path)
    assert rc != 0 and not f
