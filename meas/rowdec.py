#!/usr/bin/env python3
"""Score the row decoder bench, benches/rowdec.sp (architecture sections 2 and 3).

Post script: reads $SIGNOFF_DIR/rowdec.txt (wrdata, wr_singlescale and wr_vecnames) and prints

  wl_ok          cycles (max 32) in which the expected word line, and no other, was selected: the
                 expected one of the 32 word lines rises through 50% VDD in the cycle and no other
                 line passes 10% VDD in it
  wl_rise_ns     worst (greatest) CLK 50% rise to word line 50% rise, over the cycles counted good
  wwl_rise_ns    the same over the write cycles, rwl_rise_ns over the read cycles
  order1_pchb_wl_ns   PCHB past 90% (precharge off) before the word line passes 10%
  order2_wl_pchb_ns   the word line below 10% before PCHB falls past 90% (precharge on)
  order3_wwl_wden_ns  WDEN above 50% until the write word line is below 10% (write cycles)
  order4_wl_lopen_ns  LOPEN below 50% (input latches shut) until the word line is below 10%
  order6_pre_en_ns    the predecode lines settled (within 10% of a rail) before the cycle's
                 word-line enable (WENB or RENB) falls past 90%; their last move counts from half a
                 period before the CLK rise to half a period after it (a move in the high phase is
                 a late one)
  e_write_pj, e_read_pj   energy the decoder's supply (source vdec) delivers, mean per write and
                 per read cycle, over the cycles with a next CLK edge (the whole block: decoder,
                 word line, dummy row, PCHB, LOPEN and WDEN buffers)

A cycle runs from one CLK 50% rise to the next (the last one to the end of the data). Margins are the
worst (least) over the good cycles they apply to, in ns. A missing or garbled file, a missing vector
or a CLK edge count other than 32 is an error (exit 1), never a default figure.

The cycle plan is here so that benches/gen_rowdec_stim.py types the stimulus from the same list:
cycles 0 to 15 write rows 0 to 15, cycles 16 to 31 read rows 0 to 15.
"""
import os
import sys

import numpy as np

from meas.waves import (WaveError, cycle_windows, first_crossing, fmt, integrate,
                        last_crossing, need, peak, read_wrdata, run_dir, steady_supply)

ROWS = 16
PLAN = [("write", r) for r in range(ROWS)] + [("read", r) for r in range(ROWS)]
NCYC = len(PLAN)

# Vector names as benches/rowdec.sp saves them.
WWL = [f"wwl{r}" for r in range(ROWS)]
RWL = [f"rwl{r}" for r in range(ROWS)]
LINES = WWL + RWL
CLK, VDEC, PCHB, WDEN, LOPEN = "clk", "vdec", "pchb", "wden", "lopen"
PREDEC = [f"xdut.pan{i}" for i in range(4)] + [f"xdut.pbn{i}" for i in range(4)]
ENABLE = {"write": "xdut.wenb", "read": "xdut.renb"}
IDEC = "vvdec#branch"
NS = 1e9


def expected_line(op, row):
    return (WWL if op == "write" else RWL)[row]


