#!/usr/bin/env python3
"""The estimator on regions with exact rates: its intervals' coverage over many seeds, its cost.

Usage: python3 scripts/estimator_study.py [--seeds 100] [--jobs 4] [--n-keep K --burn B
       --n-second N --defensive W --inflate C] [--no-speed]
       (docs/estimator-study.md: python3 scripts/estimator_study.py --seeds 100 --jobs 4)

For each case, gibbs_rate (or gibbs_rate_parts) is run with seeds 1000 .. 1000+n-1, and the table
gives how many intervals held the exact rate, the mean and standard deviation of rate/exact - 1,
its largest size, the mean relative half-width, the mean evaluations, the mean effective sample
size of the second stage and the modes found. The second table, at seed 1, gives the estimate,
its interval and evaluations per stage, the binomial count of plain Monte Carlo for the same
relative half-width, and minimum-norm IS run to it from a start of its own (its evaluations, its
rate against exact, and whether it reached the width within 2,000,000 evaluations). A case whose
intervals held the exact rate fewer than 92 times in 100 is listed as a miss under the table.
"""
import argparse
import math
import os
import sys
import time
from multiprocessing import Pool

import numpy as np
from scipy import stats

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import estimator  # noqa: E402
from model.estimator import gibbs_rate, gibbs_rate_parts, speed, speed_parts  # noqa: E402

HELD_LEAST = 92          # of 100: the coverage that the defaults' cuts must keep


def unit(d):
    u = np.arange(1.0, d + 1.0)
    return u / np.linalg.norm(u)


def half_plane(beta, u):
    return lambda X: beta - X @ u


def union_6d(X):
    return np.minimum(4.5 - X[:, 0], 4.8 - X[:, 1])


def cases():
    """(name, d, margin or list of margins, exact rate, x0)"""
    out = []
    for d in (2, 6):
        for beta in (3.0, 6.0, 12.0):
            out.append((f"half-plane, d={d}, beta={beta:g}", d, half_plane(beta, unit(d)),
                        stats.norm.sf(beta), None))
    out.append(("half-plane, d=24, beta=6", 24, half_plane(6.0, unit(24)), stats.norm.sf(6.0), None))
    b = stats.norm.isf(1 - math.sqrt(1 - 1e-3))
    out.append(("union of two half-planes, d=2", 2, lambda X: np.minimum(b - X[:, 0], b - X[:, 1]),
                1 - stats.norm.cdf(b) ** 2, None))
    p1, p2 = stats.norm.sf(4.5), stats.norm.sf(4.8)
    out.append(("union of two half-planes at 4.5 and 4.8, 90 degrees, d=6, as one region", 6,
                union_6d, p1 + p2 - p1 * p2, None))
    c = np.array([1.5, 0.0])
    R = math.sqrt(stats.ncx2.isf(1e-3, 2, c @ c))
    out.append(("outside of an offset disc, d=2", 2, lambda X: R - np.linalg.norm(X - c, axis=1),
                stats.ncx2.sf(R * R, 2, c @ c), None))
    R0 = math.sqrt(stats.chi2.isf(1e-3, 2))
    for x0 in (np.array([R0 + 0.1, 0.0]), None):
        out.append((f"outside of a centred disc, d=2 ({'x0 given' if x0 is not None else 'scanned'})",
                    2, lambda X: R0 - np.linalg.norm(X, axis=1), 1e-3, x0))
    u4 = unit(4)
    out.append(("two parts, d=4, beta 5 and 5.5", 4,
                [lambda X: 5.0 - X @ u4, lambda X: 5.5 + X @ u4],
                stats.norm.sf(5.0) + stats.norm.sf(5.5), None))
    return out


KW = {}     # settings other than the defaults


def run(margin, d, seed, x0):
    if isinstance(margin, list):
        return gibbs_rate_parts(margin, d, seed=seed, **KW)
    return gibbs_rate(margin, d, seed=seed, x0=x0, **KW)


def one(task):
    i, seed = task
    name, d, margin, exact, x0 = cases()[i]
    r = run(margin, d, seed, x0)
    return (r.ci_low <= exact <= r.ci_high, r.rate / exact - 1, r.rel_halfwidth, r.evals, r.ess,
            r.modes)


