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


def bump(names, mat, bit, cycle, pulses):
    """Add to q{bit} pulses [(ns from the cycle's CLK rise, fraction of VDD)], each 0.1 ns up,
    0.3 ns flat and 0.1 ns down, on a grid with their corners added."""
    r = cb_synth.TPER * (cycle + 1)
    tp, vp = [0.0], [0.0]
    for at, h in pulses:
        tp += [r + at, r + at + 0.1, r + at + 0.4, r + at + 0.5]
        vp += [0.0, h * cb_synth.VDD, h * cb_synth.VDD, 0.0]
    old = mat[:, 0] * 1e9
    grid = np.union1d(np.round(old, 6), np.round(tp[1:], 6))
    out = np.column_stack([np.interp(grid, old, mat[:, i]) for i in range(mat.shape[1])])
    out[:, 0] = grid * 1e-9
    out[:, names.index(f"q{bit}")] += np.interp(grid, tp + [old[-1]], vp + [0.0])
    return out


def test_q_transitions_known_answers(tmp_path):
    # no pulse: every output moves at most once; the first to move is q8 in the first read (cycle 9)
    synth(tmp_path)
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert (f["q_transitions_max"], f["q_transitions_bit"], f["q_transitions_cycle"]) == (1, 8, 9)
    # every read of 0 after 0 pulses to VDD and back: two, first in q0 of cycle 9
    synth(tmp_path, q_pulse=(0.3, 0.8))
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert (f["q_transitions_max"], f["q_transitions_bit"], f["q_transitions_cycle"]) == (2, 0, 9)


@pytest.mark.parametrize("height, count", [(0.55, 1), (0.65, 2), (1.0, 2)])
def test_q_transitions_pulse_height(tmp_path, height, count):
    # q3 reads 0 after 0 in cycle 9 and pulses to HEIGHT; the band is 0.4 to 0.6 VDD
    names, mat = cb_synth.build(cycles=CYC)
    write(tmp_path, names, bump(names, mat, 3, 9, [(3.0, height)]))
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["q_transitions_max"] == count
    if count == 2:
        assert (f["q_transitions_bit"], f["q_transitions_cycle"]) == (3, 9)


def test_q_transitions_write_cycle_not_counted(tmp_path):
    names, mat = cb_synth.build(cycles=CYC)
    write(tmp_path, names, bump(names, mat, 5, 3, [(3.0, 1.0), (4.0, 1.0)]))
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["q_transitions_max"] == 1


@pytest.mark.parametrize("swap", [False, True])
def test_q_transitions_worst_either_order(tmp_path, swap):
    # q3 in cycle 9 and q10 in cycle 11 (both reads of 0 after 0) pulse once (2) or twice (4)
    one, two = [(3.0, 1.0)], [(3.0, 1.0), (4.0, 1.0)]
    names, mat = cb_synth.build(cycles=CYC)
    mat = bump(names, mat, 3, 9, two if swap else one)
    mat = bump(names, mat, 10, 11, one if swap else two)
    write(tmp_path, names, mat)
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["q_transitions_max"] == 4
    want = (3, 9) if swap else (10, 11)
    assert (f["q_transitions_bit"], f["q_transitions_cycle"]) == want


def test_q_transitions_nan_fails(tmp_path):
    names, mat = cb_synth.build(cycles=CYC)
    mat[len(mat) // 2, names.index("q4")] = np.nan
    write(tmp_path, names, mat)
    rc, f, err = run(tmp_path)
    assert rc != 0 and not f


def test_q_moves_missing_output_fails(tmp_path):
    from meas.waves import WaveError, read_wrdata
    synth(tmp_path)
    w = read_wrdata(str(tmp_path / "ln.txt"))
    assert lanes.q_moves(w, CYC) == (1, 8, 9)
    del w["q12"]
    with pytest.raises(WaveError, match="q12"):
        lanes.q_moves(w, CYC)
    # a plan of more cycles than the data hold
    w = read_wrdata(str(tmp_path / "ln.txt"))
    with pytest.raises(WaveError, match="CLK"):
        lanes.q_moves(w, CYC + CYC[-1:])