def score(w):
    """Figures as {name: value}; raises WaveError on missing or garbled data."""
    t = need(w, "time")
    vdd = steady_supply(w, VDEC)
    wins = cycle_windows(t, need(w, CLK), vdd, NCYC)
    lines = {n: need(w, n) for n in LINES}
    pchb, wden, lopen = need(w, PCHB), need(w, WDEN), need(w, LOPEN)
    idec = need(w, IDEC)
    predec = [need(w, n) for n in PREDEC]
    enable = {op: need(w, n) for op, n in ENABLE.items()}

    good = 0
    rise = {"write": [], "read": []}
    m1, m2, m3, m4, m6 = [], [], [], [], []
    for k, ((op, row), (c0, c1)) in enumerate(zip(PLAN, wins)):
        name = expected_line(op, row)
        v = lines[name]
        t50 = first_crossing(t, v, 0.5 * vdd, "rise", c0, c1)
        others = max(peak(t, lines[n], c0, c1) for n in LINES if n != name)
        if t50 is None or others >= 0.1 * vdd:
            continue
        good += 1
        rise[op].append(t50 - c0)
        # edges of this cycle's word line
        t10r = last_crossing(t, v, 0.1 * vdd, "rise", c0, t50 + 1e-15)
        t10f = first_crossing(t, v, 0.1 * vdd, "fall", t50, c1)
        if t10r is None or t10f is None:
            raise WaveError(f"cycle {k}: {name} has no 10% rise before or fall after its 50% rise")
        # (1) PCHB past 90% before the word line passes 10%: the last PCHB rise before it in this
        # half of the period, else the first one after it (a negative margin)
        before = last_crossing(t, pchb, 0.9 * vdd, "rise", c0 - 0.5 * (c1 - c0), t10r)
        tp = before if before is not None else first_crossing(t, pchb, 0.9 * vdd, "rise", t10r, c1)
        if tp is None:
            raise WaveError(f"cycle {k}: PCHB never rises past 90% VDD")
        m1.append(t10r - tp)
        # (2) the word line below 10% before PCHB falls past 90%
        tpf = first_crossing(t, pchb, 0.9 * vdd, "fall", t50, c1)
        if tpf is None:
            raise WaveError(f"cycle {k}: PCHB does not fall in the cycle")
        m2.append(tpf - t10f)
        # (3) write: WDEN above 50% until the word line is below 10%
        if op == "write":
            twf = first_crossing(t, wden, 0.5 * vdd, "fall", t50, c1)
            if twf is None:
                raise WaveError(f"cycle {k}: WDEN does not fall in the write cycle")
            m3.append(twf - t10f)
        # (4) LOPEN (input latches open) only after the word line is below 10%
        tlo = first_crossing(t, lopen, 0.5 * vdd, "rise", t50, c1)
        if tlo is None:
            raise WaveError(f"cycle {k}: LOPEN does not rise in the cycle")
        m4.append(tlo - t10f)
        # (6) predecode lines settled before the enable falls past 90%
        half = 0.5 * (c1 - c0)
        ten = first_crossing(t, enable[op], 0.9 * vdd, "fall", c0 - half, t50)
        if ten is None:
            raise WaveError(f"cycle {k}: {ENABLE[op]} does not fall before the word line rises")
        moves = [x for p in predec
                 for x in (last_crossing(t, p, 0.1 * vdd, "fall", c0 - half, c0 + half),
                           last_crossing(t, p, 0.9 * vdd, "rise", c0 - half, c0 + half))
                 if x is not None]
        if moves:
            m6.append(ten - max(moves))

    out = {"wl_ok": float(good)}
    if good == 0:
        raise WaveError("no cycle selected its word line: no delay or margin to report "
                        f"(wl_ok = 0)")
    out["wl_rise_ns"] = max(rise["write"] + rise["read"]) * NS
    for op, key in (("write", "wwl_rise_ns"), ("read", "rwl_rise_ns")):
        if rise[op]:
            out[key] = max(rise[op]) * NS
    out["order1_pchb_wl_ns"] = min(m1) * NS
    out["order2_wl_pchb_ns"] = min(m2) * NS
    if m3:
        out["order3_wwl_wden_ns"] = min(m3) * NS
    out["order4_wl_lopen_ns"] = min(m4) * NS
    if m6:
        out["order6_pre_en_ns"] = min(m6) * NS
    # energy per cycle from the decoder's supply (current into the source's + node is negative)
    for op, key in (("write", "e_write_pj"), ("read", "e_read_pj")):
        e = [-vdd * integrate(t, idec, c0, c1)
             for (o, _), (c0, c1), k in zip(PLAN, wins, range(NCYC)) if o == op and k + 1 < NCYC]
        if not e:
            raise WaveError(f"no complete {op} cycle for {key}")
        out[key] = float(np.mean(e)) * 1e12
    return out


def main():
    try:
        w = read_wrdata(os.path.join(run_dir(), "rowdec.txt"))
        figs = score(w)
    except WaveError as e:
        sys.stderr.write(f"rowdec_meas: {e}\n")
        return 1
    try:
        lines = [fmt(k, v) for k, v in figs.items()]
    except WaveError as e:
        sys.stderr.write(f"rowdec_meas: {e}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
