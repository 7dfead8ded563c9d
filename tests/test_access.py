"""Tests of meas/access.py on synthetic waveforms with known answers."""
import os

import numpy as np
import pytest

from waveio import VDD, ramp_wave, run, write  # noqa: F401


def access_file(folder, fall_ns, rise_ns, tper=10.0, end_low=None, wobble=False, extra=None,
                ncyc=4, qlen_ns=(0.7, 0.7, 0.7), qlen=True):
    """The plan's cycles: 0 reads 0 (Q falls), 1 reads 0 (Q stays), 2 writes, 3 reads 1 (Q rises);
    ncyc=3 gives the three-cycle bench's waveforms (Q rises in cycle 2). extra: {bit: [(ns,
    level)]}, more edges of that output, times from the start of the data. qlen_ns: QLEN's fall
    after CLK in the read cycles 0, 1 and 3 (None: it stays high); it rises again at mid-cycle."""
    t = np.arange(0, (ncyc + 1) * tper + 1e-9, 0.01) * 1e-9
    # wobble: the clock's driver, started from its initial conditions, lifts CLK past 50% briefly
    clk_ev = [(0.05, 0.55 * VDD), (0.3, 0.0)] if wobble else []
    for k in range(ncyc):
        r = tper * (k + 1)
        clk_ev += [(r - 0.05, VDD), (r + tper / 2 - 0.05, 0.0)]
    cols = {"time": t, "clk": ramp_wave(t, clk_ev, 0.0), "vdd": np.full_like(t, VDD)}
    if qlen:
        ev = []
        for k, d in zip((0, 1, 3), qlen_ns):
            r = tper * (k + 1)
            if d is not None and k < ncyc:
                ev += [(r + d - 0.05, 0.0), (r + tper / 2 + 0.2, VDD)]
        cols["xm.qlen"] = ramp_wave(t, ev, VDD)
    for b in range(16):
        ev = [(tper + fall_ns[b] - 0.05, 0.0), (ncyc * tper + rise_ns[b] - 0.05, VDD)]
        if end_low == b:
            ev = ev[:1]
        ev = sorted(ev + (extra or {}).get(b, []))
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


# Transitions of Q in the reads (cycle 0 from 10 ns, cycle 1 from 20 ns, cycle 2 a write from
# 30 ns, cycle 3 from 40 ns)
def bounce(at_ns, level, back, n=1):
    """n bounces of an output to LEVEL and back to BACK from AT_NS, 0.5 ns apart."""
    ev = []
    for i in range(n):
        ev += [(at_ns + i, level), (at_ns + i + 0.5, back)]
    return ev


def test_q_transitions_known_answer(tmp_path):
    access_file(tmp_path, [1.0] * 16, [0.8] * 16)
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    # every output moves once in each read: the first among equals is q0 in cycle 0
    assert (f["q_transitions_max"], f["q_transitions_bit"], f["q_transitions_cycle"]) == (1, 0, 0)
    assert f["t_access_ns"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("level, count", [(VDD, 3), (0.55 * VDD, 1), (0.7 * VDD, 3)])
def test_q_transitions_bounce_in_read_of_0(tmp_path, level, count):
    # q6 falls at 11 ns, then bounces up to LEVEL and back at 12.5 ns
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, extra={6: bounce(12.5, level, 0.0)})
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    assert f["q_transitions_max"] == count
    if count > 1:
        assert (f["q_transitions_bit"], f["q_transitions_cycle"]) == (6, 0)


def test_q_transitions_write_cycle_not_counted(tmp_path):
    # q3 pulses to VDD twice in cycle 2, the write
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, extra={3: bounce(34.0, VDD, 0.0, 2)})
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    assert f["q_transitions_max"] == 1


@pytest.mark.parametrize("swap", [False, True])
def test_q_transitions_worst_either_order(tmp_path, swap):
    # q2 in cycle 0 and q11 in cycle 3 bounce once (3 transitions) or twice (5)
    na, nb = (2, 1) if swap else (1, 2)
    access_file(tmp_path, [1.0] * 16, [0.8] * 16,
                extra={2: bounce(12.5, VDD, 0.0, na), 11: bounce(42.0, 0.0, VDD, nb)})
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    assert f["q_transitions_max"] == 5
    want = (2, 0) if swap else (11, 3)
    assert (f["q_transitions_bit"], f["q_transitions_cycle"]) == want


def test_q_transitions_nan_fails(tmp_path):
    access_file(tmp_path, [1.0] * 16, [1.0] * 16)
    p = tmp_path / "acc.txt"
    lines = p.read_text().splitlines()
    row = lines[1500].split()
    row[5] = "nan"
    lines[1500] = " ".join(row)
    p.write_text("\n".join(lines) + "\n")
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f


def test_q_transitions_too_few_cycles_fails(tmp_path):
    # the data end at 35 ns: three CLK rises of four
    access_file(tmp_path, [1.0] * 16, [1.0] * 16)
    p = tmp_path / "acc.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:3501]) + "\n")
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f and "CLK" in err


