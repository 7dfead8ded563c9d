"""Tests of meas/ordering.py on synthetic waveforms with known answers.

Every edge is a 0.1 ns linear ramp starting at the time given (tests/waveio.py): a rising edge
passes 10% of VDD 0.01 ns after its start and 90% after 0.09 ns, a falling one 90% after 0.01 ns
and 10% after 0.09 ns. Cycle k of the plan (write 15, read 15, write 0, read 0) starts with CLK's
50% rise at r = 2 + 10 k ns; times below are from r:
  PCHB up at 0.10 (90% at 0.19), down at 6.00 (90% at 6.01)
  the cycle's word line up at 0.50 (10% at 0.51), down at 5.50 (10% at 5.59)
  WDEN (write cycles) up at 0.30, down at 5.80 (90% at 5.81, 10% at 5.89)
so (1) = 0.51 - 0.19 = 0.32, (2) = 6.01 - 5.59 = 0.42, (3) = 5.81 - 5.59 = 0.22 and
(7) = 6.01 - 5.89 = 0.12 ns. A shift moves one edge of one cycle.
"""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
from waveio import VDD, ramp_wave, run, write  # noqa: E402
from meas.ordering import PLAN  # noqa: E402
from netlist_text import device_size  # noqa: E402

STEP = 5e-12
PER = 10.0
T1 = 2.0
NOMINAL = {"order1_pchb_wl_ns": 0.32, "order2_wl_pchb_ns": 0.42, "order3_wwl_wden_ns": 0.22,
           "order7_wden_pchb_ns": 0.12}


def waves(shift=None, extra=None, skip=(), ncyc=len(PLAN), end=None, vdd_wave=None):
    """{name: array}. shift: {(edge, cycle): ns}, edge one of pchb_up, pchb_down, wl_up, wl_down,
    wden_down; extra: {cycle: (line, up, down)} another word line's pulse (times from r); skip:
    cycles whose own word line stays low; ncyc: CLK pulses; end: data end in ns."""
    shift = shift or {}
    extra = extra or {}
    end = T1 + PER * (ncyc - 1) + 10.0 if end is None else end
    t = np.arange(0.0, end * 1e-9 + STEP / 2, STEP)
    sh = lambda key, k: shift.get((key, k), 0.0)  # noqa: E731
    ev = {n: [] for n in ["clk", "pchb", "wden"] + [f"wwl{r}" for r in range(16)]
          + [f"rwl{r}" for r in range(16)]}
    for k in range(ncyc):
        op, row = PLAN[k % len(PLAN)]
        r = T1 + PER * k
        ev["clk"] += [(r - 0.05, VDD), (r + 4.95, 0.0)]
        ev["pchb"] += [(r + 0.10 + sh("pchb_up", k), VDD), (r + 6.00 + sh("pchb_down", k), 0.0)]
        if k not in skip:
            own = f"{'w' if op == 'write' else 'r'}wl{row}"
            ev[own] += [(r + 0.50 + sh("wl_up", k), VDD), (r + 5.50 + sh("wl_down", k), 0.0)]
        if op == "write":
            ev["wden"] += [(r + 0.30, VDD), (r + 5.80 + sh("wden_down", k), 0.0)]
        if k in extra:
            line, a, b = extra[k]
            ev[line] += [(r + a, VDD), (r + b, 0.0)]
    cols = {"time": t, "vdec": np.full_like(t, VDD) if vdd_wave is None else vdd_wave(t)}
    for n, e in ev.items():
        cols[n] = ramp_wave(t, sorted(e), 0.0)
    return cols


def measure(tmp_path, cols):
    write(os.path.join(tmp_path, "ordering.txt"), cols)
    return run("ordering", tmp_path)


def ok(tmp_path, **kw):
    rc, figs, err = measure(tmp_path, waves(**kw))
    assert rc == 0, err
    return figs


def fails(tmp_path, cols, words):
    rc, figs, err = measure(tmp_path, cols)
    assert rc == 1 and figs == {}, (rc, figs)
    assert words in err, err


def test_nominal_known_answers(tmp_path):
    f = ok(tmp_path)
    assert set(f) == set(NOMINAL)
    for k, v in NOMINAL.items():
        assert f[k] == pytest.approx(v, abs=2e-3), k


def test_order7_negative_when_restore_leads_wden(tmp_path):
    # WDEN falls 0.4 ns later in cycle 2: it reaches 10% at 6.29, after PCHB's 90% fall at 6.01
    f = ok(tmp_path, shift={("wden_down", 2): 0.4})
    assert f["order7_wden_pchb_ns"] == pytest.approx(-0.28, abs=2e-3)
    assert f["order3_wwl_wden_ns"] == pytest.approx(0.22, abs=2e-3)


