#!/usr/bin/env python3
"""Figures of the ordering bench, benches/ordering.sp: the end-of-access orderings of the row
decoder under mismatch (architecture sections 2 and 5, design review R4 and R12).

Post script: reads $SIGNOFF_DIR/ordering.txt (wrdata, wr_singlescale and wr_vecnames; vectors clk,
vdec, pchb, wden and the 32 word lines wwl0..15, rwl0..15) and prints four margins in ns, each the
worst (least) over the cycles it applies to, positive when the ordering holds:

  order1_pchb_wl_ns   PCHB past 90% (precharge and restore off) before any word line passes 10% of
                      VDD; every cycle
  order2_wl_pchb_ns   every word line below 10% before PCHB falls past 90% (precharge and restore
                      on); every cycle
  order3_wwl_wden_ns  WDEN above 90% (write drivers on) until every write word line is below 10%;
                      write cycles
  order7_wden_pchb_ns restore on (PCHB falling past 90%) only after WDEN is below 10%: from WDEN's
                      fall through 10% to PCHB's fall through 90%; write cycles

(1) to (3) are defined exactly as meas/checkerboard.py defines them: a cycle runs from one CLK 50%
rise to the next (the last to the end of the data); its word lines are those that pass 10% in it;
'up' is their first 10% rise, 'down' their last 10% fall; PCHB's 90% rise is searched from 1 ns
before the cycle, its 90% fall from the later of that rise and 'up', WDEN's falls from the cycle's
start, each to 0.5 ns past the cycle's end. (7) takes WDEN's first 10% fall after its 90% fall.

The cycle plan (PLAN) is here, and benches/ordering.sp types its stimulus from it by hand: c0 writes
row 15, c1 reads row 15, c2 writes row 0, c3 reads row 0. A cycle whose own word line does not rise
past 50% VDD, a CLK rise count other than the plan's, a missing or garbled file or vector, an
unsteady supply or an edge that is not there is an error (exit 1, no figure).
"""
import os
import sys

from meas.waves import (WaveError, cycle_windows, first_crossing, fmt, last_crossing,
                        need, peak, read_wrdata, run_dir, steady_supply)

PLAN = [("write", 15), ("read", 15), ("write", 0), ("read", 0)]
WWL = [f"wwl{r}" for r in range(16)]
RWL = [f"rwl{r}" for r in range(16)]
CLK, VDEC, PCHB, WDEN = "clk", "vdec", "pchb", "wden"
NS = 1e9


def margins(w):
    """{ordering number: worst margin in s}; raises WaveError."""
    t = need(w, "time")
    vdd = steady_supply(w, VDEC)
    lines_v = {n: need(w, n) for n in WWL + RWL}
    pchb, wden = need(w, PCHB), need(w, WDEN)
    m = {1: [], 2: [], 3: [], 7: []}
    for k, ((op, row), (s, e)) in enumerate(zip(PLAN, cycle_windows(t, need(w, CLK), vdd, len(PLAN)))):
        own = (WWL if op == "write" else RWL)[row]
        if first_crossing(t, lines_v[own], 0.5 * vdd, "rise", s, e) is None:
            raise WaveError(f"cycle {k} ({op} row {row}): {own} does not rise past 50% VDD")
        lines = [n for n in WWL + RWL if peak(t, lines_v[n], s, e) > 0.1 * vdd]
        up = min(first_crossing(t, lines_v[n], 0.1 * vdd, "rise", s, e) for n in lines)
        downs = [last_crossing(t, lines_v[n], 0.1 * vdd, "fall", s, e) for n in lines]
        if any(d is None for d in downs):
            raise WaveError(f"cycle {k}: a word line did not fall below 10% within the cycle")
        down = max(downs)
        # (1) precharge off (PCHB past 90%) before the first word line passes 10%
        p_off = first_crossing(t, pchb, 0.9 * vdd, "rise", s - 1e-9, e)
        if p_off is None:
            raise WaveError(f"cycle {k}: PCHB did not rise")
        m[1].append(up - p_off)
        # (2) every word line below 10% before PCHB falls past 90% (precharge turning on)
        p_on = first_crossing(t, pchb, 0.9 * vdd, "fall", max(p_off, up), e + 0.5e-9)
        if p_on is None:
            raise WaveError(f"cycle {k}: PCHB did not fall")
        m[2].append(p_on - down)
        if op != "write":
            continue
        # (3) WDEN on (above 90%) until every write word line that rose is below 10%
        wwl_downs = [d for n, d in zip(lines, downs) if n in WWL]
        d_off = first_crossing(t, wden, 0.9 * vdd, "fall", s, e + 0.5e-9)
        if d_off is None:
            raise WaveError(f"cycle {k}: WDEN did not fall")
        m[3].append(d_off - max(wwl_downs))
        # (7) restore on (PCHB falling past 90%) only after WDEN is below 10%
        d_low = first_crossing(t, wden, 0.1 * vdd, "fall", d_off, e + 0.5e-9)
        if d_low is None:
            raise WaveError(f"cycle {k}: WDEN did not fall below 10%")
        m[7].append(p_on - d_low)
    return {k: min(v) for k, v in m.items()}


def main():
    try:
        m = margins(read_wrdata(os.path.join(run_dir(), "ordering.txt")))
        lines = [fmt("order1_pchb_wl_ns", m[1] * NS), fmt("order2_wl_pchb_ns", m[2] * NS),
                 fmt("order3_wwl_wden_ns", m[3] * NS), fmt("order7_wden_pchb_ns", m[7] * NS)]
    except WaveError as e:
        sys.stderr.write(f"ordering_meas: {e}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
