"""Tests of meas/write.py on synthetic waveforms with known answers.

Every edge is a 0.1 ns linear ramp starting at the time given (tests/waveio.py), so on a 1.2 V
supply a rising word line passes 50% 0.05 ns after its start and a falling one passes 50% after
0.05 ns and 10% after 0.09 ns; the storage nodes S15 and SB15 ramp in opposite directions over the
same 0.1 ns, so they cross 0.05 ns after the flip's start. Nominal run (times in ns):
  write 0: WWL15 up at 2.0, down at 11.0; DL low; S15/SB15 flip from 1 to 0 at 2.30
  write 1: WWL15 up at 22.0, down at 31.0; DL high from 15.0; flip from 0 to 1 at 22.45
  data end 34.0
so t_flip0 = 0.30, t_flip1 = 0.45, widths 9.0 and margins 8.70 and 8.55 ns.
"""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from waveio import VDD, ramp_wave, run, write  # noqa: E402
from netlist_text import device_size  # noqa: E402

STEP = 5e-12


def waves(up=(2.0, 22.0), down=(11.0, 31.0), flips=(2.30, 22.45), d_change=15.0, end=34.0,
          extra=None, revert=None, vdd_wave=None):
    """{name: array} of a synthetic run; flips[k] None leaves write k's cell unflipped; revert =
    (k, time) sends write k's cell back at that time; extra = (up, down) adds a third pulse."""
    t = np.arange(0.0, end * 1e-9 + STEP / 2, STEP)
    pulses = [(up[0], 1.0), (down[0], 0.0), (up[1], 1.0), (down[1], 0.0)]
    if extra:
        pulses += [(extra[0], 1.0), (extra[1], 0.0)]
    wwl = ramp_wave(t, [(a, VDD * b) for a, b in sorted(pulses)], 0.0)
    s_ev = []                     # S15: holds 1, written 0 by write 0, 1 by write 1
    if flips[0] is not None:
        s_ev.append((flips[0], 0.0))
    if flips[1] is not None:
        s_ev.append((flips[1], VDD))
    if revert:
        k, tr = revert
        s_ev.append((tr, VDD if k == 0 else 0.0))
    s_ev.sort()
    s = ramp_wave(t, s_ev, VDD)
    sb = VDD - s
    dl = ramp_wave(t, [(d_change, VDD)], 0.0)
    vdd = np.full_like(t, VDD) if vdd_wave is None else vdd_wave(t)
    return {"time": t, "vdd": vdd, "wwl15": wwl, "s15": s, "sb15": sb, "dl": dl,
            "wden": wwl.copy(), "wbl": np.full_like(t, VDD), "wblb": np.full_like(t, VDD)}


def measure(tmp_path, cols):
    write(os.path.join(tmp_path, "write.txt"), cols)
    return run("write", tmp_path)


def ok(tmp_path, **kw):
    rc, figs, err = measure(tmp_path, waves(**kw))
    assert rc == 0, err
    return figs


def test_nominal_known_answers(tmp_path):
    f = ok(tmp_path)
    assert f["write_ok"] == 1
    assert f["t_flip0_ns"] == pytest.approx(0.30, abs=2e-3)
    assert f["t_flip1_ns"] == pytest.approx(0.45, abs=2e-3)
    assert f["t_flip_ns"] == pytest.approx(0.45, abs=2e-3)
    assert f["wwl_width_ns"] == pytest.approx(9.0, abs=2e-3)
    assert f["write_margin_ns"] == pytest.approx(8.55, abs=2e-3)


@pytest.mark.parametrize("flips, slow, margin", [((2.30, 22.45), 0.45, 8.55),
                                                  ((2.45, 22.30), 0.45, 8.55)])
def test_slower_polarity_either_order(tmp_path, flips, slow, margin):
    f = ok(tmp_path, flips=flips)
    assert f["t_flip_ns"] == pytest.approx(slow, abs=2e-3)
    assert f["write_margin_ns"] == pytest.approx(margin, abs=2e-3)
    assert f["t_flip0_ns"] == pytest.approx(flips[0] + 0.05 - 2.05, abs=2e-3)
    assert f["t_flip1_ns"] == pytest.approx(flips[1] + 0.05 - 22.05, abs=2e-3)


