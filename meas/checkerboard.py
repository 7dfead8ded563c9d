#!/usr/bin/env python3
"""Score the checkerboard (architecture sections 2 and 5; design review R1 to R5, R9).

Post script of the checkerboard bench: reads $SIGNOFF_DIR/cb.txt (wrdata) and $SIGNOFF_DIR/time0.txt,
time1.txt (wall-clock seconds before and after the transient), and prints:

  bits_ok            bits of the ten scored reads that are right, where Q before the read held the
                     other value, the word's read word line rose alone in that cycle and its write
                     word line rose alone in its last write cycle (max 160)
  idle_ok            1 if every idle cycle (reset) raised no word line past 10% of VDD, else 0
  order1_pchb_wl_ns  PCHB past 90% (precharge off) before any word line passes 10%
  order2_wl_pchb_ns  every word line below 10% before PCHB falls past 90% (precharge on)
  order3_wwl_wden_ns write drivers (WDEN) on until the write word line is below 10%
  order4_wl_in_ns    latched AL and DL unchanged until every word line is below 10%
  order5_latch_rbl_ns output stages closed (QLE below 10% and QLEN above 90%, the later) before
                     a discharged RBL recovers past 0.4 VDD (below the sense trip, so the margin
                     is a conservative one)
  order6_pre_en_ns   predecode lines settled (within 10% of their rail) before the word-line
                     enable (WENB or RENB) starts to fall past 90%
  order7_wden_pchb_ns  after a write, restore turns on (PCHB falling past 90%) only after the write
                     drivers are off (WDEN below 10%) (design review R12)
  wden_lead_ns       in writes, WDEN's 50% rise ahead of the write word line's (R12: the drivers
                     pull a bit-line down before the row opens); the least, printed, not a row
  t_setup_pin_ns, t_hold_pin_ns   input timing as the macro's pins saw it (for the datasheet)
  sec_per_cycle      ngspice wall-clock time per macro cycle (R9)

Each margin is the worst (least) over the cycles it applies to, in ns. Any missing vector, file or
edge is an error (exit 1), never a default figure.
"""
import os
import sys

import numpy as np

from meas import checkerboard_plan as plan
from meas.waves import (WaveError, crossings, first_crossing, fmt, last_crossing, need, peak,
                  read_wrdata, run_dir, value_at)

# Vector names as the deck saves them (macro instance xm, row decoder xm.xdec).
WWL = [f"xm.wwl{r}" for r in range(16)]
RWL = [f"xm.rwl{r}" for r in range(16)]
QOUT = [f"q{c}" for c in range(16)]
RBL = [f"xm.rbl{c}" for c in range(16)]
LATCHED = [f"xm.al{i}" for i in range(4)] + [f"xm.dl{i}" for i in range(16)]
PREDEC = [f"xm.xdec.pan{i}" for i in range(4)] + [f"xm.xdec.pbn{i}" for i in range(4)]
PINS = ([f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)]
        + ["ce", "we", "rst_n"])
CLK, VDD = "clk", "vdd"
PCHB, WDEN, RCLK = "xm.pchb", "xm.wden", "xm.rclk"
QLE, QLEN = "xm.qle", "xm.qlen"
WENB, RENB = "xm.xdec.wenb", "xm.xdec.renb"
NS = 1e9


def logic(v, vdd):
    if v > 0.8 * vdd:
        return 1
    if v < 0.2 * vdd:
        return 0
    return None


def clock_edges(w, vdd, ncyc):
    t = need(w, "time")
    rises = crossings(t, need(w, CLK), 0.5 * vdd, "rise")
    if len(rises) != ncyc:
        raise WaveError(f"{len(rises)} CLK rising edges, the plan has {ncyc} cycles")
    falls = crossings(t, need(w, CLK), 0.5 * vdd, "fall")
    if len(falls) != ncyc:
        raise WaveError(f"{len(falls)} CLK falling edges, the plan has {ncyc} cycles")
    ends = np.append(rises[1:], t[-1])
    return rises, falls, ends


def wl_activity(w, t, start, stop, vdd):
    """Per cycle: list of (name, rose past 50%) for every word line that passed 10%."""
    act = []
    for name in WWL + RWL:
        p = peak(t, need(w, name), start, stop)
        if p > 0.1 * vdd:
            act.append((name, p > 0.5 * vdd))
    return act


def word_lines_alone(w, t, cyc, rises, ends, vdd):
    """Per cycle: True when only the cycle's own word line passed 10% and it rose past 50% (an
    idle cycle: when none passed 10%). Returns (alone, idle_ok)."""
    alone = []
    idle_ok = 1
    for k, c in enumerate(cyc):
        act = wl_activity(w, t, rises[k], ends[k], vdd)
        if c["op"] == "idle":
            alone.append(not act)
            if act:
                idle_ok = 0
            continue
        own = (WWL if c["op"] == "write" else RWL)[c["addr"]]
        alone.append(act == [(own, True)])
    return alone, idle_ok


