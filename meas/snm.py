#!/usr/bin/env python3
"""Static noise margin of a bitcell from its two inverter curves (the butterfly).

Reads, from the folder $SIGNOFF_DIR (or --dir DIR):
  hold_q.txt   Q swept, QB measured: rows "Q QB"   (curve f: QB = f(Q))
  hold_qb.txt  QB swept, Q measured: rows "QB Q"   (curve g: Q = g(QB))
and prints "snm_mv = X": the side, in mV, of the largest square that fits in the smaller lobe,
then each lobe's (snm_q0_mv: Q = 0 held, upper left; snm_q1_mv: Q = 1 held, lower right).

Method (exact for monotone curves, the same square as the 45-degree rotation method): in the
plane (x = Q, y = QB) a square with sides parallel to the axes lies inside a lobe exactly when two
opposite corners do, one on each curve, both on one line x - y = c. Along that line the square's
side is the difference of the x where the line meets curve f and where it meets curve g:
    d(c) = x_f(c) - x_g(c).
The upper-left lobe (Q = 0 held) is max d, the lower-right lobe (Q = 1 held) is max(-d); the SNM is
the smaller. Between samples both curves are taken as straight lines, so d is piecewise linear in
c and its largest value lies on a sample of either curve: d is evaluated at all of them.

Input that is missing, not finite, too short, not swept upwards, or not an inverter curve
(output rising with input) is refused with a message on stderr and a non-zero exit.
"""
import argparse
import os
import sys

import numpy as np

MIN_POINTS = 20        # a 5 mV sweep of 0.9 V gives 181
RISE_TOL = 1e-3        # V: an output may rise by this much between samples (solver noise)


class CurveError(ValueError):
    pass


