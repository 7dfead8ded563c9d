#!/usr/bin/env python3
"""The lanes bench: its cycle plan and its scoring (design review R18 and R19).

The checkerboard's data (0x5555, 0xAAAA) give every even lane one value and every odd lane the
other, so two lanes of equal parity swapped anywhere between D and Q would read right. Here eight
words hold 0xFF00, 0xF0F0, 0xCCCC, 0xAAAA and their inverses: lanes i and j differ in some word
for every pair i != j (bit 3, 2, 1 or 0 of i XOR j picks the word). Each word is written, then
the eight are read, each read changing all 16 outputs from the read before it where the plan
allows (a word, then its inverse).

Post script of benches/lanes.sp (`python3 -m meas.lanes`): reads $SIGNOFF_DIR/ln.txt (wrdata) and
prints:
  bits_ok          bits of the eight reads that are right at the cycle's end, where the read's own
                   word line rose alone in its cycle and in the word's write (max 128)
  q_pulse_max_v_frac  the highest level, over VDD, that an output reading 0 after a 0 reached
                   inside the read's cycle (R19: the output latch opens while RBL is still high)
  q_pulse_start_ns, q_pulse_end_ns  the window of those pulses past 50% of VDD, from CLK's 50%
                   rise: the earliest rise and the latest fall (printed only if one passed 50%)
  t_q_valid_ns     the latest last 50% crossing of any output in a read cycle, from CLK's rise:
                   from then on Q holds the read's value
  q_transitions_max  over the eight reads (each from its CLK 50% rise to the next, the last to the
                   data's end) and q0..q15, the most transitions of one output inside one read; a
                   transition is Q passing from one logic level to the other: above 0.6 VDD after
                   having been at 0, or below 0.4 VDD after having been at 1, the level at the
                   read's start being the side of VDD/2 that Q stands on there
                   (meas.waves.transitions). A pulse past 0.6 VDD and back below 0.4 VDD counts
                   two; one that stays inside 0.4 to 0.6 VDD counts none
  q_transitions_bit, q_transitions_cycle  the output and the cycle of the plan (0 the idle
                   cycle, 9 to 16 the reads) that gave it, the first among equals
Any missing vector, file or edge is an error (exit 1), never a default figure.
"""
import os
import sys

import numpy as np

from meas.checkerboard import (NS, QOUT, clock_edges, last_write, logic, supply,
                               word_lines_alone)
from meas.waves import (WaveError, crossings, fmt, most_transitions, need, read_wrdata, run_dir,
                        value_at)

# word address: data. Pairs (pattern, inverse) on addresses whose ones differ in number.
WORDS = {1: 0xFF00, 14: 0x00FF, 2: 0xF0F0, 13: 0x0F0F, 4: 0xCCCC, 11: 0x3333, 8: 0xAAAA, 7: 0x5555}
ORDER = (1, 14, 2, 13, 4, 11, 8, 7)


def cycles():
    """The plan: an idle cycle under reset (the latched CE and WE start cleared), the eight
    writes, then the eight reads, all scored."""
    out = [dict(op="idle", addr=15, data=0x0000, scored=False, rst="low", ce=1, we=1)]
    for a in ORDER:
        out.append(dict(op="write", addr=a, data=WORDS[a], scored=False, rst="high", ce=1, we=1))
    for a in ORDER:
        out.append(dict(op="read", addr=a, data=WORDS[a], scored=True, rst="high", ce=1, we=0))
    return out


def score(w, cyc):
    """(bits_ok, pulses, t_valid): pulses lists (peak, rise time or None, fall time or None) of every
    output reading 0 after a 0, times from the cycle's CLK rise; t_valid the latest last crossing."""
    t = need(w, "time")
    vdd = supply(w)
    rises, falls, ends = clock_edges(w, vdd, len(cyc))
    alone, _ = word_lines_alone(w, t, cyc, rises, ends, vdd)
    bits_ok = 0
    pulses = []
    t_valid = None
    for k, c in enumerate(cyc):
        if c["op"] != "read":
            continue
        ok = alone[k] and alone[last_write(cyc, k)]
        s, e = rises[k], ends[k]
        sel = (t >= s) & (t <= e)
        for b in range(16):
            q = need(w, QOUT[b])
            want = (c["data"] >> b) & 1
            before = logic(value_at(t, q, s - 0.05e-9), vdd)
            after = logic(value_at(t, q, e - 0.05e-9), vdd)
            if ok and after == want:
                bits_ok += 1
            cr = np.concatenate((crossings(t[sel], q[sel], 0.5 * vdd, "rise"),
                                 crossings(t[sel], q[sel], 0.5 * vdd, "fall")))
            if len(cr):
                t_valid = max(t_valid or 0.0, float(np.max(cr)) - s)
            if want == 0 and before == 0:
                up = crossings(t[sel], q[sel], 0.5 * vdd, "rise")
                down = crossings(t[sel], q[sel], 0.5 * vdd, "fall")
                pulses.append((float(np.max(q[sel])) / vdd,
                               float(up[0]) - s if len(up) else None,
                               float(down[-1]) - s if len(down) else None))
    return bits_ok, pulses, t_valid


def q_moves(w, cyc):
    """(count, bit, cycle): the most transitions of one output in one read cycle."""
    vdd = supply(w)
    rises, _, ends = clock_edges(w, vdd, len(cyc))
    reads = {k: (rises[k], ends[k]) for k, c in enumerate(cyc) if c["op"] == "read"}
    n, name, cycle = most_transitions(w, vdd, reads, QOUT)
    return n, QOUT.index(name), cycle


def main():
    try:
        d = run_dir()
        w = read_wrdata(os.path.join(d, "ln.txt"))
        cyc = cycles()
        bits_ok, pulses, t_valid = score(w, cyc)
        if not pulses:
            raise WaveError("no read of 0 after 0: the plan should give some")
        if t_valid is None:
            raise WaveError("no output crossed 50% in any read")
        lines = [fmt("bits_ok", bits_ok),
                 fmt("q_pulse_max_v_frac", max(p[0] for p in pulses))]
        starts = [p[1] for p in pulses if p[1] is not None]
        ends = [p[2] for p in pulses if p[2] is not None]
        if starts and ends:
            lines += [fmt("q_pulse_start_ns", min(starts) * NS), fmt("q_pulse_end_ns", max(ends) * NS)]
        lines.append(fmt("t_q_valid_ns", t_valid * NS))
        n, bit, cycle = q_moves(w, cyc)
        lines += [fmt("q_transitions_max", n), fmt("q_transitions_bit", bit),
                  fmt("q_transitions_cycle", cycle)]
    except WaveError as e:
        sys.stderr.write(f"lanes: {e}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
