#!/usr/bin/env python3
"""Figures of the retention bench."""
import os
import sys

import numpy as np

from meas import retention_plan as plan
from meas.leakage import mean_delivered
from meas.waves import (WaveError, clock_rises, crossings, first_crossing, fmt, need, read_wrdata,
                        run_dir, value_at)

BITS = 256
HOLD_TOL = 1e-3       # V: the hold is where VDDA sits this close to its least value, VDD off
VDD_OFF = 0.01        # V
SEP_FRAC = 0.5        # a kept cell's |Q - QB|, at least this share of VDDA


def held_interval(t, vdda, vdd):
    """(start, stop) of the hold: VDDA within HOLD_TOL of its least value, with VDD off."""
    vret = float(np.min(vdda))
    m = (vdda <= vret + HOLD_TOL) & (vdd < VDD_OFF)
    if not np.any(m):
        raise WaveError("VDD is never off while VDDA is at its least value")
    idx = np.nonzero(m)[0]
    if np.any(np.diff(idx) != 1):
        raise WaveError("the hold is not one interval")
    start, stop = float(t[idx[0]]), float(t[idx[-1]])
    if stop - start < 1e-6:
        raise WaveError(f"the hold lasts {1e9 * (stop - start):.0f} ns, less than 1 us")
    return start, stop, vret


def cells_right(w, t_at, expect):
    """{(row, col): right} at time t_at against the words expect; right needs Q and QB on the right
    sides and at least SEP_FRAC of VDDA apart. Also returns the least |Q - QB|."""
    t = need(w, "time")
    vdda = value_at(t, need(w, "vdda"), t_at)
    out, least = {}, np.inf
    for r in range(16):
        for c in range(16):
            q = value_at(t, need(w, f"xm.xarr.q{r}_{c}"), t_at)
            qb = value_at(t, need(w, f"xm.xarr.qb{r}_{c}"), t_at)
            bit = (expect[r] >> c) & 1
            sep = (q - qb) if bit else (qb - q)
            out[r, c] = sep >= SEP_FRAC * vdda
            least = min(least, abs(q - qb))
    return out, least


def retention(w):
    t = need(w, "time")
    vdd, vdda = need(w, "vdd"), need(w, "vdda")
    v_op = float(np.max(vdd))
    if not v_op > 0.5:
        raise WaveError(f"VDD never exceeds {v_op:.3g} V")
    h0, h1, vret = held_interval(t, vdda, vdd)
    rises = clock_rises(t, need(w, "clk"), v_op)
    if len(rises) != 1 + plan.N_EXIT:
        raise WaveError(f"{len(rises)} CLK rises, the plan has {1 + plan.N_EXIT}")
    if not rises[0] < h0 < h1 < rises[1]:
        raise WaveError("the hold does not lie between the entry's cycle and the exit's")
    exit_rises = rises[1:]
    slp_fall = [x for x in crossings(t, need(w, "slp"), 0.5 * v_op, "fall") if x > h1]
    if len(slp_fall) != 1:
        raise WaveError(f"SLP falls {len(slp_fall)} times after the hold, the plan has 1")
    first = exit_rises[plan.FIRST_ACCESS]
    slp_rise = [x for x in crossings(t, need(w, "slp"), 0.5 * v_op, "rise") if x < h0]
    if len(slp_rise) != 1:
        raise WaveError(f"SLP rises {len(slp_rise)} times before the hold, the plan has 1")
    slpc = need(w, "xm.slpc")
    slpc_up = first_crossing(t, slpc, 0.9 * v_op, "rise", slp_rise[0], h0)
    slpc_down = first_crossing(t, slpc, 0.1 * v_op, "fall", slp_fall[0], first)
    if slpc_up is None or slpc_down is None:
        raise WaveError("SLPC does not follow SLP")

    kept_hold, sep_hold = cells_right(w, h1, plan.words())
    kept_exit, _ = cells_right(w, first - 1e-9, plan.words())
    kept_end, _ = cells_right(w, float(t[-1]), plan.final_words())
    kept = sum(kept_hold[k] and kept_exit[k] and kept_end[k] for k in kept_hold)

    reads_ok = 0
    for k, addr, word in plan.expected_reads():
        end = exit_rises[k + 1] if k + 1 < len(exit_rises) else float(t[-1])
        got = 0
        for b in range(16):
            v = value_at(t, need(w, f"q{b}"), end - 0.05e-9)
            got |= int(v > 0.5 * v_op) << b
        reads_ok += int(got == word)

    w0, wm = h1 - 0.25 * (h1 - h0), h1 - 0.125 * (h1 - h0)
    i_vdda = mean_delivered(t, need(w, "vvdda#branch"), w0, h1)
    i_vdd = mean_delivered(t, need(w, "vvdd#branch"), w0, h1)

    def total(a, b):
        return (mean_delivered(t, need(w, "vvdda#branch"), a, b)
                + max(mean_delivered(t, need(w, "vvdd#branch"), a, b), 0.0))
    late, early = total(wm, h1), total(w0, wm)
    off = (vdd < VDD_OFF)
    hold = (t >= h0) & (t <= h1)

    def highest(names, where):
        return max(float(np.max(need(w, n)[where])) for n in names)
    sos = [f"xm.xsa{c}.so" for c in range(16)]
    wl_max = highest([f"xm.{n}{r}" for n in ("wwl", "rwl") for r in range(16)], hold)
    return {
        # every cell right at the hold's end, before the first access and at the end, and the four
        # reads after exit right
        "retention_ok": int(kept == BITS and reads_ok == len(plan.expected_reads())),
        "cells_kept": kept,
        "reads_ok": reads_ok,
        # over the hold's last quarter; VDD (at 0 V) counted only where it delivers. Signed: cold,
        # the nodes still settling from the ramps can return more charge to VDDA than the cells draw
        "iret_pa_per_bit": (i_vdda + max(i_vdd, 0.0)) / BITS * 1e12,
        "iret_vdda_pa_per_bit": i_vdda / BITS * 1e12,
        "iret_vdd_pa": i_vdd * 1e12,
        # the window's second half against its first
        "iret_drift_pct": 100.0 * (late - early) / late,
        "vret_mv": vret * 1e3,
        "hold_sep_min_mv": sep_hold * 1e3,
        "ret_wl_max_mv": wl_max * 1e3,
        # nodes that meet a p+ drain in an n-well on VDD: over the hold, and over all the time VDD is
        # off (VDDA's ramps included)
        "ret_so_max_mv": highest(sos, hold) * 1e3,
        "ret_pchb_max_mv": highest(["xm.pchb"], hold) * 1e3,
        "ret_so_peak_mv": highest(sos, off) * 1e3,
        "ret_pchb_peak_mv": highest(["xm.pchb"], off) * 1e3,
        # SLP's fall to the first access's CLK rise; SLP to SLPC (the clamps' gate) at 90% and 10%
        "t_wake_ns": (first - slp_fall[0]) * 1e9,
        "slpc_on_ns": (slpc_up - slp_rise[0]) * 1e9,
        "slpc_off_ns": (slpc_down - slp_fall[0]) * 1e9,
    }


def main():
    try:
        w = read_wrdata(os.path.join(run_dir(), "ret.txt"))
        lines = [fmt(k, v) for k, v in retention(w).items()]
    except WaveError as e:
        sys.stderr.write(f"retention: {e}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
