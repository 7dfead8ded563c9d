"""Tests of meas/access_req.py: the access time of a column read and the read current that meets
the access row."""
import math

import numpy as np
import pytest

from meas.access_req import access_time, analyse, read_steps, required_current
from meas.waves import WaveError
from tests.waveio import ramp_wave, write

VDD = 0.9
T = np.arange(0, 42e-9, 10e-12)


def column_waves(t_q_ns, t_so_ns=None, rbl_at_so=0.2):
    """CLK rises at 2 and 22 ns (falls at 12 and 32); Q falls t_q_ns after the second rise (none
    when None); SO rises at t_so_ns after it, when RBL is at rbl_at_so VDD."""
    clk = ramp_wave(T, [(2, VDD), (12, 0), (22, VDD), (32, 0)], 0.0)
    q = ramp_wave(T, [] if t_q_ns is None else [(22 + t_q_ns, 0.0)], VDD)
    so_t = t_q_ns - 0.5 if t_so_ns is None and t_q_ns is not None else t_so_ns
    so = ramp_wave(T, [] if so_t is None else [(22 + so_t, VDD)], 0.0)
    # RBL falls linearly from VDD from 22.5 ns so that it passes rbl_at_so VDD at SO's crossing
    rbl = np.full_like(T, VDD)
    if so_t is not None:
        t_cross = (22.05 + so_t) * 1e-9
        slope = VDD * (1 - rbl_at_so) / (t_cross - 22.5e-9)
        rbl = np.where(T > 22.5e-9, np.maximum(VDD - slope * (T - 22.5e-9), 0.0), VDD)
    return {"time": T, "v(clk_p)": clk, "v(rwl15)": clk, "v(rbl)": rbl, "v(xsa.so)": so, "v(q)": q}


def test_access_time_known():
    t, v = access_time(column_waves(3.0, rbl_at_so=0.25))
    assert t == pytest.approx(3.0e-9, abs=5e-12)
    assert v == pytest.approx(0.25 * VDD, abs=0.01)


def test_access_time_read_fails():
    t, v = access_time(column_waves(None))
    assert t is None and v is None


def test_access_time_ignores_first_cycle():
    # a Q edge in the first cycle is not the read of the second
    w = column_waves(None)
    w["v(q)"] = ramp_wave(T, [(4, 0.0), (14, VDD)], VDD)
    t, _ = access_time(w)
    assert t is None


def test_access_time_missing_vector():
    w = column_waves(3.0)
    del w["v(xsa.so)"]
    with pytest.raises(WaveError, match="xsa.so"):
        access_time(w)


def test_required_current_interpolates():
    # t: 3, 5, 7 ns; I: 20, 8, 4 uA. 6 ns lies halfway from D=0.2 to D=0.25
    pts = [(0.0, 20e-6, 3e-9), (0.2, 8e-6, 5e-9), (0.25, 4e-6, 7e-9)]
    d, i = required_current(pts, 6e-9)
    assert d == pytest.approx(0.225)
    assert i == pytest.approx(math.sqrt(8e-6 * 4e-6))  # halfway in ln I


def test_required_current_order_of_points_does_not_matter():
    pts = [(0.25, 4e-6, 7e-9), (0.0, 20e-6, 3e-9), (0.2, 8e-6, 5e-9)]
    assert required_current(pts, 6e-9) == required_current(sorted(pts), 6e-9)


def test_required_current_refusals():
    with pytest.raises(WaveError, match="already misses"):
        required_current([(0.0, 20e-6, 7e-9), (0.1, 10e-6, 8e-9)], 6e-9)
    with pytest.raises(WaveError, match="extend the sweep"):
        required_current([(0.0, 20e-6, 3e-9), (0.1, 10e-6, 4e-9)], 6e-9)
    with pytest.raises(WaveError, match="refine the sweep"):
        required_current([(0.0, 20e-6, 3e-9), (0.1, 10e-6, None)], 6e-9)


def test_read_steps():
    log = "Circuit\nareq.step 0 2.0E-05\nareq.step 0.12 1.0E-05\nother line\n"
    assert read_steps(log) == {0.0: 2e-5, 0.12: 1e-5}
    with pytest.raises(WaveError, match="garbled"):
        read_steps(log + "areq.step 0.2 nan-ish\n")
    with pytest.raises(WaveError, match="twice"):
        read_steps(log + "areq.step 0.12 1.0E-05\n")
    with pytest.raises(WaveError, match="positive"):
        read_steps(log + "areq.step 0.3 -1e-6\n")
    with pytest.raises(WaveError, match="step lines"):
        read_steps("nothing here\n")


def test_analyse_run_folder(tmp_path):
    steps = [(0, 20e-6, 3.0), (0.2, 8e-6, 5.0), (0.25, 4e-6, 7.0)]
    log = ""
    for d, i, tq in steps:
        write(tmp_path / f"areq_{d:g}", column_waves(tq, rbl_at_so=0.2))
        log += f"areq.step {d:g} {i:.6e}\n"
    f = analyse(str(tmp_path), log, 6e-9)
    assert f["i_nom_ua"] == pytest.approx(20.0)
    assert f["t_nom_ns"] == pytest.approx(3.0, abs=0.01)
    assert f["rbl_trip_vdd"] == pytest.approx(0.2, abs=0.02)
    assert f["d_req_mv"] == pytest.approx(225, abs=1)
    assert f["i_req_ua"] == pytest.approx(math.sqrt(32), rel=0.01)


def test_analyse_missing_file(tmp_path):
    write(tmp_path / "areq_0", column_waves(3.0))
    with pytest.raises(WaveError, match="no waveform file"):
        analyse(str(tmp_path), "areq.step 0 2e-5\nareq.step 0.2 8e-6\n", 6e-9)
