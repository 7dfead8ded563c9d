#!/usr/bin/env python3
"""Figures of the write bench, benches/write.sp (architecture section 5: the write under mismatch).

Post script: reads $SIGNOFF_DIR/write.txt (wrdata, wr_singlescale and wr_vecnames, vectors vdd,
wwl15, s15, sb15 and dl) and prints

  write_ok         1 when both writes hold after their word line falls, else 0: each write's storage
                   nodes cross towards its data, never cross back from the later of that crossing
                   and WWL15's 10% fall to the end of the write's window (the next WWL15 50% rise,
                   or the end of the data), and at the window's end S15 and SB15 lie within 10% of
                   VDD of the written data's rails
  t_flip0_ns       writing 0 into a 1: WWL15's 50% rise to the storage nodes' crossing (S15 = SB15,
                   the last crossing towards the new data in the window)
  t_flip1_ns       the same, writing 1 into a 0
  t_flip_ns        the slower of the two
  wwl_width_ns     the shorter word-line pulse, 50% rise to 50% fall
  write_margin_ns  the word line's 50% fall minus the crossing, the smaller over the two writes:
                   positive when the cell flips inside the pulse

A write is one WWL15 pulse (50% rise, then 50% fall); its data is DL at the rise. The bench writes
exactly twice, one of each polarity, the cell holding the opposite value before each write. A
missing or garbled file or vector, an unsteady supply, a pulse count other than two, or a data end
less than 1 ns after a word line's 10% fall is an error (exit 1, no figure). A write whose storage
nodes never cross towards its data prints write_ok = 0, no flip time or margin, and exits 1.
"""
import os
import sys

import numpy as np

from meas.waves import (WaveError, crossings, first_crossing, fmt, need, read_wrdata, run_dir,
                        value_at)

VDD, WWL, Q, QB, DL = "vdd", "wwl15", "s15", "sb15", "dl"
NWRITES = 2
TAIL = 1e-9          # data needed after the word line's 10% fall, to see the cell hold
NS = 1e9


class NoFlip(Exception):
    """A write whose storage nodes never crossed towards its data (a measured failure)."""


def supply(w):
    v = need(w, VDD)
    vdd = float(np.median(v))
    if not 0.5 < vdd < 2.0 or np.max(np.abs(v - vdd)) > 0.05 * vdd:
        raise WaveError(f"supply {VDD} is not a steady 0.5 to 2 V (median {vdd:.3g} V)")
    return vdd


def pulses(t, wwl, vdd):
    """[(50% rise, 50% fall, 10% fall, window end)] of the word line's pulses."""
    ups = crossings(t, wwl, 0.5 * vdd, "rise")
    if len(ups) != NWRITES:
        raise WaveError(f"WWL15 rises {len(ups)} times through 50%; the bench writes {NWRITES} times")
    out = []
    for k, up in enumerate(ups):
        end = float(ups[k + 1]) if k + 1 < len(ups) else float(t[-1])
        down = first_crossing(t, wwl, 0.5 * vdd, "fall", up, end)
        off = first_crossing(t, wwl, 0.1 * vdd, "fall", up, end)
        if down is None or off is None:
            raise WaveError(f"write {k}: WWL15 does not fall through 50% and 10% before "
                            f"{end * NS:.3f} ns")
        if end - off < TAIL:
            raise WaveError(f"write {k}: data end {(end - off) * NS:.3f} ns after WWL15 falls "
                            f"below 10%; at least {TAIL * NS:.1f} ns needed")
        out.append((float(up), down, off, end))
    return out


def writes(w):
    """Per write: {'data', 'flip' (s or None), 'margin' (s or None), 'held', 'width'}."""
    t = need(w, "time")
    vdd = supply(w)
    wwl, q, qb, dl = need(w, WWL), need(w, Q), need(w, QB), need(w, DL)
    diff = q - qb
    out = []
    for k, (up, down, off, end) in enumerate(pulses(t, wwl, vdd)):
        data = int(value_at(t, dl, up) > 0.5 * vdd)
        before = int(value_at(t, diff, up) > 0)
        if k == 0 and before == data:
            raise WaveError(f"write 0 writes {data} into a cell already holding it: "
                            "the bench's initial state is wrong")
        edge = "rise" if data else "fall"
        x = crossings(t, diff, 0.0, edge)
        x = x[(x >= up) & (x < end)]
        flip = float(x[-1]) if len(x) else None
        # held: from the later of the flip and the word line's 10% fall to the window's end the
        # storage nodes never cross back, and they sit at the data's rails at the window's end
        if flip is None:
            sign_ok = False
        else:
            sel = (t > flip) & (t >= off) & (t <= end)
            sign_ok = bool(np.all(diff[sel] > 0)) if data else bool(np.all(diff[sel] < 0))
        q_end, qb_end = value_at(t, q, end), value_at(t, qb, end)
        rails_ok = (abs(q_end - data * vdd) < 0.1 * vdd
                    and abs(qb_end - (1 - data) * vdd) < 0.1 * vdd)
        out.append({"data": data, "flip": None if flip is None else flip - up,
                    "margin": None if flip is None else down - flip,
                    "held": sign_ok and rails_ok, "width": down - up})
    if sorted(x["data"] for x in out) != [0, 1]:
        raise WaveError("the bench must write one 0 and one 1; DL gave "
                        + ", ".join(str(x["data"]) for x in out))
    return out


def figures(ws):
    """[(name, value)]; raises NoFlip after write_ok when a write has no crossing."""
    figs = [("write_ok", 1 if all(x["held"] for x in ws) else 0)]
    missing = [x for x in ws if x["flip"] is None]
    if missing:
        raise NoFlip(figs, ", ".join(f"writing {x['data']}" for x in missing))
    by = {x["data"]: x for x in ws}
    figs += [("t_flip0_ns", by[0]["flip"] * NS), ("t_flip1_ns", by[1]["flip"] * NS),
             ("t_flip_ns", max(x["flip"] for x in ws) * NS),
             ("wwl_width_ns", min(x["width"] for x in ws) * NS),
             ("write_margin_ns", min(x["margin"] for x in ws) * NS)]
    return figs


def main():
    try:
        w = read_wrdata(os.path.join(run_dir(), "write.txt"))
        figs = figures(writes(w))
        lines = [fmt(k, v) for k, v in figs]
    except NoFlip as e:
        done, which = e.args
        print("\n".join(fmt(k, v) for k, v in done))
        sys.stderr.write(f"write_meas: the storage nodes never crossed ({which}): t_flip_ns and "
                         "write_margin_ns not printed\n")
        return 1
    except WaveError as e:
        sys.stderr.write(f"write_meas: {e}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
