"""The cell model checked on transistors at its own most likely failure point."""
import dataclasses
import math

import numpy as np

from model import cell, estimator, fit

TOL = 0.1                         # sigma: the most a checked model's boundary may miss at x*
REFIT_AT = 0.05                   # sigma: refitted past half of TOL, so that no row is met by chance
RAY = (-2.0, -1.0, -0.4, 0.0, 0.4, 1.0, 2.0)   # the neighbours along x*, in units of `scale` sigma
CHECK_SWEEP = 400                 # DC steps over the supply in a butterfly at x* (2 mV at 0.8 V)
HOLD_REFITS = 6
READ_REFITS = 3
READ_RAY = (-0.1, -0.05, 0.0, 0.05, 0.1)   # read neighbours: x* (1 + t)
READ_RAY_WEIGHT = 20.0            # their weight in the read fit (its 400-odd points weigh 1)


class CheckError(ValueError):
    pass


# ---- the distance ------------------------------------------------------------------------------

def gradient(margin, x, h=1e-4):
    """The margin's gradient at x (d,) by central differences of step h (sigma)."""
    x = np.asarray(x, float)
    e = np.eye(len(x)) * h
    g = (np.asarray(margin(x + e), float) - np.asarray(margin(x - e), float)) / (2 * h)
    if g.shape != x.shape or not np.all(np.isfinite(g)):
        raise CheckError(f"the model's gradient at x* = {x.tolist()} is not finite")
    return g


def distance(m_tr, grad):
    """d = m_tr / |grad| in sigma: the transistors' margin at x* (in the margin's unit) over the
    norm of the model's gradient there (that unit per sigma), a first-order step along the model's
    normal from its boundary to the transistors'. d > 0: the transistors still hold at x* (the
    model fails too soon, the safe side); d < 0: they have failed already. x* is the failing point
    of least norm that the estimator evaluated, carried onto the model's boundary by the
    minimum-norm search from it. Refuses a margin that is not a finite number and a gradient that
    is not finite or is zero."""
    try:
        m = float(m_tr)
    except (TypeError, ValueError):
        raise CheckError(f"the transistors' margin at x* is not a number: {m_tr!r}")
    if not math.isfinite(m):
        raise CheckError(f"the transistors' margin at x* is not finite ({m}): no distance")
    g = np.asarray(grad, float)
    n = float(np.linalg.norm(g)) if np.all(np.isfinite(g)) else float("nan")
    if not (math.isfinite(n) and n > 0):
        raise CheckError(f"the model's gradient at x* is {g.tolist()}: no normal to measure along")
    return m / n


def worst(dists):
    """The index of the largest |d| (the first of equals). Refuses an empty list or a NaN."""
    d = np.asarray(list(dists), float)
    if d.size == 0:
        raise CheckError("no distances to take the worst of")
    if not np.all(np.isfinite(d)):
        raise CheckError(f"a distance is not finite: {d.tolist()}")
    return int(np.argmax(np.abs(d)))


def boundary_point(margin, d, start, seed=0):
    """x*: the estimator's failing point of least norm (start) carried onto the model's failure
    boundary by the minimum-norm search from it. Refuses a start that passes."""
    m = estimator.Counted(margin, d)
    start = np.asarray(start, float)
    if start.shape != (d,) or not np.all(np.isfinite(start)):
        raise CheckError(f"the estimator gave no most likely failure point ({start!r})")
    x = estimator.min_norm_point(m, d, np.random.default_rng(seed), x0=start)
    if not margin(x[None, :])[0] <= 0:
        raise CheckError(f"x* = {x.tolist()} is not in the failure set")
    return x


def ray_boundary(ts, vals):
    """Where the transistors' margin along the ray crosses zero, from its values at the offsets ts
    (ascending, sigma from x*), open where > 0: the first closed point bounds it from above, the
    open run before it from below; in between, the straight line through the last two open
    points (a lobe falls about linearly to its closure), held within the bracket. Open to the
    end: that line carried on, at most one ladder's span past its end. Returns (t0, closed_from)
    or None when even the innermost point has failed."""
    ts, vals = np.asarray(ts, float), np.asarray(vals, float)
    if not (np.all(np.isfinite(vals)) and np.all(np.diff(ts) > 0)):
        raise CheckError(f"ray values not finite or offsets not ascending: {ts.tolist()}, "
                         f"{vals.tolist()}")
    closed = np.flatnonzero(vals <= 0)
    f = int(closed[0]) if len(closed) else len(ts)
    if f == 0:
        return None
    j = f - 1
    hi = ts[f] if f < len(ts) else ts[-1] + (ts[-1] - ts[0])
    if j == 0:
        t0 = 0.5 * (ts[0] + hi) if f < len(ts) else hi
    else:
        a, b = j - 1, j
        slope = (vals[b] - vals[a]) / (ts[b] - ts[a])
        t0 = ts[b] - vals[b] / slope if slope < 0 else hi
    return float(min(max(t0, ts[j]), hi)), (float(ts[f]) if f < len(ts) else None)


