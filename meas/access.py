#!/usr/bin/env python3
"""Read access time of the access bench (architecture section 5).

Reads $SIGNOFF_DIR/acc.txt. Cycle 0 reads 0 (every Q must fall from 1), cycle 2 reads 1 (every Q must
rise from 0). For each of the 32 edges, the time from CLK's 50% rise to Q's 50% crossing inside that
cycle; prints t_access_ns, the slowest, and t_access0_ns and t_access1_ns for each polarity. An
output that does not cross in its cycle, or ends the cycle at the wrong level, is an error (exit 1).
"""
import os
import sys

import numpy as np

from meas.waves import (WaveError, clock_rises, first_crossing, fmt, need, read_wrdata, run_dir,
                        value_at)

NS = 1e9


def access(w):
    t = need(w, "time")
    vdd = float(np.median(need(w, "vdd")))
    if not vdd > 0.3:
        raise WaveError(f"VDD reads {vdd} V")
    rises = clock_rises(t, need(w, "clk"), vdd)
    if len(rises) != 3:
        raise WaveError(f"{len(rises)} CLK rising edges, the plan has 3 cycles")
    ends = [rises[1], rises[2], t[-1]]
    worst = {}
    for cycle, edge, final in ((0, "fall", 0.0), (2, "rise", vdd)):
        times = []
        for b in range(16):
            v = need(w, f"q{b}")
            tc = first_crossing(t, v, 0.5 * vdd, edge, rises[cycle], ends[cycle])
            if tc is None:
                raise WaveError(f"q{b} did not {edge} in cycle {cycle}")
            end_v = value_at(t, v, ends[cycle] - 0.05e-9)
            if abs(end_v - final) > 0.2 * vdd:
                raise WaveError(f"q{b} ends cycle {cycle} at {end_v:.3f} V")
            times.append(tc - rises[cycle])
        worst[edge] = max(times) * NS
    return worst["fall"], worst["rise"]


def main():
    try:
        w = read_wrdata(os.path.join(run_dir(), "acc.txt"))
        t0, t1 = access(w)
        out = [fmt("t_access_ns", max(t0, t1)), fmt("t_access0_ns", t0), fmt("t_access1_ns", t1)]
    except WaveError as e:
        sys.stderr.write(f"access_meas: {e}\n")
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
