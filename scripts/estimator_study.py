#!/usr/bin/env python3
"""A study of model/estimator.py on regions with exact rates: the coverage of its 95% intervals over
many seeds, and the evaluations against plain Monte Carlo and minimum-norm IS at seed 1.

Usage: python3 scripts/estimator_study.py [--seeds 100] [--defensive W --inflate C --no-speed]
       (the defaults' study, as in docs/estimator-study.md: python3 scripts/estimator_study.py;
       the report's own g: --defensive 0 --inflate 1; g floored alone: --defensive 1)

For each case, gibbs_rate (or gibbs_rate_parts) at its defaults is run with seeds 1000 .. 1000+n-1,
and the table gives how many intervals held the exact rate, the mean and standard deviation of
rate/exact - 1, its largest size, and the mean relative half-width. The second table, at seed 1,
gives the estimate, its interval and evaluations per stage, the binomial count of plain Monte Carlo
for the same relative half-width, and minimum-norm IS run to it (its evaluations, its rate against
exact, and whether it reached the width within 2,000,000 evaluations). One core; a few minutes.
"""
import argparse
import math
import os
import sys
import time

import numpy as np
from scipy import stats

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.estimator import gibbs_rate, gibbs_rate_parts, speed, speed_parts  # noqa: E402


def unit(d):
    u = np.arange(1.0, d + 1.0)
    return u / np.linalg.norm(u)


def cases():
    """(name, d, margin or list of margins, exact rate, x0)"""
    out = []
    for d in (2, 6):
        for beta in (3.0, 6.0, 12.0):
            u = unit(d)
            out.append((f"half-plane, d={d}, beta={beta:g}", d, (lambda X, b=beta, u=u: b - X @ u),
                        stats.norm.sf(beta), None))
    b = stats.norm.isf(1 - math.sqrt(1 - 1e-3))
    out.append(("union of two half-planes, d=2", 2, lambda X: np.minimum(b - X[:, 0], b - X[:, 1]),
                1 - stats.norm.cdf(b) ** 2, None))
    c = np.array([1.5, 0.0])
    R = math.sqrt(stats.ncx2.isf(1e-3, 2, c @ c))
    out.append(("outside of an offset disc, d=2", 2, lambda X: R - np.linalg.norm(X - c, axis=1),
                stats.ncx2.sf(R * R, 2, c @ c), None))
    R0 = math.sqrt(stats.chi2.isf(1e-3, 2))
    out.append(("outside of a centred disc, d=2 (x0 given)", 2, lambda X: R0 - np.linalg.norm(X, axis=1),
                1e-3, np.array([R0 + 0.1, 0.0])))
    u4 = unit(4)
    out.append(("two parts, d=4, beta 5 and 5.5", 4,
                [lambda X: 5.0 - X @ u4, lambda X: 5.5 + X @ u4],
                stats.norm.sf(5.0) + stats.norm.sf(5.5), None))
    return out


KW = {}     # second-stage settings other than the defaults


def run(margin, d, seed, x0):
    if isinstance(margin, list):
        return gibbs_rate_parts(margin, d, seed=seed, **KW)
    return gibbs_rate(margin, d, seed=seed, x0=x0, **KW)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, default=100)
    ap.add_argument("--defensive", type=float, default=None, help="second stage: defensive weight")
    ap.add_argument("--inflate", type=float, default=None, help="second stage: factor on the fit")
    ap.add_argument("--no-speed", action="store_true", help="coverage only")
    args = ap.parse_args()
    for k in ("defensive", "inflate"):
        if getattr(args, k) is not None:
            KW[k] = getattr(args, k)
    if args.seeds < 1:
        sys.exit("estimator_study: --seeds must be at least 1")
    t0 = time.time()
    print("# The estimator on regions with exact rates\n")
    opts = "".join(f" --{k} {v:g}" for k, v in KW.items()) + (" --no-speed" if args.no_speed else "")
    print(f"Made by `python3 scripts/estimator_study.py --seeds {args.seeds}{opts}` (model/estimator.py "
          f"at its defaults{', but ' + str(KW) if KW else ''}: K = 100 kept after 20 sweeps, "
          "N = 5,000 second-stage draws).\n")
    print(f"## Coverage over seeds 1000 to {999 + args.seeds}\n")
    print("| case | exact | held | mean error | sd of error | largest error | mean rel. half-width |")
    print("|---|---|---|---|---|---|---|")
    for name, d, margin, exact, x0 in cases():
        err, hw, held = [], [], 0
        for s in range(1000, 1000 + args.seeds):
            r = run(margin, d, s, x0)
            held += r.ci_low <= exact <= r.ci_high
            err.append(r.rate / exact - 1)
            hw.append(r.rel_halfwidth)
        err = np.array(err)
        print(f"| {name} | {exact:.4g} | {held}/{args.seeds} | {err.mean():+.2%} | {err.std():.2%} | "
              f"{np.abs(err).max():.2%} | {np.mean(hw):.2%} |", flush=True)
    if args.no_speed:
        print(f"\nRun time {time.time() - t0:.0f} s on one core.")
        return
    print("\n## Evaluations at seed 1, against plain Monte Carlo and minimum-norm IS\n")
    print("| case | rate / exact | 95% interval / exact | stage 1 | stage 2 | MC (binomial) | "
          "MNIS | MNIS rate / exact | MNIS reached |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, d, margin, exact, x0 in cases():
        r = run(margin, d, 1, x0)
        if isinstance(margin, list):       # MNIS of each part to that part's width, evaluations added
            evals_mc, m = speed_parts(r, margin, d, seed=1)
            mn_evals, mn_rate, reached = m.evals, m.rate, m.reached
        else:
            evals_mc, m = speed(r, margin, d, seed=1, x0=x0)
            mn_evals, mn_rate, reached = m.evals, m.rate, m.reached
        print(f"| {name} | {r.rate / exact:.3f} | {r.ci_low / exact:.3f} to {r.ci_high / exact:.3f} | "
              f"{r.evals_stage1} | {r.evals_stage2} | {evals_mc:.3g} | {mn_evals} | "
              f"{mn_rate / exact:.3f} | {'yes' if reached else 'no'} |", flush=True)
    print(f"\nRun time {time.time() - t0:.0f} s on one core.")


if __name__ == "__main__":
    main()