@pytest.mark.parametrize("down, margin, width", [((6.0, 31.0), 3.70, 4.0),
                                                 ((11.0, 25.0), 2.55, 3.0)])
def test_shorter_pulse_sets_the_margin_either_order(tmp_path, down, margin, width):
    # the faster flip (write 0) in the shorter pulse, or the slower one: the least margin wins
    f = ok(tmp_path, down=down)
    assert f["write_margin_ns"] == pytest.approx(margin, abs=2e-3)
    assert f["wwl_width_ns"] == pytest.approx(width, abs=2e-3)
    assert f["t_flip_ns"] == pytest.approx(0.45, abs=2e-3)


def test_flip_after_the_pulse_is_a_negative_margin(tmp_path):
    # write 1's pulse falls through 50% at 22.55; the nodes cross at 22.75: margin -0.20 ns, and
    # the cell still ends holding its data
    f = ok(tmp_path, down=(11.0, 22.5), flips=(2.30, 22.70))
    assert f["write_margin_ns"] == pytest.approx(-0.20, abs=2e-3)
    assert f["t_flip_ns"] == pytest.approx(0.70, abs=2e-3)
    assert f["write_ok"] == 1


def test_write_that_reverts_is_not_ok(tmp_path):
    # write 1 flips in the pulse, then falls back to 0 after the word line is gone
    f = ok(tmp_path, revert=(1, 32.0))
    assert f["write_ok"] == 0
    assert f["t_flip1_ns"] == pytest.approx(0.45, abs=2e-3)
    assert f["write_margin_ns"] == pytest.approx(8.55, abs=2e-3)


def test_write_that_never_flips_prints_no_time(tmp_path):
    rc, figs, err = measure(tmp_path, waves(flips=(2.30, None)))
    assert rc == 1
    assert figs == {"write_ok": 0}
    assert "never crossed" in err and "writing 1" in err


def test_missing_file(tmp_path):
    rc, figs, err = run("write", tmp_path)
    assert rc == 1 and figs == {}
    assert "no waveform file" in err


def test_missing_vector(tmp_path):
    cols = waves()
    del cols["sb15"]
    rc, figs, err = measure(tmp_path, cols)
    assert rc == 1 and figs == {}
    assert "sb15" in err


def test_garbled_file(tmp_path):
    cols = waves()
    write(os.path.join(tmp_path, "write.txt"), cols)
    p = os.path.join(tmp_path, "write.txt")
    lines = open(p).read().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    open(p, "w").write("\n".join(lines) + "\n")
    rc, figs, err = run("write", tmp_path)
    assert rc == 1 and figs == {}
    assert "not a number" in err


def test_third_pulse_refused(tmp_path):
    rc, figs, err = measure(tmp_path, waves(extra=(32.0, 32.5), end=36.0))
    assert rc == 1 and figs == {}
    assert "3 times" in err


def test_data_ending_at_the_fall_refused(tmp_path):
    rc, figs, err = measure(tmp_path, waves(end=31.5))
    assert rc == 1 and figs == {}
    assert "data end" in err


def test_same_polarity_twice_refused(tmp_path):
    # DL never rises: the second write writes 0 again
    rc, figs, err = measure(tmp_path, waves(d_change=40.0, flips=(2.30, None)))
    assert rc == 1 and figs == {}
    assert "one 0 and one 1" in err


def test_unsteady_supply_refused(tmp_path):
    rc, figs, err = measure(tmp_path, waves(vdd_wave=lambda t: VDD * (1 - 0.2 * (t > 20e-9))))
    assert rc == 1 and figs == {}
    assert "steady" in err


def test_bench_row_load_matches_the_bitcell():
    # benches/write.sp loads WWL15 with kit devices sized as the cell's write access devices
    cell = open(os.path.join(ROOT, "cells", "dactyl_bitcell.sp")).read()
    bench = open(os.path.join(ROOT, "benches", "write.sp")).read()
    pg = device_size(cell, "XPGL")
    assert device_size(cell, "XPGR") == pg
    assert device_size(bench, "XPGLO") == pg
    assert device_size(bench, "XPGHI") == pg
