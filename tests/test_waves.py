"""Tests of meas/waves.py, the waveform reader, crossing times and transition counts that the
measurements use."""
import math

import numpy as np
import pytest

from meas.waves import (WaveError, clock_rises, crossings, first_crossing, fmt, integrate,
                        last_crossing, most_transitions, need, peak, read_wrdata, transitions,
                        value_at)


def test_read_wrdata_names_and_values(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(a) xm.B vvdd#branch\n0 0 1 -1e-3\n1e-9 1 2 -2e-3\n")
    w = read_wrdata(str(p))
    assert list(w) == ["time", "v(a)", "xm.b", "vvdd#branch"]
    assert need(w, "XM.B")[1] == 2.0
    with pytest.raises(WaveError):
        need(w, "nosuch")


@pytest.mark.parametrize("text", ["", "time a\n0 1\n1e-9 x\n", "time a\n0 1 2\n", "a b\n0 1\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(WaveError):
        read_wrdata(str(p))


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(str(tmp_path / "none.txt"))


def test_crossings_edges_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 3.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    assert first_crossing(t, v, 0.25, "rise", 1.0) == pytest.approx(3.25)
    assert last_crossing(t, v, 0.25, "rise", 0.0, 3.0) == pytest.approx(0.25)
    assert first_crossing(t, v, 0.25, "fall", 3.0) is None
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "both")


def test_value_peak_integrate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert value_at(t, v, 0.5) == pytest.approx(1.0)
    with pytest.raises(WaveError):
        value_at(t, v, 3.0)
    assert peak(t, v, 0.0, 2.0) == pytest.approx(2.0)
    assert integrate(t, v, 0.0, 2.0) == pytest.approx(2.0)
    assert integrate(t, v, 0.5, 1.0) == pytest.approx(0.75)
    with pytest.raises(WaveError):
        integrate(t, v, 1.0, 3.0)


def test_fmt_refuses_no_value():
    assert fmt("x", 1.5) == "x = 1.5"
    for bad in (None, math.nan, math.inf):
        with pytest.raises(WaveError):
            fmt("x", bad)


def test_clock_rises_skip_the_start_up_wobble():
    # a driver started from its initial conditions lifts CLK to 0.52 VDD for 0.2 ns at the start,
    # then two real edges at 10 and 30 ns
    t = np.arange(0, 40.0, 0.01) * 1e-9
    v = 1.0
    clk = np.interp(t * 1e9, [0, 0.01, 0.2, 0.3, 9.95, 10.05, 14.95, 15.05, 29.95, 30.05, 40],
                    [0, 0.52, 0.52, 0, 0, v, v, 0, 0, v, v])
    r = clock_rises(t, clk, v)
    assert len(r) == 2
    assert r[0] == pytest.approx(10e-9, abs=1e-12) and r[1] == pytest.approx(30e-9, abs=1e-12)
    # every 50% crossing, the wobble included
    assert len(crossings(t, clk, 0.5 * v, "rise")) == 3
    # an edge too close to the end to show it stands high is not taken
    assert len(clock_rises(t[:3006], clk[:3006], v)) == 1


# transitions: a 1 V supply, 1 ps samples over 10 ns, unless a test says otherwise
T = np.arange(0, 10.0, 0.001) * 1e-9


def pwl(pts):
    ns, v = zip(*pts)
    return np.interp(T * 1e9, ns, v)


@pytest.mark.parametrize("pts, count", [
    ([(0, 0.0)], 0),
    ([(0, 1.0)], 0),
    ([(0, 0.0), (2, 0.0), (2.1, 1.0)], 1),
    ([(0, 1.0), (2, 1.0), (2.1, 0.0)], 1),
    ([(0, 0.0), (2, 0.0), (2.1, 1.0), (3, 1.0), (3.1, 0.0)], 2),
    ([(0, 1.0), (2, 1.0), (2.1, 0.0), (3, 0.0), (3.1, 1.0)], 2),
    ([(0, 0.0), (2, 0.0), (2.1, 1.0), (3, 1.0), (3.1, 0.0), (4, 0.0), (4.1, 1.0), (5, 1.0),
      (5.1, 0.0)], 4),
    # a pulse to 0.55 VDD, inside the band: none; to 0.65: up and back
    ([(0, 0.0), (2, 0.0), (2.1, 0.55), (3, 0.55), (3.1, 0.0)], 0),
    ([(0, 0.0), (2, 0.0), (2.1, 0.65), (3, 0.65), (3.1, 0.0)], 2),
    # a dip from 1 to 0.45 VDD: none
    ([(0, 1.0), (2, 1.0), (2.1, 0.45), (3, 0.45), (3.1, 1.0)], 0),
    # up past 0.6, back only to 0.45: one (it never reached the low level again)
    ([(0, 0.0), (2, 0.0), (2.1, 1.0), (3, 1.0), (3.1, 0.45)], 1),
    # the level at the start is the side of VDD/2: from 0.55 down to 0 is one, up to 1 none
    ([(0, 0.55), (2, 0.55), (2.1, 0.0)], 1),
    ([(0, 0.55), (2, 0.55), (2.1, 1.0)], 0),
    ([(0, 0.45), (2, 0.45), (2.1, 1.0)], 1),
])
def test_transitions_known_answers(pts, count):
    assert transitions(T, pwl(pts), 1.0, 0.0, T[-1]) == count


def test_transitions_scale_with_vdd():
    # the band is a fraction of VDD: 0.65 V at VDD = 1.2 V stays inside it (0.48 to 0.72 V)
    v = pwl([(0, 0.0), (2, 0.0), (2.1, 0.65), (3, 0.65), (3.1, 0.0)])
    assert transitions(T, v, 1.0, 0.0, T[-1]) == 2
    assert transitions(T, v, 1.2, 0.0, T[-1]) == 0


def test_transitions_slow_ramp_with_noise_once():
    # 0 to 1 V over 8 ns with +-0.08 V of noise: 50% crossed many times, one transition
    rng = np.random.default_rng(7)
    v = pwl([(0, 0.0), (1, 0.0), (9, 1.0)]) + rng.uniform(-0.08, 0.08, len(T))
    assert len(crossings(T, v, 0.5, "rise")) > 5
    assert transitions(T, v, 1.0, 0.0, T[-1]) == 1
    assert transitions(T, v[::-1].copy(), 1.0, 0.0, T[-1]) == 1


def test_transitions_only_inside_the_window():
    v = pwl([(0, 0.0), (2, 0.0), (2.1, 1.0), (3, 1.0), (3.1, 0.0), (6, 0.0), (6.1, 1.0)])
    assert transitions(T, v, 1.0, 0.0, 5e-9) == 2
    assert transitions(T, v, 1.0, 2.5e-9, 5e-9) == 1
    assert transitions(T, v, 1.0, 5e-9, T[-1]) == 1
    # ends between samples: a pulse fully inside a 0.2 ns window of three coarse samples
    tc = np.array([0.0, 1.0, 1.05, 1.1, 2.0]) * 1e-9
    vc = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    assert transitions(tc, vc, 1.0, 0.95e-9, 1.15e-9) == 2
    assert transitions(tc, vc, 1.0, 0.95e-9, 1.02e-9) == 0


@pytest.mark.parametrize("case", ["nan_v", "nan_t", "inf_v", "short", "lengths", "vdd0", "vdd_nan",
                                  "before", "after", "empty"])
def test_transitions_garbled_fails(case):
    t, v, vdd, start, stop = T.copy(), pwl([(0, 0.0), (5, 1.0)]), 1.0, 0.0, 9e-9
    if case == "nan_v":
        v[300] = math.nan
    elif case == "nan_t":
        t[300] = math.nan
    elif case == "inf_v":
        v[300] = math.inf
    elif case == "short":
        t, v, stop = t[:1], v[:1], 1.0
    elif case == "lengths":
        v = v[:-1]
    elif case == "vdd0":
        vdd = 0.0
    elif case == "vdd_nan":
        vdd = math.nan
    elif case == "before":
        start = -1e-9
    elif case == "after":
        stop = 11e-9
    elif case == "empty":
        start = stop
    with pytest.raises(WaveError):
        transitions(t, v, vdd, start, stop)


def waves_of(**cols):
    return {"time": T, **{k: pwl(p) for k, p in cols.items()}}


ONE = [(0, 0.0), (2, 0.0), (2.1, 1.0)]
TWO = [(0, 0.0), (2, 0.0), (2.1, 1.0), (3, 1.0), (3.1, 0.0)]
THREE = TWO + [(4, 0.0), (4.1, 1.0)]


@pytest.mark.parametrize("swap", [False, True])
def test_most_transitions_worst_bit_either_order(swap):
    w = waves_of(q0=ONE, q1=THREE if swap else TWO, q2=TWO if swap else THREE)
    n, name, cycle = most_transitions(w, 1.0, {0: (0.0, T[-1])}, ["q0", "q1", "q2"])
    assert (n, name, cycle) == (3, "q1" if swap else "q2", 0)


@pytest.mark.parametrize("swap", [False, True])
def test_most_transitions_worst_cycle_either_order(swap):
    # q0: one pulse in the first half, two in the second (or the reverse)
    a = [(0, 0.0), (1, 0.0), (1.1, 1.0), (1.5, 1.0), (1.6, 0.0)]
    b = [(2, 0.0), (2.1, 1.0), (2.5, 1.0), (2.6, 0.0), (3, 0.0), (3.1, 1.0), (3.5, 1.0), (3.6, 0.0)]
    first, second = (b, a) if swap else (a, b)
    pts = first + [(p[0] + 5, p[1]) for p in second]
    w = waves_of(q0=pts, q1=ONE)
    n, name, cycle = most_transitions(w, 1.0, {3: (0.0, 5e-9), 4: (5e-9, T[-1])}, ["q0", "q1"])
    assert (n, name, cycle) == (4, "q0", 3 if swap else 4)


def test_most_transitions_first_among_equals():
    w = waves_of(q0=ONE, q1=TWO, q2=TWO)
    assert most_transitions(w, 1.0, {2: (5e-9, T[-1]), 1: (0.0, 5e-9)}, ["q0", "q1", "q2"]) \
        == (2, "q1", 1)
    # none moves: zero, a figure from data that is there
    w = waves_of(q0=[(0, 0.0)], q1=[(0, 1.0)])
    assert most_transitions(w, 1.0, {0: (0.0, T[-1])}, ["q0", "q1"]) == (0, "q0", 0)


def test_most_transitions_missing_input_fails():
    w = waves_of(q0=ONE, q1=TWO)
    with pytest.raises(WaveError, match="q2"):
        most_transitions(w, 1.0, {0: (0.0, T[-1])}, ["q0", "q1", "q2"])
    with pytest.raises(WaveError):
        most_transitions(w, 1.0, {}, ["q0", "q1"])
    with pytest.raises(WaveError):
        most_transitions(w, 1.0, {0: (0.0, T[-1])}, [])
    w["q1"][10] = math.nan
    with pytest.raises(WaveError):
        most_transitions(w, 1.0, {0: (0.0, T[-1])}, ["q0", "q1"])
