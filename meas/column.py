#!/usr/bin/env python3
"""Figures of the column benches from their wrdata files.

    python3 -m meas.column column FILE [FILE ...]   benches/column.sp  (col_a.txt col_b.txt)
    python3 -m meas.column keep FILE                benches/column_keep.sp (keep.txt)

FILE names are taken in $SIGNOFF_DIR when it is set. Files are ngspice wrdata output written with
wr_singlescale and wr_vecnames: a header line of vector names, then one numeric row a time point
(lines starting with # before the header are skipped).

column: cycles start at the 50% rising crossings of v(clki). A cycle is a read when v(renl) is high
at its start and a write when v(wenl) is. A read expects the far cell's state v(S15) at the cycle's
start, must change Q (the bench orders its reads so), and scores when Q holds the expected value
just before the next cycle; its delay is from RWL15's 50% rise to Q's last 50% crossing in the
cycle. A write scores when v(S15) holds DL's value at the end of the cycle. Prints
    t_rwl_q_ns  worst (largest) RWL-to-Q delay over all reads, and per polarity t_rwl_q0_ns,
                t_rwl_q1_ns
    read_ok, reads, write_ok, writes, t_wwl_flip_ns (worst WWL 50% to S15 50% over the writes
                that flip the cell)
    i_idle_vdda_na, i_idle_vdd_na   each supply's mean current over the last IDLE_WINDOW of each
                run (CLK low, precharge on, no word line), the larger of the runs; positive when
                the supply sources current. With VDDA and VDD apart (design review R11) a path
                between the two pins shows here as one supply sourcing what the other sinks.

keep: one read held with CLK high. At the last point before CLK falls (or the end of the data)
    keep_ok         1 if Q is above VDD/2 and the sense output xsa.so is below VDD/2 (RBL above the
                    sense trip), else 0
    rbl_end_v_frac  RBL / VDD there
    t_decay_us      only when Q fell back during the hold: RWL15 50% rise to Q's 50% fall

Figures go to stdout as "name = value"; errors go to stderr with a non-zero exit (2 for missing or
garbled data, 1 for a read the bench could not time).
"""

import os
import sys

import numpy as np


class DataError(Exception):
    """Missing, truncated or garbled input."""


class BenchError(Exception):
    """Data that are readable but do not make a measurable bench run."""


