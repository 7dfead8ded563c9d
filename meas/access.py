#!/usr/bin/env python3
"""Read access time of the access bench (architecture section 5).

Reads $SIGNOFF_DIR/acc.txt; the cycles are meas/access_plan.py's. Cycle 0 reads 0 (every Q must
fall from 1), cycle 1 reads 0 again from another word (every Q must stay at 0), cycle 2 writes and
cycle 3 reads 1 (every Q must rise from 0). Each cycle runs from its CLK 50% rise to the next, the
last to the data's end. For each of the 32 edges of cycles 0 and 3, the time from CLK's 50% rise to
Q's 50% crossing inside that cycle; prints t_access_ns, the slowest, and t_access0_ns and
t_access1_ns for each polarity. An output that does not cross in its timed cycle, or ends a read
cycle more than 0.2 VDD from its data (in cycle 1: above 0.2 VDD, not staying at 0), is an error
(exit 1).

It also prints t_enable_ns: in each read cycle, the time from CLK's 50% rise to QLEN's fall through
VDD/2 (xm.qlen, the replica column's output enable and deadline: a read's sense must have tripped
by then), the latest over the read cycles; a read cycle whose QLEN does not fall is an error.

It also prints q_transitions_max: over the read cycles 0, 1 and 3 and q0..q15, the most
transitions of one output inside one cycle, and q_transitions_bit and q_transitions_cycle, the
output and cycle that gave it (the first among equals). A transition is Q passing from one logic
level to the other: above 0.6 VDD after having been at 0, or below 0.4 VDD after having been at 1,
the level at the cycle's start being the side of VDD/2 that Q stands on there
(meas.waves.transitions). A pulse past 0.6 VDD and back below 0.4 VDD counts two; one that stays
inside 0.4 to 0.6 VDD counts none. Cycle 1 should count 0, the others 1.
"""
import os
import sys

import numpy as np

from meas import access_plan
from meas.waves import (WaveError, clock_rises, first_crossing, fmt, most_transitions, need,
                        read_wrdata, run_dir, value_at)

NS = 1e9


def windows(w):
    """(t, vdd, [(start, end)] of each cycle of the plan)."""
    t = need(w, "time")
    vdd = float(np.median(need(w, "vdd")))
    if not vdd > 0.3:
        raise WaveError(f"VDD reads {vdd} V")
    n = len(access_plan.cycles())
    rises = clock_rises(t, need(w, "clk"), vdd)
    if len(rises) != n:
        raise WaveError(f"{len(rises)} CLK rising edges, the plan has {n} cycles")
    ends = list(rises[1:]) + [float(t[-1])]
    return t, vdd, list(zip(rises, ends))


def access(w):
    t, vdd, win = windows(w)
    times = {"fall": [], "rise": []}
    for k, c in enumerate(access_plan.cycles()):
        if c["op"] != "read" or not c["scored"]:
            continue
        start, end = win[k]
        for b in range(16):
            bit = (c["data"] >> b) & 1
            v = need(w, f"q{b}")
            if c["timed"]:
                edge = "rise" if bit else "fall"
                tc = first_crossing(t, v, 0.5 * vdd, edge, start, end)
                if tc is None:
                    raise WaveError(f"q{b} did not {edge} in cycle {k}")
                times[edge].append(tc - start)
            end_v = value_at(t, v, end - 0.05e-9)
            if abs(end_v - bit * vdd) > 0.2 * vdd:
                if c["timed"]:
                    raise WaveError(f"q{b} ends cycle {k} at {end_v:.3f} V")
                raise WaveError(f"q{b} does not stay at {bit} in cycle {k}: ends it at "
                                f"{end_v:.3f} V")
    if not times["fall"] or not times["rise"]:
        raise WaveError("the plan times no read of 0 or no read of 1")
    return max(times["fall"]) * NS, max(times["rise"]) * NS


def enable_time(w):
    """The latest CLK 50% rise to QLEN 50% fall over the plan's read cycles, in s."""
    t, vdd, win = windows(w)
    v = need(w, "xm.qlen")
    late = []
    for k, c in enumerate(access_plan.cycles()):
        if c["op"] != "read":
            continue
        start, end = win[k]
        tc = first_crossing(t, v, 0.5 * vdd, "fall", start, end)
        if tc is None:
            raise WaveError(f"QLEN did not fall in read cycle {k}")
        late.append(tc - start)
    return max(late)


def q_moves(w):
    """(count, bit, cycle): the most transitions of one output in one read cycle."""
    _, vdd, win = windows(w)
    reads = {k: win[k] for k, c in enumerate(access_plan.cycles()) if c["op"] == "read"}
    names = [f"q{b}" for b in range(16)]
    n, name, cycle = most_transitions(w, vdd, reads, names)
    return n, names.index(name), cycle


def main():
    try:
        w = read_wrdata(os.path.join(run_dir(), "acc.txt"))
        t0, t1 = access(w)
        n, bit, cycle = q_moves(w)
        te = enable_time(w)
        out = [fmt("t_access_ns", max(t0, t1)), fmt("t_access0_ns", t0), fmt("t_access1_ns", t1),
               fmt("t_enable_ns", te * NS),
               fmt("q_transitions_max", n), fmt("q_transitions_bit", bit),
               fmt("q_transitions_cycle", cycle)]
    except WaveError as e:
        sys.stderr.write(f"access_meas: {e}\n")
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