# ---- hold -------------------------------------------------------------------------------------

@dataclasses.dataclass
class LobeCheck:
    """One lobe's check at one attempt."""
    lobe: int
    x: np.ndarray             # x*
    beta: float               # |x*|
    m_tr: float               # the transistors' signed lobe at x* (V)
    grad_norm: float          # |grad| of the model's lobe at x* (V / sigma)
    dist: float               # sigma, signed
    closed: bool              # the transistors' lobe closed at x* (dist from the ray)
    rate: float               # the lobe's estimated rate on this model


def lobe_margin(p, k):
    def margin(x):
        return cell.hold_lobes(x, p)[:, k]
    return margin


def model_boundary_radius(p, k, u, r_guess):
    """The radius along the unit direction u where the model's lobe k closes (bisection; the
    origin is open). None where it stays open out to 4 r_guess."""
    m = lambda r: float(cell.hold_lobes(r * u[None, :], p)[0, k])
    if m(0.0) <= 0:
        raise CheckError(f"the model's lobe {cell.LOBES[k]} is closed at the nominal point")
    lo, hi = 0.0, max(r_guess, 1e-3)
    while m(hi) > 0:
        lo, hi = hi, hi * 1.5
        if hi > 4 * r_guess:
            return None
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if m(mid) > 0 else (lo, mid)
    return 0.5 * (lo + hi)


def check_hold_at(c, p, xs, rates, name):
    """Both lobes' checks, lobe k at xs[k], in one ngspice session. A lobe closed on the
    transistors gets dist NaN here (the ray measures it)."""
    sigma, direction = p.sigma, p.meta["direction"]
    tr = fit.simulate_hold(c, np.array(xs), sigma, direction, name=name, steps=CHECK_SWEEP)
    out = []
    for k, x in enumerate(xs):
        g = gradient(lobe_margin(p, k), x)
        m_tr = float(tr[k, k])
        closed = not m_tr > 0
        d = float("nan") if closed else distance(m_tr, g)
        out.append(LobeCheck(k, np.asarray(x), float(np.linalg.norm(x)), m_tr,
                             float(np.linalg.norm(g)), d, closed, rates[k]))
    return out


def hold_ray(c, p, chk, name, tries=3):
    """The ray through lobe chk.lobe's x*: the ladder x* + t u (t in RAY times a scale set by the
    distance, 0.5 to 4 sigma; widened four times over while even its innermost point has failed).
    Returns (points, their lobes, t0: the transistors' boundary offset from x* along u)."""
    u = chk.x / chk.beta
    scale = 1.0 if chk.closed else min(max(abs(chk.dist), 0.5), 4.0)
    for _ in range(tries):
        ts = np.array(RAY) * scale
        ts = ts[chk.beta + ts > 0]
        pts = chk.x[None, :] + ts[:, None] * u[None, :]
        lobes = fit.simulate_hold(c, pts, p.sigma, p.meta["direction"], name=name,
                                  steps=CHECK_SWEEP)
        b = ray_boundary(ts, lobes[:, chk.lobe])
        if b is not None:
            return pts, lobes, b[0]
        scale *= 4.0
    raise CheckError(f"lobe {cell.LOBES[chk.lobe]}: the transistors' lobe is closed all along "
                     f"x*'s direction down to {chk.beta + ts[0]:.3g} sigma")