def last_write(cyc, k):
    """Index of the last write before cycle k to the word that cycle k reads; an error if none."""
    writes = [j for j in range(k) if cyc[j]["op"] == "write" and cyc[j]["addr"] == cyc[k]["addr"]]
    if not writes:
        raise WaveError(f"cycle {k} reads word {cyc[k]['addr']}, never written")
    return writes[-1]


def supply(w):
    vdd = float(np.median(need(w, VDD)))
    if not vdd > 0.3:
        raise WaveError(f"VDD reads {vdd} V")
    return vdd


def score(w):
    cyc = plan.cycles()
    t = need(w, "time")
    vdd = supply(w)
    rises, falls, ends = clock_edges(w, vdd, len(cyc))
    alone, idle_ok = word_lines_alone(w, t, cyc, rises, ends, vdd)
    # bits
    bits_ok = 0
    for k, c in enumerate(cyc):
        if not c["scored"]:
            continue
        if not (alone[k] and alone[last_write(cyc, k)]):
            continue
        before_t = rises[k] - 0.05e-9
        after_t = ends[k] - 0.05e-9
        for b in range(16):
            want = (c["data"] >> b) & 1
            before = logic(value_at(t, need(w, QOUT[b]), before_t), vdd)
            after = logic(value_at(t, need(w, QOUT[b]), after_t), vdd)
            if after == want and before == 1 - want:
                bits_ok += 1
    return vdd, rises, falls, ends, bits_ok, idle_ok


def margins(w, vdd, rises, falls, ends):
    cyc = plan.cycles()
    t = need(w, "time")
    m = {k: [] for k in range(1, 8)}
    leads = []
    for k, c in enumerate(cyc):
        if c["op"] == "idle":
            continue
        s, e = rises[k], ends[k]
        lines = [n for n in WWL + RWL if peak(t, need(w, n), s, e) > 0.1 * vdd]
        if not lines:
            # a lost access: bits_ok counts it; no ordering is measurable in this cycle
            sys.stderr.write(f"checkerboard_meas: cycle {k}: no word line rose; no margins taken\n")
            continue
        up = min(first_crossing(t, need(w, n), 0.1 * vdd, "rise", s, e) for n in lines)
        downs = [last_crossing(t, need(w, n), 0.1 * vdd, "fall", s, e) for n in lines]
        if any(d is None for d in downs):
            raise WaveError(f"cycle {k}: a word line did not fall below 10% within the cycle")
        down = max(downs)
        # (1) precharge off (PCHB past 90%) before the first word line passes 10%
        p_off = first_crossing(t, need(w, PCHB), 0.9 * vdd, "rise", s - 1e-9, e)
        if p_off is None:
            raise WaveError(f"cycle {k}: PCHB did not rise")
        m[1].append(up - p_off)
        # (2) every word line below 10% before PCHB falls past 90% (precharge turning on)
        p_on = first_crossing(t, need(w, PCHB), 0.9 * vdd, "fall", max(p_off, up), e + 0.5e-9)
        if p_on is None:
            raise WaveError(f"cycle {k}: PCHB did not fall")
        m[2].append(p_on - down)
        # (3) WDEN on until every write word line that rose is below 10% (normally the cycle's
        # own; under a decoder fault another, which still must not see the drivers let go)
        if c["op"] == "write":
            wwl_downs = [d for n, d in zip(lines, downs) if n in WWL]
            if not wwl_downs:
                sys.stderr.write(f"checkerboard_meas: cycle {k}: a write raised no write word line; "
                                 "no write-driver margin taken\n")
            else:
                wl_down = max(wwl_downs)
                d_off = first_crossing(t, need(w, WDEN), 0.9 * vdd, "fall", s, e + 0.5e-9)
                if d_off is None:
                    raise WaveError(f"cycle {k}: WDEN did not fall")
                m[3].append(d_off - wl_down)
            d_on = first_crossing(t, need(w, WDEN), 0.5 * vdd, "rise", s - 1e-9, e)
            w_on = [first_crossing(t, need(w, n), 0.5 * vdd, "rise", s, e) for n in lines if n in WWL]
            w_on = [x for x in w_on if x is not None]
            if d_on is None or not w_on:
                raise WaveError(f"cycle {k}: WDEN or the write word line did not rise past 50%")
            leads.append(min(w_on) - d_on)
            # (7) restore on only after the write drivers are off
            d_low = first_crossing(t, need(w, WDEN), 0.1 * vdd, "fall", s, e + 0.5e-9)
            if d_low is None:
                raise WaveError(f"cycle {k}: WDEN did not fall below 10%")
            m[7].append(p_on - d_low)
        # (4) AL and DL unchanged until every word line is below 10%; the bench moves every input
        # in every cycle, so a cycle in which no latched input moves is an error, not a margin
        t_ref = up
        departs = []
        for n in LATCHED:
            v = need(w, n)
            ref = value_at(t, v, t_ref)
            if ref > 0.5 * vdd:
                dep = first_crossing(t, v, ref - 0.1 * vdd, "fall", t_ref, e + 0.5e-9)
            else:
                dep = first_crossing(t, v, ref + 0.1 * vdd, "rise", t_ref, e + 0.5e-9)
            if dep is not None:
                departs.append(dep)
        if not departs:
            raise WaveError(f"cycle {k}: no latched address or data input moved; ordering (4) "
                            "cannot be measured")
        m[4].append(min(departs) - down)
        # (5) output stages closed (QLE below 10%, QLEN above 90%) before a discharged RBL
        # recovers past 0.4 VDD
        if c["op"] == "read":
            e_off = first_crossing(t, need(w, QLE), 0.1 * vdd, "fall", s, e + 0.5e-9)
            n_off = first_crossing(t, need(w, QLEN), 0.9 * vdd, "rise", s, e + 0.5e-9)
            if e_off is None or n_off is None:
                raise WaveError(f"cycle {k}: QLE did not fall or QLEN did not rise")
            r_off = max(e_off, n_off)
            for n in RBL:
                v = need(w, n)
                sel = (t >= s) & (t < e)
                if np.min(v[sel]) < 0.4 * vdd:
                    tmin = float(t[sel][np.argmin(v[sel])])
                    rec = first_crossing(t, v, 0.4 * vdd, "rise", tmin, e + 2e-9)
                    if rec is None:
                        raise WaveError(f"cycle {k}: {n} did not recover")
                    m[5].append(rec - r_off)
        # (6) predecode lines settled before the word-line enable starts
        en = WENB if c["op"] == "write" else RENB
        t_en = first_crossing(t, need(w, en), 0.9 * vdd, "fall", s - 1e-9, e)
        if t_en is None:
            raise WaveError(f"cycle {k}: {en} did not fall")
        prev = rises[k - 1] if k else t[0]
        t_mid = 0.5 * (s + falls[k])          # mid high phase: the lines' access values
        settle = prev
        for n in PREDEC:
            v = need(w, n)
            high = value_at(t, v, t_mid) > 0.5 * vdd
            cr = crossings(t, v, 0.9 * vdd if high else 0.1 * vdd, "rise" if high else "fall")
            cr = cr[(cr >= prev) & (cr < t_mid)]
            if len(cr):
                settle = max(settle, float(cr[-1]))
        m[6].append(t_en - settle)
    for k in m:
        if not m[k]:
            raise WaveError(f"no cycle measured ordering {k}")
    out = {k: min(v) * NS for k, v in m.items()}
    out["lead"] = min(leads) * NS
    return out


