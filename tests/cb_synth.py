"""Synthetic checkerboard waveforms with known answers, for tests of meas/checkerboard.py.

Every signal is piecewise linear with 0.1 ns ramps (times in ns below, from each CLK rise r):
own word line up r+0.5..0.7, down r+5.5..5.7 (10% down at r+5.68); PCHB up r+0.1..0.2, down
r+6.0..6.1; WDEN (writes) up r+0.3..0.4, down r+5.8..5.9; RCLK (reads) up r+0.3..0.4, down
r+5.2..5.3; QLE (reads) up r+1.5..1.6, down with RCLK; QLEN (reads) down r+1.6..1.7, up r+5.2..5.3; AL/DL move at r+7.0..7.1; a discharged RBL falls r+0.8..1.6 and recovers r+6.0..6.5;
WENB/RENB fall r+0.2..0.3; predecode lines take the distractor at r+7.0 and the next address at
r+9.2..9.3 (setup side); Q takes the read data at r+2.0..2.1; pins change at r+0.4..0.5 and
r+9.0..9.1. Known margins: (1) 0.33, (2) 0.33, (3) 0.13, (4) 1.33, (5) 0.91, (6) 0.92, (7) 0.12 ns;
pins: setup 0.95 ns, hold 0.45 ns.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from meas import checkerboard_plan as plan  # noqa: E402

VDD = 1.2
TPER = 10.0


class Sig:
    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    def ramp(self, t0, t1, v):
        cur = self.pts[-1][1]
        if t0 <= self.pts[-1][0]:
            raise ValueError(f"ramp at {t0} before last point {self.pts[-1][0]}")
        self.pts += [(t0, cur), (t1, v)]

    def set(self, t0, v):
        if self.pts[-1][1] != v:
            self.ramp(t0, t0 + 0.1, v)


def build(shift=None, extra_wl=None, skip_wl=None, stuck_q=None, idle_wl=None, latch_static=False,
          cycles=None, q_pulse=None):
    """Return (names, matrix) of a synthetic run.

    shift: {(signal_key, cycle): ns} moves one timing event, keys 'pchb_up', 'pchb_down', 'wl_down',
    'wden_down', 'rclk_down' (RCLK and QLE), 'qlen_up', 'latch_move', 'predec_set', 'en_fall', 'pin_hold' (the pins' change
    after cycle k's rise), 'pin_setup' (their change before cycle k+1's rise, keyed by k).
    latch_static: the latched AL and DL never move (a latch that never reopens).
    cycles: another plan's cycle list (default: the checkerboard's). q_pulse: (up, down) in ns from
    the rise, or {cycle: (up, down)}: an output reading 0 after a 0 pulses to VDD over [up, up+0.1]
    and back over [down, down+0.1] (design review R19).
    extra_wl: {cycle: word-line name} raised with the own one; skip_wl: set of cycles whose own word
    line stays low; stuck_q: {bit: level} held for the whole run; idle_wl: {cycle: name} in an idle cycle.
    """
    shift = shift or {}
    extra_wl = extra_wl or {}
    skip_wl = skip_wl or set()
    stuck_q = stuck_q or {}
    idle_wl = idle_wl or {}
    cyc = cycles if cycles is not None else plan.cycles()
    n = len(cyc)
    sh = lambda key, k: shift.get((key, k), 0.0)  # noqa: E731

    def pulse(k):
        return q_pulse.get(k) if isinstance(q_pulse, dict) else q_pulse
    s = {}
    s["clk"] = Sig(0.0)
    s["vdd"] = Sig(VDD)
    for r in range(16):
        s[f"xm.wwl{r}"] = Sig(0.0)
        s[f"xm.rwl{r}"] = Sig(0.0)
    for c in range(16):
        s[f"xm.rbl{c}"] = Sig(VDD)
        s[f"q{c}"] = Sig(VDD * stuck_q[c] if c in stuck_q else 0.0)
    for name in ("xm.pchb", "xm.wden", "xm.rclk", "xm.qle"):
        s[name] = Sig(0.0)
    s["xm.qlen"] = Sig(VDD)
    s["xm.xdec.wenb"] = Sig(VDD)
    s["xm.xdec.renb"] = Sig(VDD)

    def addr_bits(a):
        return [(a >> i) & 1 for i in range(4)]

    def predec(a):
        lo, hi = a & 3, a >> 2
        return [0 if i == lo else 1 for i in range(4)] + [0 if i == hi else 1 for i in range(4)]

    a0 = cyc[0]["addr"]
    for i in range(4):
        s[f"xm.al{i}"] = Sig(VDD * addr_bits(a0)[i])
    for i in range(16):
        s[f"xm.dl{i}"] = Sig(VDD * ((cyc[0]["data"] >> i) & 1))
    for i, lv in enumerate(predec(a0)):
        s[f"xm.xdec.{'pan' if i < 4 else 'pbn'}{i % 4}"] = Sig(VDD * lv)
    pins = {}
    for i in range(4):
        pins[f"a{i}"] = lambda c, i=i: (c["addr"] >> i) & 1
    for i in range(16):
        pins[f"d{i}"] = lambda c, i=i: (c["data"] >> i) & 1
    pins["ce"] = lambda c: c["ce"]
    pins["we"] = lambda c: c["we"]
    pins["rst_n"] = lambda c: 0 if c["rst"] == "low" else 1
    for p, f in pins.items():
        s[p] = Sig(VDD * f(cyc[0]))
    q = [0] * 16
    for k, c in enumerate(cyc):
        r = TPER * (k + 1)
        s["clk"].ramp(r - 0.05, r + 0.05, VDD)
        s["clk"].ramp(r + 4.95, r + 5.05, 0.0)
        # pins: distractor after hold, next value at setup
        for p, f in pins.items():
            s[p].set(r + 0.4 + sh("pin_hold", k), VDD * (1 - f(c)) if p != "rst_n" else VDD * f(c))
            if k + 1 < n:
                s[p].set(r + 9.0 + sh("pin_setup", k), VDD * f(cyc[k + 1]))
        active = c["op"] != "idle"
        if active:
            s["xm.pchb"].ramp(r + 0.1 + sh("pchb_up", k), r + 0.2 + sh("pchb_up", k), VDD)
            en = "xm.xdec.wenb" if c["op"] == "write" else "xm.xdec.renb"
            s[en].ramp(r + 0.2 + sh("en_fall", k), r + 0.3 + sh("en_fall", k), 0.0)
            s[en].ramp(r + 5.2, r + 5.3, VDD)
            lines = [] if k in skip_wl else [("xm.wwl" if c["op"] == "write" else "xm.rwl") + str(c["addr"])]
            if k in extra_wl:
                lines.append(extra_wl[k])
            for ln in lines:
                s[ln].ramp(r + 0.5, r + 0.7, VDD)
                s[ln].ramp(r + 5.5 + sh("wl_down", k), r + 5.7 + sh("wl_down", k), 0.0)
            s["xm.pchb"].ramp(r + 6.0 + sh("pchb_down", k), r + 6.1 + sh("pchb_down", k), 0.0)
            if c["op"] == "write":
                s["xm.wden"].ramp(r + 0.3, r + 0.4, VDD)
                s["xm.wden"].ramp(r + 5.8 + sh("wden_down", k), r + 5.9 + sh("wden_down", k), 0.0)
            else:
                s["xm.rclk"].ramp(r + 0.3, r + 0.4, VDD)
                s["xm.rclk"].ramp(r + 5.2 + sh("rclk_down", k), r + 5.3 + sh("rclk_down", k), 0.0)
                s["xm.qle"].ramp(r + 1.5, r + 1.6, VDD)
                s["xm.qle"].ramp(r + 5.2 + sh("rclk_down", k), r + 5.3 + sh("rclk_down", k), 0.0)
                s["xm.qlen"].ramp(r + 1.6, r + 1.7, 0.0)
                s["xm.qlen"].ramp(r + 5.2 + sh("qlen_up", k), r + 5.3 + sh("qlen_up", k), VDD)
                for b in range(16):
                    bit = (c["data"] >> b) & 1
                    if bit == 0:
                        s[f"xm.rbl{b}"].ramp(r + 0.8, r + 1.6, 0.0)
                        s[f"xm.rbl{b}"].ramp(r + 6.0, r + 6.5, VDD)
                    if b not in stuck_q and q[b] != bit:
                        s[f"q{b}"].ramp(r + 2.0, r + 2.1, VDD * bit)
                        q[b] = bit
                    elif b not in stuck_q and bit == 0 and pulse(k):
                        up, down = pulse(k)
                        s[f"q{b}"].ramp(r + up, r + up + 0.1, VDD)
                        s[f"q{b}"].ramp(r + down, r + down + 0.1, 0.0)
        elif k in idle_wl:
            s[idle_wl[k]].ramp(r + 0.5, r + 0.7, VDD)
            s[idle_wl[k]].ramp(r + 5.5, r + 5.7, 0.0)
        # latched lines move to the distractor, then to the next cycle's values
        t_move = r + 7.0 + sh("latch_move", k)
        if latch_static:
            continue
        for i in range(4):
            s[f"xm.al{i}"].set(t_move, VDD * (1 - addr_bits(c["addr"])[i]))
        for i in range(16):
            s[f"xm.dl{i}"].set(t_move, VDD * (1 - ((c["data"] >> i) & 1)))
        dis = predec(c["addr"] ^ 0xF)
        for i, lv in enumerate(dis):
            s[f"xm.xdec.{'pan' if i < 4 else 'pbn'}{i % 4}"].set(t_move, VDD * lv)
        if k + 1 < n:
            nxt = cyc[k + 1]
            t_set = r + 9.2 + sh("predec_set", k + 1)
            for i in range(4):
                s[f"xm.al{i}"].set(t_set, VDD * addr_bits(nxt["addr"])[i])
            for i in range(16):
                s[f"xm.dl{i}"].set(t_set, VDD * ((nxt["data"] >> i) & 1))
            for i, lv in enumerate(predec(nxt["addr"])):
                s[f"xm.xdec.{'pan' if i < 4 else 'pbn'}{i % 4}"].set(t_set, VDD * lv)
    t_end = TPER * (n + 1)
    # break points rounded to 1 fs, so two events a float's rounding apart give one time point
    grid = sorted({round(p[0], 6) for sig in s.values() for p in sig.pts} | {t_end})
    grid = np.array(grid)
    names = ["time"] + list(s)
    cols = [grid * 1e-9]
    for sig in s.values():
        tp = np.array([p[0] for p in sig.pts] + [t_end])
        vp = np.array([p[1] for p in sig.pts] + [sig.pts[-1][1]])
        cols.append(np.interp(grid, tp, vp))
    return names, np.column_stack(cols)


def write(folder, names, mat, wall=(100.0, 156.0)):
    with open(os.path.join(folder, "cb.txt"), "w") as f:
        f.write(" ".join(names) + "\n")
        for row in mat:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    for name, val in zip(("time0.txt", "time1.txt"), wall):
        with open(os.path.join(folder, name), "w") as f:
            f.write(f"{val}\n")