def speed_row(i):
    name, d, margin, exact, x0 = cases()[i]
    r = run(margin, d, 1, x0)
    if isinstance(margin, list):
        evals_mc, m = speed_parts(r, margin, d, seed=1)
    else:
        evals_mc, m = speed(r, margin, d, seed=1, x0=x0)
    return (f"| {name} | {r.rate / exact:.3f} | {r.ci_low / exact:.3f} to {r.ci_high / exact:.3f} | "
            f"{r.evals_stage1} | {r.evals_stage2} | {r.ess:.0f} | {evals_mc:.3g} | {m.evals} | "
            f"{m.rate / exact:.3f} | {'yes' if m.reached else 'no'} |")


def init(kw):
    KW.update(kw)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, default=100)
    ap.add_argument("--jobs", type=int, default=1, help="worker processes")
    for k in ("n_keep", "burn", "n_second"):
        ap.add_argument("--" + k.replace("_", "-"), type=int, default=None)
    ap.add_argument("--defensive", type=float, default=None, help="second stage: defensive weight")
    ap.add_argument("--inflate", type=float, default=None, help="second stage: factor on the fit")
    ap.add_argument("--no-speed", action="store_true", help="coverage only")
    args = ap.parse_args()
    if args.seeds < 1 or args.jobs < 1:
        sys.exit("estimator_study: --seeds and --jobs must be at least 1")
    kw = {k: getattr(args, k) for k in ("n_keep", "burn", "n_second", "defensive", "inflate")
          if getattr(args, k) is not None}
    KW.update(kw)
    t0 = time.time()
    setting = {"n_keep": estimator.N_KEEP, "burn": estimator.BURN, "n_second": estimator.N_SECOND,
               **kw}
    opts = "".join(f" --{k.replace('_', '-')} {v:g}" for k, v in kw.items())
    opts += " --no-speed" if args.no_speed else ""
    print("# The estimator on regions with exact rates\n")
    print(f"Made by `python3 scripts/estimator_study.py --seeds {args.seeds}{opts}` (model/estimator.py "
          f"with K = {setting['n_keep']} kept after {setting['burn']} sweeps a chain, "
          f"N = {setting['n_second']:,} second-stage draws"
          f"{', and ' + str({k: kw[k] for k in ('defensive', 'inflate') if k in kw}) if 'defensive' in kw or 'inflate' in kw else ''}).\n")
    print(f"## Coverage over seeds 1000 to {999 + args.seeds}\n")
    print("| case | exact | held | mean error | sd of error | largest error | mean rel. half-width | "
          "mean evaluations | mean ESS | modes |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    cs = cases()
    misses = []
    with Pool(args.jobs, initializer=init, initargs=(kw,)) as pool:
        for i, (name, d, margin, exact, x0) in enumerate(cs):
            rows = pool.map(one, [(i, s) for s in range(1000, 1000 + args.seeds)])
            held = sum(r[0] for r in rows)
            err = np.array([r[1] for r in rows])
            modes = np.array([r[5] for r in rows])
            print(f"| {name} | {exact:.4g} | {held}/{args.seeds} | {err.mean():+.2%} | {err.std():.2%} | "
                  f"{np.abs(err).max():.2%} | {np.mean([r[2] for r in rows]):.2%} | "
                  f"{np.mean([r[3] for r in rows]):,.0f} | {np.mean([r[4] for r in rows]):,.0f} | "
                  f"{modes.min()} to {modes.max()} |", flush=True)
            if held < HELD_LEAST * args.seeds / 100:
                misses.append(f"{name}: {held} of {args.seeds}")
        print("\nMisses (held fewer than 92 in 100): " + ("; ".join(misses) if misses else "none") + ".")
        if not args.no_speed:
            print("\n## Evaluations at seed 1, against plain Monte Carlo and minimum-norm IS\n")
            print("| case | rate / exact | 95% interval / exact | stage 1 | stage 2 | ESS | MC (binomial) | "
                  "MNIS | MNIS rate / exact | MNIS reached |")
            print("|---|---|---|---|---|---|---|---|---|---|")
            for row in pool.map(speed_row, range(len(cs))):
                print(row, flush=True)
    print(f"\nRun time {time.time() - t0:.0f} s on {args.jobs} worker{'s' if args.jobs > 1 else ''}.")


if __name__ == "__main__":
    main()