def checked_hold(c, p, seed, refits=HOLD_REFITS, log=None):
    """The hold model checked at each lobe's x* (gibbs_rate_parts on its lobes), refitted along x*
    where a lobe misses by more than REFIT_AT, up to `refits` times. The margin is a lobe in volts
    (meas.snm.signed_lobes); where the transistor lobe has closed at x* its value is no margin (the
    stable point vanishes and the square jumps), so d is measured on the neighbours along x*'s
    direction instead: minus the distance back to where the lobe opens. A refit adds x* and its
    neighbours to the fit and sets the lobe's radial factor rho (cell.hold_lobes), so that the
    model's boundary on that ray falls where the transistors' does. p must come from fit.fit_corner
    with its hold points in meta. Returns (p, the last estimate, attempts: a list of [LobeCheck,
    LobeCheck] a try, the last the one that counts)."""
    pts = p.meta.get("hold_points")
    if not pts:
        raise CheckError("the hold parameters carry no fit points (fit.fit_corner keeps them)")
    X, L = np.asarray(pts["x"], float), np.asarray(pts["lobes"], float)
    W = np.ones(len(X))
    rays = [None, None]          # lobe k's latest ray: (unit direction, transistors' radius)
    attempts = []
    for attempt in range(refits + 1):
        margins = [lobe_margin(p, k) for k in range(2)]
        g = estimator.gibbs_rate_parts(margins, 4, seed=seed)
        xs = [boundary_point(margins[k], 4, g.parts[k].mlfp) for k in range(2)]
        checks = check_hold_at(c, p, xs, [q.rate for q in g.parts], f"check{attempt}")
        attempts.append(checks)
        for ch in checks:
            if not (ch.closed or abs(ch.dist) > REFIT_AT):
                continue
            rpts, rl, t0 = hold_ray(c, p, ch, f"ray{attempt}_{ch.lobe}")
            if ch.closed:
                ch.dist = t0     # minus the distance back to where the lobe opens
            rays[ch.lobe] = (ch.x / ch.beta, ch.beta + t0)
            X, L = np.vstack([X, rpts]), np.vstack([L, rl])
            W = np.concatenate([W, np.ones(len(rpts))])
        if log:
            log(attempt, checks)
        if all(abs(ch.dist) <= REFIT_AT for ch in checks) or attempt == refits:
            break
        reach = p.meta["hold_fit"].get("reach_sigma")
        p.hold, p.meta["hold_fit"] = fit.fit_hold(X, L, p.sigma, W)
        p.meta["hold_fit"]["reach_sigma"] = reach
        for k, ray in enumerate(rays):
            if ray is None:
                continue
            u, r_tr = ray
            r_m = model_boundary_radius(p, k, u, r_tr)
            if r_m is not None:
                p.hold[cell.LOBES[k]]["rho"] = r_m / r_tr
    p.meta["hold_points"] = {"x": X.tolist(), "lobes": L.tolist()}
    p.meta["hold_check"] = {"attempts": len(attempts), "refit_points": int(len(X) - len(pts["x"]))}
    return p, g, attempts


# ---- read ---------------------------------------------------------------------------------------

@dataclasses.dataclass
class ReadCheck:
    x: np.ndarray
    beta: float
    i_th: float               # A
    i_tr: float               # A, the transistors' read current at x*
    i_model: float            # A
    grad_norm: float          # |grad ln I| of the model at x* (1 / sigma)
    dist: float               # sigma, signed


def log_read(p):
    def margin(x):
        return np.log(cell.read_current(x, p))
    return margin


def checked_read(c, p, threshold, seed, refits=READ_REFITS, log=None):
    """The read model checked at its x* (gibbs_rate on I / I_th - 1, I_th = threshold(p)),
    refitted along x* (READ_RAY neighbours with READ_RAY_WEIGHT) where it misses by more than
    REFIT_AT, up to `refits` times. The distance is taken on ln(I / I_th): at x*, where the model's
    current is I_th, it has the zero and the gradient of I / I_th - 1, and ln I is the near-linear
    one in a threshold shift, so its first-order step lands nearest the transistors' boundary. Returns (p, the last estimate, I_th, attempts: a list of ReadCheck)."""
    pts = p.meta.get("read_points")
    if not pts:
        raise CheckError("the read parameters carry no fit points (fit.fit_corner keeps them)")
    X, I = np.asarray(pts["x"], float), np.asarray(pts["i"], float)
    W = np.ones(len(X))
    sigma, direction = p.sigma, p.meta["direction"]
    attempts = []
    for attempt in range(refits + 1):
        i_th = float(threshold(p))
        m = read_margin(p, i_th)
        g = estimator.gibbs_rate(m, 2, seed=seed)
        x = boundary_point(m, 2, g.mlfp)
        i_tr = float(fit.simulate_read(c, x[None, :], sigma, direction,
                                       name=f"read_check{attempt}")[0])
        grad = gradient(log_read(p), x)
        if not (i_tr > 0 and math.isfinite(i_tr)):
            raise CheckError(f"the transistors' read current at x* is {i_tr!r}")
        chk = ReadCheck(x, float(np.linalg.norm(x)), i_th, i_tr,
                        float(cell.read_current(x[None, :], p)[0]), float(np.linalg.norm(grad)),
                        distance(math.log(i_tr / i_th), grad))
        attempts.append(chk)
        if log:
            log(attempt, chk)
        if abs(chk.dist) <= REFIT_AT or attempt == refits:
            break
        rx = np.array([x * (1 + t) for t in READ_RAY])
        ri = fit.simulate_read(c, rx, sigma, direction, name=f"read_ray{attempt}")
        X, I = np.vstack([X, rx]), np.concatenate([I, ri])
        W = np.concatenate([W, np.full(len(rx), READ_RAY_WEIGHT)])
        p.read, rf = fit.fit_read(X, I, sigma, c.temp, c.vdd, c.corner, weights=W)
        p.meta["read_fit"].update(rf)
    p.meta["read_points"] = {"x": X.tolist(), "i": I.tolist()}
    return p, g, i_th, attempts


def read_margin(p, i_th):
    """I(x) / I_th - 1 (model.rare's read margin)."""
    def margin(x):
        return cell.read_current(x, p) / i_th - 1.0
    return margin