def pin_timing(w, vdd, rises):
    t = need(w, "time")
    setups, holds = [], []
    for n in PINS:
        c = crossings(t, need(w, n), 0.5 * vdd, "rise")
        c = np.sort(np.concatenate((c, crossings(t, need(w, n), 0.5 * vdd, "fall"))))
        for r in rises:
            before = c[c < r]
            after = c[c >= r]
            if len(before):
                setups.append(r - before[-1])
            if len(after):
                holds.append(after[0] - r)
    if not setups or not holds:
        raise WaveError("no input edges")
    return min(setups) * NS, min(holds) * NS


def wall_time(d, ncyc):
    vals = []
    for name in ("time0.txt", "time1.txt"):
        p = os.path.join(d, name)
        try:
            with open(p) as f:
                vals.append(float(f.read().strip()))
        except (OSError, ValueError) as e:
            raise WaveError(f"cannot read {p}: {e}")
    if vals[1] <= vals[0]:
        raise WaveError("wall-clock stamps out of order")
    return (vals[1] - vals[0]) / ncyc


def main():
    try:
        d = run_dir()
        w = read_wrdata(os.path.join(d, "cb.txt"))
        vdd, rises, falls, ends, bits_ok, idle_ok = score(w)
        m = margins(w, vdd, rises, falls, ends)
        su, ho = pin_timing(w, vdd, rises)
        spc = wall_time(d, len(plan.cycles()))
        lines = [fmt("bits_ok", bits_ok), fmt("idle_ok", idle_ok),
                 fmt("order1_pchb_wl_ns", m[1]), fmt("order2_wl_pchb_ns", m[2]),
                 fmt("order3_wwl_wden_ns", m[3]), fmt("order4_wl_in_ns", m[4]),
                 fmt("order5_latch_rbl_ns", m[5]), fmt("order6_pre_en_ns", m[6]),
                 fmt("order7_wden_pchb_ns", m[7]), fmt("wden_lead_ns", m["lead"]),
                 fmt("t_setup_pin_ns", su), fmt("t_hold_pin_ns", ho), fmt("sec_per_cycle", spc)]
    except WaveError as e:
        sys.stderr.write(f"checkerboard_meas: {e}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
