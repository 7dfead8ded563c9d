"""The model bench (command bench `model`, cell dactyl_bitcell): fit the cell model at signoff's
corner and judge its read current against transistors at points left out of the fit.

    python3 -m model.bench          (signoff sets SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, _VDD, _TEMP)

Steps, all in $SIGNOFF_DIR, every simulation afresh (model/fit.py):
1. fit the model (sigmas, read current, hold lobes, leakage); the parameters go to model_params.json;
2. the 1e-3 threshold: the 0.1% quantile of the model's read current over N_DRAWS draws of
   x ~ N(0, I_2) with the fixed seed SEED;
3. the most likely failure point at that threshold and at the far threshold I_FAR (2 uA, inside the
   fitted range, which reaches about 1 uA): the point of {I(x) = I_th} nearest the origin;
4. the transistor read current at the held-out points, in one ngspice session (model_check),
   against the model: nominal, RD and RA together at +3 and -3 sigma, the two failure points, and
   each failure point turned by ROTATIONS degrees about the origin (off the fit's rays).

Prints, as name = number:
  iread_err_pct    the worst |model - transistor| / transistor over the held-out points, %
  err_NAME_pct     each point's (model - transistor) / transistor, %: nom, p3, m3, mlfp, far,
                   then far_p20, far_m20, far_p40, far_m40 and mlfp_p20 ... mlfp_m40 (p: +, m: -)
  off_ray_min_dist the least distance from a turned point to a fit point, sigma
  fit_dist_far_p20_sigma ... fit_dist_far_m40_sigma: each turned far point's distance to the
                   nearest fit point, sigma
  iread_nom_ua     the model's nominal read current, uA
  ith_ua, mlfp_beta, mlfp_x_rd, mlfp_x_ra: the 1e-3 threshold and its failure point
  far_ith_ua, far_beta: the far threshold and its failure point's distance
  sigma_rd_mv, sigma_ra_mv: RD's and RA's threshold-equivalent sigmas
  fit_rms_pct, fit_max_pct, fit_points, fit_imin_ua: the read fit at its own points
  read_eta, read_kappa_per_v: RD's fitted coupling to RA's shift at the nominal point and how
                   fast it fades as RA gets stronger (model/cell.py, read_current)
  hold_nom_mv, hold_fit_max_mv, leak_nom_pa, leak_fit_max_pct: the other parts' fits
model_check.csv holds every held-out point with its distance to the nearest fit point (fit_dist).
Exits non-zero, with a message, on any failure.
"""
import math
import os
import sys
import time

import numpy as np

from model import cell, fit

N_DRAWS = 10 ** 6
SEED = 20261225
RATE = 1e-3
I_FAR = 2e-6          # A: the far threshold, twice the current where the fit ends
R_MAX = 200.0         # sigmas: the farthest a failure point is sought
N_ANGLES = 721
ROTATIONS = (20.0, -20.0, 40.0, -40.0)   # degrees, counter-clockwise in (x_RD, x_RA)


def threshold_at_rate(p, rate=RATE, n=N_DRAWS, seed=SEED):
    """The read current I_th with P(I < I_th) = rate over n model draws (fixed seed): the empirical
    rate-quantile."""
    x = np.random.default_rng(seed).standard_normal((n, 2))
    return float(np.quantile(cell.read_current(x, p), rate))


def _first_crossing(p, i_th, dirs):
    """Along each unit direction, the smallest r in (0, R_MAX] with I(r e) < i_th (inf if none):
    a scan on a grid of r, then 60 bisections in the first failing interval."""
    r = np.concatenate((np.linspace(0.0, 10.0, 201)[1:], np.linspace(10.0, R_MAX, 381)[1:]))
    n, m = len(dirs), len(r)
    pts = (r[None, :, None] * dirs[:, None, :]).reshape(-1, 2)
    fails = (cell.read_current(pts, p) < i_th).reshape(n, m)
    found = fails.any(axis=1)
    k = np.argmax(fails, axis=1)
    hi = r[k]
    lo = np.where(k > 0, r[np.maximum(k - 1, 0)], 0.0)
    for _ in range(60):
        mid = (lo + hi) / 2
        f = cell.read_current(mid[:, None] * dirs, p) < i_th
        hi = np.where(f, mid, hi)
        lo = np.where(f, lo, mid)
    return np.where(found, hi, np.inf)


def nearest_failure_point(p, i_th):
    """The point of the failure boundary {I(x) = I_th} nearest the origin, in the plane (x_RD, x_RA):
    the first crossing along N_ANGLES directions, then a finer scan around the nearest. Fails when
    the origin itself fails or no direction reaches the threshold within R_MAX."""
    if not read_ok(p, np.zeros((1, 2)), i_th):
        raise ValueError(f"nearest_failure_point: the nominal current is below {i_th:.3g} A")
    th = np.linspace(-math.pi, math.pi, N_ANGLES)
    for width in (2 * math.pi / (N_ANGLES - 1), 1e-3, 1e-5):
        dirs = np.column_stack((np.cos(th), np.sin(th)))
        rr = _first_crossing(p, i_th, dirs)
        if not np.any(np.isfinite(rr)):
            raise ValueError(f"nearest_failure_point: no failure within {R_MAX} sigma "
                             f"at {i_th:.3g} A")
        best = th[int(np.argmin(rr))]
        th = np.linspace(best - width, best + width, 41)
    k = int(np.argmin(rr))
    return rr[k] * dirs[k]


