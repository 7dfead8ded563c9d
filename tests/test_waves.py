"""Tests of meas/waves.py, the waveform reader and crossing times that every measurement uses."""
import math

import numpy as np
import pytest

from meas.waves import (WaveError, crossings, first_crossing, fmt, integrate, last_crossing, need,
                        peak, read_wrdata, value_at)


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
