"""Tests of meas/waves.py, the waveform reader and crossing times that every measurement uses."""
import math

import numpy as np
import pytest

from meas.waves import (WaveError, clock_rises, crossings, first_crossing, fmt, integrate,
                        last_crossing, need, peak, read_wrdata, value_at)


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