def read_ok(p, x, i_th):
    return bool(np.all(cell.read_current(x, p) >= i_th))


def rotate(x, deg):
    """x = (x_RD, x_RA) turned by deg degrees about the origin, counter-clockwise (RD toward RA)."""
    t = math.radians(deg)
    c, s = math.cos(t), math.sin(t)
    return np.array([c * x[0] - s * x[1], s * x[0] + c * x[1]])


def rotation_name(base, deg):
    return f"{base}_{'p' if deg > 0 else 'm'}{abs(deg):g}"


def fit_distance(xs, fit_pts):
    """Each point's distance (sigma) to the nearest fit point."""
    xs = np.asarray(xs, float).reshape(-1, 2)
    return np.min(np.hypot(xs[:, None, 0] - fit_pts[None, :, 0],
                           xs[:, None, 1] - fit_pts[None, :, 1]), axis=1)


def check_held_out(names, held, fit_pts):
    """Refuse a held-out point that is one of the fit's points (within 1e-6 sigma)."""
    for name, x in zip(names, held):
        if np.min(np.max(np.abs(fit_pts - x), axis=1)) < 1e-6:
            raise ValueError(f"held-out point {name} ({fit.x_str(x)}) is a fit point")


def main(env=None):
    t0 = time.time()
    c = fit.Corner.from_env(env)
    p = fit.fit_corner(c)
    p.save(os.path.join(c.workdir, "model_params.json"))
    sigma, direction = p.sigma, p.meta["direction"]

    i_nom = float(cell.read_current(np.zeros((1, 2)), p)[0])
    i_th = threshold_at_rate(p)
    mlfp = nearest_failure_point(p, i_th)
    if i_nom <= 2 * I_FAR:
        raise ValueError(f"the model's nominal read current {i_nom * 1e6:.2f} uA is too close to "
                         f"the far threshold {I_FAR * 1e6:.1f} uA")
    far = nearest_failure_point(p, I_FAR)

    names = ["nom", "p3", "m3", "mlfp", "far"]
    held = [np.zeros(2), np.array([3.0, 3.0]), np.array([-3.0, -3.0]), mlfp, far]
    n_ray = len(held)
    for base, x in (("far", far), ("mlfp", mlfp)):
        for deg in ROTATIONS:
            names.append(rotation_name(base, deg))
            held.append(rotate(x, deg))
    held = np.array(held)
    fit_pts = fit.read_grid()
    check_held_out(names, held, fit_pts)
    dist = fit_distance(held, fit_pts)
    tran = fit.simulate_read(c, held, sigma, direction, name="model_check")
    mod = cell.read_current(held, p)
    err = 100.0 * (mod - tran) / tran

    with open(os.path.join(c.workdir, "model_check.csv"), "w") as f:
        f.write("point,x_rd,x_ra,fit_dist,transistor_a,model_a,err_pct\n")
        for name, x, d, it, im, e in zip(names, held, dist, tran, mod, err):
            f.write(f"{name},{x[0]:.6f},{x[1]:.6f},{d:.4f},{it:.6e},{im:.6e},{e:.4f}\n")

    rf, hf, lf = p.meta["read_fit"], p.meta["hold_fit"], p.meta["leak_fit"]
    lines = [("iread_err_pct", float(np.max(np.abs(err))))]
    lines += [(f"err_{n}_pct", float(e)) for n, e in zip(names, err)]
    lines += [("off_ray_min_dist", float(np.min(dist[n_ray:])))]
    lines += [(f"fit_dist_{n}_sigma", float(d)) for n, d in zip(names, dist)
              if n.startswith("far_")]
    lines += [("iread_nom_ua", i_nom * 1e6), ("ith_ua", i_th * 1e6),
              ("mlfp_beta", float(np.hypot(*mlfp))), ("mlfp_x_rd", float(mlfp[0])),
              ("mlfp_x_ra", float(mlfp[1])), ("far_ith_ua", I_FAR * 1e6),
              ("far_beta", float(np.hypot(*far))),
              ("sigma_rd_mv", sigma["RD"] * 1e3), ("sigma_ra_mv", sigma["RA"] * 1e3),
              ("fit_rms_pct", rf["rms_pct"]), ("fit_max_pct", rf["max_pct"]),
              ("fit_points", rf["points"]), ("fit_imin_ua", rf["i_min_a"] * 1e6),
              ("read_eta", float(p.read["eta"])), ("read_kappa_per_v", float(p.read["kappa"])),
              ("hold_nom_mv", float(cell.hold_margin(np.zeros((1, 4)), p)[0]) * 1e3),
              ("hold_fit_max_mv", hf["max_mv"]),
              ("leak_nom_pa", float(cell.leakage(np.zeros((1, 8)), p)[0]) * 1e12),
              ("leak_fit_max_pct", lf["max_pct"]),
              ("bench_s", time.time() - t0)]
    for name, v in lines:
        if not math.isfinite(v):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as e:
        print(f"model.bench: {e}", file=sys.stderr)
        sys.exit(1)