def read_curve(path):
    """Two columns (swept input, measured output) from a text file; '#' starts a comment."""
    if not os.path.isfile(path):
        raise CurveError(f"missing curve file: {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            parts = line.split()
            if len(parts) != 2:
                raise CurveError(f"{path}:{n}: expected 2 columns, got {len(parts)}")
            try:
                rows.append((float(parts[0]), float(parts[1])))
            except ValueError:
                raise CurveError(f"{path}:{n}: not a number: {line!r}")
    if not rows:
        raise CurveError(f"{path}: no data")
    return np.array(rows)


def check_curve(vin, vout, name, min_swing=0.5):
    """Refuse a curve that is too short, not finite, not swept upwards or rising; and, unless
    min_swing is 0, one whose output swings less than min_swing of the sweep (not an inverter)."""
    if len(vin) < MIN_POINTS:
        raise CurveError(f"{name}: {len(vin)} points, need at least {MIN_POINTS}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise CurveError(f"{name}: non-finite value")
    if np.any(np.diff(vin) <= 0):
        raise CurveError(f"{name}: swept input is not strictly increasing")
    if np.any(np.diff(vout) > RISE_TOL):
        raise CurveError(f"{name}: output rises with input; not an inverter curve")
    span = vin[-1] - vin[0]
    if vout[0] - vout[-1] < min_swing * span:
        raise CurveError(f"{name}: output swings less than half the sweep; not an inverter curve")


def diagonal_gap(q_in, qb_out, qb_in, q_out, min_swing=0.5):
    """d(c) = x_f(c) - x_g(c) on the lines x - y = c that both curves meet: (c, x_f, x_g), c
    increasing, on the union of both curves' samples (the curves checked first, check_curve)."""
    q_in, qb_out, qb_in, q_out = (np.asarray(a, dtype=float) for a in (q_in, qb_out, qb_in, q_out))
    check_curve(q_in, qb_out, "curve QB(Q)", min_swing)
    check_curve(qb_in, q_out, "curve Q(QB)", min_swing)
    if abs(q_in[0] - qb_in[0]) > 0.01 * (q_in[-1] - q_in[0]) or \
            abs(q_in[-1] - qb_in[-1]) > 0.01 * (q_in[-1] - q_in[0]):
        raise CurveError("the two sweeps do not cover the same range")
    # c = x - y along each curve, strictly increasing along f (x up, y down) and, for g,
    # increasing as QB falls: reverse g's samples.
    cf = q_in - qb_out
    cg = (q_out - qb_in)[::-1]
    xg = q_out[::-1]
    lo, hi = max(cf[0], cg[0]), min(cf[-1], cg[-1])
    if not lo < hi:
        raise CurveError("the curves share no diagonal; not a butterfly")
    c = np.union1d(cf, cg)
    c = np.concatenate(([lo], c[(c > lo) & (c < hi)], [hi]))
    return c, np.interp(c, cf, q_in), np.interp(c, cg, xg)


def signed_lobes(q_in, qb_out, qb_in, q_out):
    """Each lobe's square side with a sign, for a cell that may have lost a state: (q0, q1), in
    the curves' unit. Where a lobe is open it is the largest square of that lobe, as snm_lobes
    gives it; where it is closed (the curves no longer cross on its side) it is negative.

    The curves need not swing (a cell that lost a state has an inverter stuck near a rail), only
    be finite, long enough, swept upwards and not rising. With d(c) = x_f(c) - x_g(c)
    (diagonal_gap): the upper-left lobe (Q = 0 held) lies where d > 0 on the side c <= 0 of the
    diagonal Q = QB, the lower-right (Q = 1) where d < 0 on the side c >= 0. Lobe q0 is the
    largest d over the run of d > 0 that holds the largest d on c <= 0 (a lobe that reaches past
    the diagonal is measured whole); when no d on c <= 0 is positive, the lobe is closed and q0
    is that largest d, <= 0. Likewise q1 with -d on c >= 0. The run keeps each lobe apart from the
    other's stable corner, where d meets 0 (snm_lobes reads about 0 for a closed lobe there).
    A closed lobe's value is its sign: past closure it jumps (the stable point vanishes), so only
    an open lobe's size is a margin."""
    c, x_f, x_g = diagonal_gap(q_in, qb_out, qb_in, q_out, min_swing=0.0)
    d = x_f - x_g
    out = []
    for sgn, side in ((1.0, c <= 0), (-1.0, c >= 0)):
        s = sgn * d
        idx = np.flatnonzero(side)
        i = int(idx[np.argmax(s[idx])])
        if s[i] <= 0:
            out.append(float(s[i]))
            continue
        a = b = i
        while a > 0 and s[a - 1] > 0:
            a -= 1
        while b < len(s) - 1 and s[b + 1] > 0:
            b += 1
        out.append(float(np.max(s[a:b + 1])))
    return tuple(out)


def snm_squares(q_in, qb_out, qb_in, q_out):
    """The largest square of each lobe: ((side, x0, y0) upper-left, Q = 0 held; (side, x0, y0)
    lower-right, Q = 1 held), with (x0, y0) the square's lower-left corner in (Q, QB).

    f: QB = f(Q) sampled as (q_in, qb_out); g: Q = g(QB) sampled as (qb_in, q_out).
    A lobe that does not exist gives a side of 0 or below.
    """
    c, x_f, x_g = diagonal_gap(q_in, qb_out, qb_in, q_out)
    d = x_f - x_g
    i, j = int(np.argmax(d)), int(np.argmax(-d))
    # upper-left: from g's corner (x_g, x_g - c) to f's; lower-right: from f's corner to g's
    upper = (float(d[i]), float(x_g[i]), float(x_g[i] - c[i]))
    lower = (float(-d[j]), float(x_f[j]), float(x_f[j] - c[j]))
    return upper, lower


def snm_lobes(q_in, qb_out, qb_in, q_out):
    """Largest square side in each lobe: (upper-left lobe, Q = 0 held; lower-right, Q = 1 held).
    A lobe that does not exist gives a value of 0 or below."""
    upper, lower = snm_squares(q_in, qb_out, qb_in, q_out)
    return upper[0], lower[0]


def snm(q_in, qb_out, qb_in, q_out):
    """The static noise margin: the smaller lobe's square side, in the curves' unit."""
    return min(snm_lobes(q_in, qb_out, qb_in, q_out))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                    help="folder holding hold_q.txt and hold_qb.txt (default: $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    if not args.dir:
        print("snm.py: no folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    try:
        fq = read_curve(os.path.join(args.dir, "hold_q.txt"))
        fqb = read_curve(os.path.join(args.dir, "hold_qb.txt"))
        lobe_q0, lobe_q1 = snm_lobes(fq[:, 0], fq[:, 1], fqb[:, 0], fqb[:, 1])
    except CurveError as e:
        print(f"snm.py: {e}", file=sys.stderr)
        return 1
    print(f"snm_mv = {1e3 * min(lobe_q0, lobe_q1):.2f}")
    print(f"snm_q0_mv = {1e3 * lobe_q0:.2f}")
    print(f"snm_q1_mv = {1e3 * lobe_q1:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