def load(path):
    """Read a wrdata file with a header of names; return {name: array}, 'time' included."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as f:
        line = f.readline()
        while line.startswith("#"):          # a generated test case's own header
            line = f.readline()
        header = line.split()
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise DataError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise DataError(f"{path}:{n}: not a number: {line.strip()[:60]}")
    if not header or header[0] != "time":
        raise DataError(f"{path}: no header line starting with 'time' (wr_vecnames unset?)")
    if len(set(header)) != len(header):
        raise DataError(f"{path}: repeated column names")
    if len(rows) < 10:
        raise DataError(f"{path}: only {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite values")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise DataError(f"{path}: time does not increase")
    out = {}
    for i, name in enumerate(header):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        out[key] = data[:, i]
    return out


def need(d, *names):
    missing = [n for n in names if n not in d]
    if missing:
        raise DataError("missing columns: " + ", ".join(missing))
    return [d[n] for n in names]


def crossings(t, v, level, direction=0):
    """Times where v crosses level, linearly interpolated. direction: +1 rising, -1 falling, 0 both."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    out = []
    for i in range(len(v) - 1):
        a, b = v[i], v[i + 1]
        rising = a < 0 <= b
        falling = a > 0 >= b
        if (rising and direction >= 0) or (falling and direction <= 0):
            out.append(t[i] + (t[i + 1] - t[i]) * (-a) / (b - a))
    return np.array(out)


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise DataError(f"time {when:.4g} s outside the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def supply(d):
    (vdd,) = need(d, "vdd")
    v = float(np.median(vdd))
    if not 0.5 < v < 2.0:
        raise DataError(f"supply {v} V out of range")
    return v


def worst(values):
    """The largest of the values (a delay's worst); refuses an empty list."""
    values = list(values)
    if not values:
        raise BenchError("nothing to take the worst of")
    return max(values)


def column_cycles(d):
    """Analyse one run of benches/column.sp; return (reads, writes) as lists of dicts."""
    t, clk, ren, wen, dl, rwl, wwl, q, s = need(
        d, "time", "clki", "renl", "wenl", "dl", "rwl15", "wwl15", "q", "s15")
    vdd = supply(d)
    half = vdd / 2
    starts = crossings(t, clk, half, +1)
    if len(starts) == 0:
        raise DataError("no rising clock edge")
    period = np.median(np.diff(starts)) if len(starts) > 1 else None
    reads, writes = [], []
    for k, t0 in enumerate(starts):
        is_read = value_at(t, ren, t0) > half
        is_write = value_at(t, wen, t0) > half
        if is_read and is_write:
            raise BenchError(f"cycle at {t0:.4g} s is both a read and a write")
        if not (is_read or is_write):
            continue                          # idle cycle
        if k + 1 < len(starts):
            t1 = starts[k + 1]
        else:
            if period is None or t[-1] < t0 + 0.9 * period:
                raise DataError(f"data end at {t[-1]:.4g} s cuts the last cycle short")
            t1 = t0 + 0.9 * period
        end = t1 - 0.02 * (t1 - t0)          # just before the next cycle's edge
        win = (t >= t0) & (t <= t1)
        tw = t[win]
        if is_read:
            expected = int(value_at(t, s, t0) > half)
            q_start = int(value_at(t, q, t0) > half)
            q_end = value_at(t, q, end)
            got = int(q_end > half)
            r = {"t": t0, "expected": expected, "got": got, "ok": got == expected
                 and abs(q_end - expected * vdd) < 0.2 * vdd, "delay": None}
            if q_start == expected:
                raise BenchError(f"read at {t0:.4g} s does not change Q: reorder the bench")
            up = crossings(tw, rwl[win], half, +1)
            qx = crossings(tw, q[win], half, 0)
            if r["ok"] and len(up) and len(qx):
                r["delay"] = qx[-1] - up[0]
            reads.append(r)
        elif is_write:
            data = int(value_at(t, dl, t0) > half)
            before = int(value_at(t, s, t0) > half)
            s_end = value_at(t, s, end)
            ok = abs(s_end - data * vdd) < 0.2 * vdd
            w = {"t": t0, "data": data, "ok": ok, "flip": None}
            up = crossings(tw, wwl[win], half, +1)
            sx = crossings(tw, s[win], half, 0)
            if ok and before != data and len(up) and len(sx):
                w["flip"] = sx[-1] - up[0]
            writes.append(w)
    return reads, writes


IDLE_WINDOW = 1e-9


def idle_currents(d):
    """(VDDA, VDD) mean supply currents in A over the last IDLE_WINDOW of one run, positive when
    sourcing (ngspice's branch current of a source is negative then)."""
    t, ia, iv, clk = need(d, "time", "i(vdda)", "i(vdd)", "clki")
    vdd = supply(d)
    if t[-1] - t[0] < 2 * IDLE_WINDOW:
        raise DataError("run too short for an idle window")
    sel = t >= t[-1] - IDLE_WINDOW
    if np.count_nonzero(sel) < 3:
        raise DataError("fewer than 3 time points in the idle window")
    if np.max(clk[sel]) > 0.1 * vdd:
        raise BenchError("CLK is not low in the idle window at the end of the run")
    span = t[sel][-1] - t[sel][0]
    return tuple(-float(np.trapezoid(i[sel], t[sel])) / span for i in (ia, iv))


def main_column(paths):
    reads, writes, idle = [], [], []
    for p in paths:
        d = load(p)
        r, w = column_cycles(d)
        reads += r
        writes += w
        idle.append(idle_currents(d))
    if not reads:
        raise BenchError("no read cycle")
    if not writes:
        raise BenchError("no write cycle")
    read_ok = sum(r["ok"] for r in reads)
    write_ok = sum(w["ok"] for w in writes)
    print(f"read_ok = {read_ok}")
    print(f"reads = {len(reads)}")
    print(f"write_ok = {write_ok}")
    print(f"writes = {len(writes)}")
    print(f"i_idle_vdda_na = {worst(i[0] for i in idle) * 1e9:.4f}")
    print(f"i_idle_vdd_na = {worst(i[1] for i in idle) * 1e9:.4f}")
    flips = [w["flip"] for w in writes if w["flip"] is not None]
    if flips:
        print(f"t_wwl_flip_ns = {worst(flips) * 1e9:.4f}")
    untimed = [r for r in reads if r["delay"] is None]
    for pol in (0, 1):
        ds = [r["delay"] for r in reads if r["expected"] == pol and r["delay"] is not None]
        if ds:
            print(f"t_rwl_q{pol}_ns = {worst(ds) * 1e9:.4f}")
    if untimed:
        raise BenchError(f"{len(untimed)} of {len(reads)} reads failed or could not be timed "
                         "(first at %.4g s); t_rwl_q_ns not printed" % untimed[0]["t"])
    print(f"t_rwl_q_ns = {worst(r['delay'] for r in reads) * 1e9:.4f}")


def main_keep(path):
    d = load(path)
    t, clk, rwl, rbl, q, so = need(d, "time", "clki", "rwl15", "rbl", "q", "xsa.so")
    vdd = supply(d)
    half = vdd / 2
    rise = crossings(t, clk, half, +1)
    if len(rise) != 1:
        raise DataError(f"{len(rise)} rising clock edges; the keep bench has one")
    fall = crossings(t, clk, half, -1)
    fall = fall[fall > rise[0]]
    t_end = fall[0] - 0.1e-9 if len(fall) else t[-1]
    up = crossings(t, rwl, half, +1)
    if len(up) != 1:
        raise BenchError(f"RWL15 rises {len(up)} times; the keep bench reads once")
    q_end = value_at(t, q, t_end)
    so_end = value_at(t, so, t_end)
    rbl_end = value_at(t, rbl, t_end)
    keep_ok = int(q_end > half and so_end < half)
    print(f"keep_ok = {keep_ok}")
    print(f"rbl_end_v_frac = {rbl_end / vdd:.4f}")
    print(f"t_hold_us = {(t_end - rise[0]) * 1e6:.4f}")
    sel = (t > up[0]) & (t <= t_end)
    qfall = crossings(t[sel], q[sel], half, -1)
    if len(qfall):
        print(f"t_decay_us = {(qfall[0] - up[0]) * 1e6:.4f}")


def main(argv):
    if len(argv) < 3 or argv[1] not in ("column", "keep"):
        print(__doc__, file=sys.stderr)
        return 2
    base = os.environ.get("SIGNOFF_DIR", "")
    paths = [os.path.join(base, p) for p in argv[2:]]
    try:
        if argv[1] == "column":
            main_column(paths)
        else:
            if len(paths) != 1:
                raise DataError("keep takes one file")
            main_keep(paths[0])
    except DataError as e:
        print(f"column_meas: bad data: {e}", file=sys.stderr)
        return 2
    except BenchError as e:
        print(f"column_meas: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
