"""The rare-event benches (command benches rare, rare_access and rare_hold): the cell model fitted
at signoff's corner (model/fit.py), its failure rates by the Gibbs-sampling estimator
(model/estimator.py), and beside each rate what plain Monte Carlo and minimum-norm importance
sampling need for the same 95% interval on the same model and seed.

    python3 -m model.rare read      bench rare (ss, 0.9 V): the read-current threshold at which the
                                    model's rate is 1e-3, the estimate against 10^6-sample brute
                                    force on the model at that threshold
    python3 -m model.rare access    bench rare_access (ss, 0.9 V): the rate of read current below
                                    the current that just meets the access row, which column runs
                                    with RD weakened give (meas/access_req.py, design review R15)
    python3 -m model.rare hold      bench rare_hold (ss, 0.8 V): the hold failure rate, the two
                                    lobes estimated part by part

Failure sets, x ~ N(0, I) in each device's sigma (model/cell.py):
    read:   I(x_RD, x_RA) < I_th, as the margin I / I_th - 1 < 0
    hold:   lobe_k(x_PUL, x_PDL, x_PUR, x_PDR) < 0 for either lobe k (the cell holds no state)

Each writes the fitted parameters to model_params.json in the run folder (for the datasheet's
plots). Prints name = number lines; exits non-zero, with a message, on any failure (a fit, a simulation,
a non-finite model value, an estimate with no failing sample).
"""
import math
import os
import sys
import time

import numpy as np

from meas import access_req
from model import cell, estimator, fit
from model.bench import threshold_at_rate

SEED = 20261225          # the estimator's seed; brute force and the threshold take others
SEED_BRUTE = 7
N_BRUTE = 10 ** 6
T_ACCESS = 6e-9          # the specification's access row at 0.9 V


def read_margin(p, i_th):
    """I(x) / I_th - 1: negative where the read current is below the threshold (a ratio, not a
    log, so that a current that underflows to zero is a failure, not a non-finite value)."""
    def margin(x):
        return cell.read_current(x, p) / i_th - 1.0
    return margin


def lobe_margin(p, k):
    """Lobe k's margin in volts: negative where that lobe has closed."""
    def margin(x):
        return cell.hold_lobes(x, p)[:, k]
    return margin


def rate_lines(name, result):
    return [(f"{name}", result.rate), (f"{name}_ci_low", result.ci_low),
            (f"{name}_ci_high", result.ci_high)]


def speed_lines(result, evals_mc, mnis):
    """The Gibbs estimate's evaluations per stage, the second stage's effective sample size and the
    modes found, beside the evaluations that plain MC (binomial) and minimum-norm IS (run: mnis,
    its Result) need for the same 95% interval."""
    return [("evals_stage1", result.evals_stage1), ("evals_stage2", result.evals_stage2),
            ("ess", result.ess), ("modes", result.modes),
            ("evals_gibbs", result.evals), ("evals_mc", evals_mc), ("evals_mnis", mnis.evals),
            ("mnis_reached", int(mnis.reached)), ("mnis_rate", mnis.rate),
            ("rel_halfwidth_pct", 100.0 * result.rel_halfwidth)]


def bench_read(c):
    p = fit.fit_corner(c, parts=("read",))
    p.save(os.path.join(c.workdir, "model_params.json"))
    i_th = threshold_at_rate(p)
    m = read_margin(p, i_th)
    g = estimator.gibbs_rate(m, 2, seed=SEED)
    b = estimator.brute_force(m, 2, N_BRUTE, SEED_BRUTE)
    if b.hits == 0:
        raise ValueError("brute force found no failure: no rate to compare")
    lines = [("ith_ua", i_th * 1e6), ("rate_err_pct", 100.0 * abs(g.rate - b.rate) / b.rate)]
    lines += rate_lines("gibbs_rate", g) + rate_lines("brute_rate", b)
    lines += [("brute_hits", b.hits), ("brute_evals", b.evals)]
    lines += [("mlfp_beta", float(np.linalg.norm(g.mlfp)))]
    return lines + speed_lines(g, *estimator.speed(g, m, 2, SEED))


def bench_access(c):
    p = fit.fit_corner(c, parts=("read",))
    p.save(os.path.join(c.workdir, "model_params.json"))
    log = access_req.run(c.workdir, c.header, c.netlist)
    req = access_req.analyse(c.workdir, log, T_ACCESS)
    i_req = req["i_req_ua"] * 1e-6
    m = read_margin(p, i_req)
    g = estimator.gibbs_rate(m, 2, seed=SEED)
    i_nom = float(cell.read_current(np.zeros((1, 2)), p)[0])
    lines = [(f"req_{k}", v) for k, v in req.items()]
    lines += [("i_model_nom_ua", i_nom * 1e6)] + rate_lines("fail_rate", g)
    lines += [("mlfp_beta", float(np.linalg.norm(g.mlfp)))]
    return lines + speed_lines(g, *estimator.speed(g, m, 2, SEED))


def bench_hold(c):
    p = fit.fit_corner(c, parts=("hold",))
    p.save(os.path.join(c.workdir, "model_params.json"))
    margins = [lobe_margin(p, k) for k in range(2)]
    g = estimator.gibbs_rate_parts(margins, 4, seed=SEED)
    lines = [("hold_nom_mv", float(cell.hold_margin(np.zeros((1, 4)), p)[0]) * 1e3)]
    lines += rate_lines("fail_rate", g)
    for k, part in enumerate(g.parts):
        lines += [(f"lobe{k}_rate", part.rate), (f"lobe{k}_beta", float(np.linalg.norm(part.mlfp))),
                  (f"lobe{k}_ess", part.ess)]
    return lines + speed_lines(g, *estimator.speed_parts(g, margins, 4, SEED))


BENCHES = {"read": bench_read, "access": bench_access, "hold": bench_hold}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m model.rare {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    t0 = time.time()
    try:
        c = fit.Corner.from_env()
        lines = BENCHES[argv[1]](c) + [("bench_s", time.time() - t0)]
        for name, v in lines:
            if not math.isfinite(v):
                raise ValueError(f"{name} is not finite ({v})")
    except (ValueError, RuntimeError, OSError, access_req.WaveError) as e:
        print(f"model.rare {argv[1]}: {e}", file=sys.stderr)
        return 1
    for name, v in lines:
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