def test_q_moves_missing_output_fails(tmp_path):
    from meas import access
    from meas.waves import WaveError, read_wrdata
    access_file(tmp_path, [1.0] * 16, [1.0] * 16)
    w = read_wrdata(str(tmp_path / "acc.txt"))
    assert access.q_moves(w) == (1, 0, 0)
    del w["q13"]
    with pytest.raises(WaveError, match="q13"):
        access.q_moves(w)


# The read of 0 right after a read of 0 (cycle 1, word 0): every Q must stay at 0
def test_read_0_after_0_known_answer(tmp_path):
    access_file(tmp_path, [1.0] * 16, [0.8] * 16)
    from meas import access
    from meas.waves import read_wrdata
    w = read_wrdata(str(tmp_path / "acc.txt"))
    # cycle 1 leaves Q at 0, so the first among equals stays q0 in cycle 0
    assert access.q_moves(w) == (1, 0, 0)
    assert access.access(w) == (pytest.approx(1.0, abs=0.01), pytest.approx(0.8, abs=0.01))


def test_read_0_after_0_pulse_counted(tmp_path):
    # an early output enable: q5 lifted to VDD at 23 ns and back to 0 at 23.5 ns, inside cycle 1
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, extra={5: bounce(23.0, VDD, 0.0)})
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    assert (f["q_transitions_max"], f["q_transitions_bit"], f["q_transitions_cycle"]) == (2, 5, 1)
    assert f["t_access_ns"] == pytest.approx(1.0, abs=0.01)


def test_read_0_after_0_pulse_high_at_end_fails(tmp_path):
    # q5 lifted at 28 ns and still high when cycle 1 ends at 30 ns (it falls at 30.5 ns)
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, extra={5: [(28.0, VDD), (30.5, 0.0)]})
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f
    assert "q5" in err and "cycle 1" in err and "stay" in err


@pytest.mark.parametrize("level, ok", [(0.15 * VDD, True), (0.25 * VDD, False)])
def test_read_0_after_0_end_level(tmp_path, level, ok):
    # q9 creeps to LEVEL at 27 ns and holds it past cycle 1's end (back to 0 at 30.5 ns): the
    # bound is 0.2 VDD, and neither level is a transition
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, extra={9: [(27.0, level), (30.5, 0.0)]})
    rc, f, err = run("access", tmp_path)
    if ok:
        assert rc == 0, err
        assert f["q_transitions_max"] == 1 and f["q_transitions_cycle"] == 0
    else:
        assert rc != 0 and not f and "q9" in err and "cycle 1" in err


@pytest.mark.parametrize("swap", [False, True])
def test_read_0_after_0_worst_either_order(tmp_path, swap):
    # q2 pulses in cycle 1 twice (4 transitions) or once (2); q11 bounces in cycle 3 once (3) or
    # twice (5)
    na, nb = (1, 2) if swap else (2, 1)
    access_file(tmp_path, [1.0] * 16, [0.8] * 16,
                extra={2: bounce(22.0, VDD, 0.0, na), 11: bounce(42.0, 0.0, VDD, nb)})
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    want = (5, 11, 3) if swap else (4, 2, 1)
    assert (f["q_transitions_max"], f["q_transitions_bit"], f["q_transitions_cycle"]) == want


def test_three_cycle_waveforms_fail(tmp_path):
    # the bench before the read of 0 after 0: three CLK rises of four
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, ncyc=3)
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f and "3 CLK" in err and "4 cycles" in err


def test_read_0_after_0_garbled_sample_fails(tmp_path):
    # q7 garbled to 'nan' in cycle 1 only
    access_file(tmp_path, [1.0] * 16, [0.8] * 16)
    p = tmp_path / "acc.txt"
    lines = p.read_text().splitlines()
    col = lines[0].split().index("q7")
    row = lines[2500].split()
    row[col] = "nan"
    lines[2500] = " ".join(row)
    p.write_text("\n".join(lines) + "\n")
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f


def test_enable_time_known_answer(tmp_path):
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, qlen_ns=(0.7, 0.6, 0.9))
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    assert f["t_enable_ns"] == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("late", [0, 2])
def test_enable_time_latest_either_cycle(tmp_path, late):
    d = [0.7, 0.7, 0.7]
    d[late] = 1.6
    d[2 - late] = 1.1
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, qlen_ns=tuple(d))
    rc, f, err = run("access", tmp_path)
    assert rc == 0, err
    assert f["t_enable_ns"] == pytest.approx(1.6, abs=0.01)


def test_enable_that_never_falls_fails(tmp_path):
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, qlen_ns=(0.7, None, 0.7))
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f and "QLEN" in err


def test_enable_missing_vector_fails(tmp_path):
    access_file(tmp_path, [1.0] * 16, [0.8] * 16, qlen=False)
    rc, f, err = run("access", tmp_path)
    assert rc != 0 and not f and "qlen" in err
