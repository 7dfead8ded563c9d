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

Each model is checked on transistors at the estimator's own most likely failure point x* of its
region (of each lobe, for hold), at the row's corner and supply, and refitted along x* where its
failure boundary misses the transistors' by more than 0.1 sigma (model/check.py); the rate is then
the checked model's, and the distance is printed beside it, in sigma (signed: > 0 the transistors
still hold at x*): read_model_at_x (read and access: |ln(I_tr / I_th)| / |grad ln I|) and
hold_model_at_x (the worse lobe's |lobe_tr| / |grad lobe|), with the first fit's distances
(..._fit) before any refit.

Each writes the checked parameters to model_params.json in the run folder (for the datasheet's
plots). Prints name = number lines; exits non-zero, with a message, on any failure (a fit, a simulation,
a non-finite model value, an estimate with no failing sample).
"""
import math
import os
import sys
import time

import numpy as np

from meas import access_req
from model import cell, check, estimator, fit
from model.bench import threshold_at_rate

SEED = 20261225          # the estimator's seed; brute force and the threshold take others
SEED_BRUTE = 7
N_BRUTE = 10 ** 6
T_ACCESS = 6e-9          # the specification's access row at 0.9 V


# I(x) / I_th - 1: negative where the read current is below the threshold (a ratio, not a log,
# so that a current that underflows to zero is a failure, not a non-finite value).
read_margin = check.read_margin
# Lobe k's margin in volts: negative where that lobe has closed.
lobe_margin = check.lobe_margin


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


def read_check_lines(attempts):
    """The read check's figures: the distance at x* (row figure, |d|), signed, before any refit
    (_fit), x* and the currents there, and the refits taken."""
    last, first = attempts[-1], attempts[0]
    return [("read_model_at_x", abs(last.dist)), ("read_model_dist", last.dist),
            ("read_model_dist_fit", first.dist), ("read_refits", len(attempts) - 1),
            ("xstar_beta", last.beta), ("xstar_x_rd", float(last.x[0])),
            ("xstar_x_ra", float(last.x[1])), ("xstar_i_tr_ua", last.i_tr * 1e6),
            ("xstar_i_model_ua", last.i_model * 1e6), ("xstar_grad_lni", last.grad_norm)]


def bench_read(c):
    p = fit.fit_corner(c, parts=("read",))
    p, g, i_th, attempts = check.checked_read(c, p, threshold_at_rate, SEED)
    p.save(os.path.join(c.workdir, "model_params.json"))
    m = read_margin(p, i_th)
    b = estimator.brute_force(m, 2, N_BRUTE, SEED_BRUTE)
    if b.hits == 0:
        raise ValueError("brute force found no failure: no rate to compare")
    lines = [("ith_ua", i_th * 1e6), ("rate_err_pct", 100.0 * abs(g.rate - b.rate) / b.rate)]
    lines += rate_lines("gibbs_rate", g) + rate_lines("brute_rate", b)
    lines += [("brute_hits", b.hits), ("brute_evals", b.evals)]
    lines += [("mlfp_beta", float(np.linalg.norm(g.mlfp)))] + read_check_lines(attempts)
    return lines + speed_lines(g, *estimator.speed(g, m, 2, SEED))


def bench_access(c):
    p = fit.fit_corner(c, parts=("read",))
    log = access_req.run(c.workdir, c.header, c.netlist)
    req = access_req.analyse(c.workdir, log, T_ACCESS)
    i_req = req["i_req_ua"] * 1e-6
    p, g, _, attempts = check.checked_read(c, p, lambda q: i_req, SEED)
    p.save(os.path.join(c.workdir, "model_params.json"))
    m = read_margin(p, i_req)
    i_nom = float(cell.read_current(np.zeros((1, 2)), p)[0])
    lines = [(f"req_{k}", v) for k, v in req.items()]
    lines += [("i_model_nom_ua", i_nom * 1e6)] + rate_lines("fail_rate", g)
    lines += [("mlfp_beta", float(np.linalg.norm(g.mlfp)))] + read_check_lines(attempts)
    return lines + speed_lines(g, *estimator.speed(g, m, 2, SEED))


def hold_check_lines(attempts):
    """The hold check's figures: the worse lobe's distance at x* (row figure, |d|), then each
    lobe's signed distance, its distance before any refit (_fit), x*'s norm, the transistors'
    lobe there and the model's gradient, and the refits taken."""
    last, first = attempts[-1], attempts[0]
    k = check.worst([ch.dist for ch in last])
    lines = [("hold_model_at_x", abs(last[k].dist)), ("hold_model_lobe", k),
             ("hold_refits", len(attempts) - 1)]
    for ch, ch0 in zip(last, first):
        lines += [(f"lobe{ch.lobe}_dist", ch.dist), (f"lobe{ch.lobe}_dist_fit", ch0.dist),
                  (f"lobe{ch.lobe}_beta_fit", ch0.beta), (f"lobe{ch.lobe}_lobe_tr_mv", ch.m_tr * 1e3),
                  (f"lobe{ch.lobe}_grad_mv", ch.grad_norm * 1e3)]
    return lines


def bench_hold(c):
    p = fit.fit_corner(c, parts=("hold",))
    p, g, attempts = check.checked_hold(c, p, SEED)
    p.save(os.path.join(c.workdir, "model_params.json"))
    margins = [lobe_margin(p, k) for k in range(2)]
    lines = [("hold_nom_mv", float(cell.hold_margin(np.zeros((1, 4)), p)[0]) * 1e3)]
    lines += rate_lines("fail_rate", g)
    for k, part in enumerate(g.parts):
        lines += [(f"lobe{k}_rate", part.rate), (f"lobe{k}_beta", float(np.linalg.norm(part.mlfp))),
                  (f"lobe{k}_ess", part.ess)]
    lines += hold_check_lines(attempts)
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