@pytest.mark.parametrize("first, last", [(0.15, 0.05), (0.05, 0.15)])
def test_order1_worst_cycle_first_or_last(tmp_path, first, last):
    f = ok(tmp_path, shift={("pchb_up", 0): first, ("pchb_up", 3): last})
    assert f["order1_pchb_wl_ns"] == pytest.approx(0.32 - max(first, last), abs=2e-3)


@pytest.mark.parametrize("first, last", [(0.30, 0.10), (0.10, 0.30)])
def test_order2_worst_cycle_first_or_last(tmp_path, first, last):
    # later word-line falls in a read cycle (1) and the last cycle (3)
    f = ok(tmp_path, shift={("wl_down", 1): first, ("wl_down", 3): last})
    assert f["order2_wl_pchb_ns"] == pytest.approx(0.42 - max(first, last), abs=2e-3)


@pytest.mark.parametrize("first, last", [(-0.20, -0.05), (-0.05, -0.20)])
def test_write_orderings_worst_write_first_or_last(tmp_path, first, last):
    # WDEN falls earlier in write cycle 0 or 2: (3) shrinks and (7) grows, each by its worst write
    f = ok(tmp_path, shift={("wden_down", 0): first, ("wden_down", 2): last})
    assert f["order3_wwl_wden_ns"] == pytest.approx(0.22 + min(first, last), abs=2e-3)
    assert f["order7_wden_pchb_ns"] == pytest.approx(0.12 - max(first, last), abs=2e-3)


def test_write_orderings_ignore_read_cycles(tmp_path):
    # a late word-line fall in read cycle 1 touches (2) but neither write ordering
    f = ok(tmp_path, shift={("wl_down", 1): 0.15})
    assert f["order2_wl_pchb_ns"] == pytest.approx(0.27, abs=2e-3)
    assert f["order3_wwl_wden_ns"] == pytest.approx(0.22, abs=2e-3)


def test_any_word_line_counts(tmp_path):
    # another word line rises early (10% at r+0.31) and falls late (10% at r+5.79) in read cycle 3
    f = ok(tmp_path, extra={3: ("rwl7", 0.30, 5.70)})
    assert f["order1_pchb_wl_ns"] == pytest.approx(0.12, abs=2e-3)
    assert f["order2_wl_pchb_ns"] == pytest.approx(0.22, abs=2e-3)


def test_other_write_word_line_holds_the_drivers(tmp_path):
    # in write cycle 2 a second write word line falls through 10% at r+5.74: (3) from it
    f = ok(tmp_path, extra={2: ("wwl9", 0.50, 5.65)})
    assert f["order3_wwl_wden_ns"] == pytest.approx(0.07, abs=2e-3)


def test_own_word_line_missing(tmp_path):
    fails(tmp_path, waves(skip=(1,)), "cycle 1")


def test_clock_count_refused(tmp_path):
    fails(tmp_path, waves(ncyc=3), "3 CLK rises")


def test_pchb_not_falling_in_last_cycle(tmp_path):
    # the data end before PCHB's last fall
    fails(tmp_path, waves(end=T1 + 3 * PER + 5.9), "PCHB did not fall")


def test_missing_file(tmp_path):
    rc, figs, err = run("ordering", tmp_path)
    assert rc == 1 and figs == {}
    assert "no waveform file" in err


def test_missing_vector(tmp_path):
    cols = waves()
    del cols["wden"]
    fails(tmp_path, cols, "wden")


def test_garbled_file(tmp_path):
    write(os.path.join(tmp_path, "ordering.txt"), waves())
    p = os.path.join(tmp_path, "ordering.txt")
    lines = open(p).read().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    open(p, "w").write("\n".join(lines) + "\n")
    rc, figs, err = run("ordering", tmp_path)
    assert rc == 1 and figs == {}
    assert "columns" in err


def test_unsteady_supply_refused(tmp_path):
    fails(tmp_path, waves(vdd_wave=lambda t: VDD * (1 - 0.3 * (t > 30e-9))), "steady")


def test_bench_row_load_matches_the_bitcell():
    # benches/ordering.sp loads each word line with kit devices sized as the cell's
    cell = open(os.path.join(ROOT, "cells", "dactyl_bitcell.sp")).read()
    bench = open(os.path.join(ROOT, "benches", "ordering.sp")).read()
    assert device_size(bench, "XPG0") == device_size(cell, "XPGL") == device_size(cell, "XPGR")
    assert device_size(bench, "XPG1") == device_size(cell, "XPGL")
    assert device_size(bench, "XRA") == device_size(cell, "XRA")
    assert device_size(bench, "XRD") == device_size(cell, "XRD")
