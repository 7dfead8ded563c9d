#!/usr/bin/env python3
"""Read energy on the checkerboard (architecture section 5): post script of the energy bench, which
runs the checkerboard deck.

The plan is the checkerboard's, then IDLE_CYCLES idle cycles with CE = 0 (design review R14), whose
inputs hold the last read's address and data as a user's flip-flops would.

Reads $SIGNOFF_DIR/cb.txt. For each cycle, the charge delivered by the macro's two supplies VDDA and
VDD from one CLK rise to the next, times VDD. Prints, in pJ: e_read_pj (the mean of the ten scored
reads, each moving all 16 outputs), e_read_max_pj (the largest of them), e_write_pj (the mean of
the ten writes) and e_idle_pj (the mean of the idle cycles with CE = 0). The bench's own drivers
and loads are on a supply of their own and not counted.
"""
import os
import sys

import numpy as np

from meas import checkerboard_plan as plan
from meas.waves import WaveError, crossings, fmt, integrate, need, read_wrdata, run_dir


IDLE_CYCLES = 2


def cycles():
    """The checkerboard's cycles, then IDLE_CYCLES cycles with CE = 0 and the inputs held."""
    cyc = plan.cycles()
    last = cyc[-1]
    idle = dict(op="idle", addr=last["addr"], data=last["data"], scored=False, rst="high",
                ce=0, we=0)
    return cyc + [dict(idle) for _ in range(IDLE_CYCLES)]


def energies(w):
    cyc = cycles()
    t = need(w, "time")
    vdd = float(np.median(need(w, "vdd")))
    if not vdd > 0.3:
        raise WaveError(f"VDD reads {vdd} V")
    rises = crossings(t, need(w, "clk"), 0.5 * vdd, "rise")
    if len(rises) != len(cyc):
        raise WaveError(f"{len(rises)} CLK rising edges, the plan has {len(cyc)} cycles")
    ends = np.append(rises[1:], t[-1])
    i_tot = -(need(w, "vvdd#branch") + need(w, "vvdda#branch"))   # delivered current
    reads, writes, idles = [], [], []
    for k, c in enumerate(cyc):
        e = vdd * integrate(t, i_tot, rises[k], ends[k])
        if c["op"] == "read" and c["scored"]:
            reads.append(e)
        elif c["op"] == "write":
            writes.append(e)
        elif c["op"] == "idle" and c["ce"] == 0:
            idles.append(e)
    if not reads or not writes or not idles:
        raise WaveError("no read, write or idle (CE = 0) cycles")
    if min(reads) <= 0 or min(writes) <= 0 or min(idles) <= 0:
        raise WaveError("a cycle's supply energy is not positive")
    return (np.mean(reads) * 1e12, max(reads) * 1e12, np.mean(writes) * 1e12,
            np.mean(idles) * 1e12)


def main():
    try:
        w = read_wrdata(os.path.join(run_dir(), "cb.txt"))
        e_r, e_rmax, e_w, e_i = energies(w)
        out = [fmt("e_read_pj", e_r), fmt("e_read_max_pj", e_rmax), fmt("e_write_pj", e_w),
               fmt("e_idle_pj", e_i)]
    except WaveError as e:
        sys.stderr.write(f"energy: {e}\n")
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
