"""Failure rate of a rare region: Gibbs sampling in spherical coordinates, then importance sampling.

After "Efficient Failure Rate Prediction for SRAM Cells via Gibbs Sampling" (Y. Feng), chapters 3-4.
"""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, special, stats

Z95 = float(stats.norm.isf(0.025))   # 1.959964: two-sided 95%

N_KEEP = 100
BURN = 10
N_SECOND = 4000
N_CHAINS = 16        # at most this many modes, one chain each
MIN_HITS = 10        # failing second-stage draws needed for an interval
PILOT = 0.25         # second stage with several modes: the share of its draws that sets their weights
PI_FLOOR = 0.2       # second stage: the least weight of a mode, times 1/K
RAYS = 8             # random rays a dimension, scanned for the starts of the modes
RAY_GROW = 1.5       # the ray scan's radii: 1, 1.5, 2.25, .. R_MAX
RAY_TOL = 0.03       # a ray's first failure bisected to this share of its radius
CHORD = (0.25, 0.5, 0.75)   # where a chord between two failing points is checked
PUSH = 0.1           # the chord's ends carried out by this share of their radius
STEP0 = 0.25         # a line's first bracketing step, until its own draws set it
MAX_SHRINK = 60      # rejected draws on one line before the chain keeps its point
TOL = 1e-3           # the least bracketing step, and the width below which a line's set is a sliver
SPAN = 10.0          # a line is bracketed where the prior's log density is within SPAN of the current point's
INFLATE = 2.0        # second stage: the fitted covariance's factor in g's main component
DEFENSIVE = 0.1      # second stage: the weight of g's defensive component
VAR_FLOOR = 0.8      # second stage: the defensive component's least eigenvalue
FIT_FLOOR = 1e-4     # second stage: the main component's least eigenvalue (a chain that never moved)
STEP = 0.25          # outward step of the start point, in sigma
R_MAX = 37.5         # no start beyond this radius: chi and normal tails there are below 1e-300


@dataclass
class Result:
    """An estimate of a failure rate, with its 95% interval and its model evaluations."""
    method: str
    rate: float
    ci_low: float
    ci_high: float
    evals_stage1: int
    evals_stage2: int
    se: float = float("nan")              # standard error of the rate (normal intervals)
    hits: int = 0                         # failing samples in the rate's own stage
    n_samples: int = 0                    # samples in the rate's own stage
    start: np.ndarray = None              # the first mode's start point (or MNIS's x*)
    samples: np.ndarray = None            # the kept Gibbs samples of every mode, in x, shape (., d)
    mlfp: np.ndarray = None               # the most likely failure point evaluated (least |x|)
    mean: np.ndarray = None               # second stage's g: the first mode's mean
    cov: np.ndarray = None                # second stage's g: the first mode's main covariance
    ess: float = float("nan")             # effective sample size of the weights, (sum w)^2 / sum w^2
    reached: bool = True                  # min_norm_is: the asked half-width was reached
    modes: int = 1                        # gibbs: the modes found, one chain and one part of g each
    mode_hits: list = None                # gibbs: failing second-stage draws from each mode's part
    parts: list = field(default_factory=list)

    @property
    def evals(self):
        return self.evals_stage1 + self.evals_stage2

    @property
    def rel_halfwidth(self):
        """Half the 95% interval's width over the rate."""
        return (self.ci_high - self.ci_low) / (2.0 * self.rate) if self.rate > 0 else float("inf")


class Counted:
    """A margin function checked and counted: shape (n,), every value finite, each row one evaluation.

    Keeps the failing row of least norm that it has seen (the most likely failure point)."""

    def __init__(self, margin, d):
        if not callable(margin):
            raise ValueError(f"margin must be a function of X (n, d) -> (n,), got {type(margin).__name__}")
        self.margin = margin
        self.d = d
        self.count = 0
        self.mlfp = None
        self._mlfp_r2 = np.inf

    def __call__(self, X):
        X = np.asarray(X, dtype=float)
        n = X.shape[0]
        m = np.asarray(self.margin(X), dtype=float)
        self.count += n
        if m.shape != (n,):
            raise ValueError(f"margin returned shape {m.shape} for {n} rows of X; expected ({n},)")
        bad = ~np.isfinite(m)
        if bad.any():
            i = int(np.argmax(bad))
            raise ValueError(f"margin returned a non-finite value ({m[i]}) at x = {X[i].tolist()}: "
                             "the model failed there, which is neither a pass nor a fail")
        fail = m < 0
        if fail.any():
            r2 = np.einsum("ij,ij->i", X[fail], X[fail])
            j = int(np.argmin(r2))
            if r2[j] < self._mlfp_r2:
                self._mlfp_r2 = float(r2[j])
                self.mlfp = X[fail][j].copy()
        return m


def _check_d(d):
    if isinstance(d, (bool, np.bool_)) or not isinstance(d, (int, np.integer)) or d < 1:
        raise ValueError(f"d must be an integer >= 1 (the number of N(0, 1) variables), got {d!r}")
    return int(d)


def _check_count(name, value, least):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be an integer >= {least}, got {value!r}")
    return int(value)


def _check_point(x, d, name):
    x = np.asarray(x, dtype=float)
    if x.shape != (d,):
        raise ValueError(f"{name} must have shape ({d},), got {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} must be finite, got {x.tolist()}")
    return x


def _check_start(m, x0, d):
    """A given start point: shape (d,), finite, not the origin, and failing."""
    x0 = _check_point(x0, d, "x0")
    if not np.linalg.norm(x0) > 0:
        raise ValueError("the start point x0 is the origin: no direction for the spherical coordinates")
    m0 = m(x0[None, :])[0]
    if not m0 < 0:
        raise ValueError(f"the start point x0 = {x0.tolist()} is outside the failure set: "
                         f"margin(x0) = {m0} >= 0")
    return x0


# ---------------------------------------------------------------------------------------------
# 1. the starts, one a mode

def linear_start(m, d, h=1.0):
    """Step 1: g(x) = a + b.x fitted at the origin and +-h on each axis (2d+1 evaluations), then
    x0 = -a b / |b|^2 stepped outward along -b/|b| by STEP until the margin is negative.

    m is a Counted margin. Returns (x0, a, b)."""
    X = np.vstack([np.zeros(d), h * np.eye(d), -h * np.eye(d)])
    y = m(X)
    A = np.hstack([np.ones((len(X), 1)), X])
    coef = np.linalg.lstsq(A, y, rcond=None)[0]
    a, b = float(coef[0]), coef[1:]
    nb = float(np.linalg.norm(b))
    if not nb > 1e-9 * max(1.0, abs(a), float(np.max(np.abs(y)))):
        raise ValueError(f"the linear model of the margin has no slope (|b| = {nb:.3g} from 2d+1 "
                         "points): no direction to a failure region; give a start point x0")
    u = -b / nb
    t = a / nb                      # distance to the fitted boundary
    if not STEP <= t <= R_MAX:      # at least one step out; a boundary out of reach: scan from near
        t = STEP
    while t <= R_MAX:
        x0 = t * u
        if m(x0[None, :])[0] < 0:
            return x0, a, b
        t += STEP
    raise RuntimeError(f"no failure found along the linear model's direction {u.tolist()} out to "
                       f"|x| = {R_MAX} (a rate below 1e-300, or a failure region the model misses)")


def ray_radii():
    """The radii of the ray scan: 1, RAY_GROW, RAY_GROW^2, .. and R_MAX."""
    n = int(math.floor(math.log(R_MAX) / math.log(RAY_GROW)))
    r = RAY_GROW ** np.arange(n + 1)
    return r if r[-1] >= R_MAX * (1 - 1e-9) else np.append(r, R_MAX)


def ray_hits(m, d, rng, n_rays, rel_tol=RAY_TOL):
    """n_rays random directions, each scanned outward over ray_radii() (one margin call a radius,
    for the rays that have not failed yet), then its first failure bisected to rel_tol of its
    radius (one call a step for all). Returns the failing points, nearest first, shape (k, d).
    m is a Counted margin."""
    U = rng.standard_normal((n_rays, d))
    U /= np.linalg.norm(U, axis=1, keepdims=True)
    radii = ray_radii()
    first = np.full(n_rays, -1)
    for i, r in enumerate(radii):
        idx = np.flatnonzero(first < 0)
        if not len(idx):
            break
        first[idx[m(r * U[idx]) < 0]] = i
    hit = np.flatnonzero(first >= 0)
    U = U[hit]
    hi = radii[first[hit]]
    lo = np.where(first[hit] > 0, radii[np.maximum(first[hit] - 1, 0)], 0.0)
    while len(hit) and np.any(hi - lo > rel_tol * hi):
        mid = 0.5 * (lo + hi)
        f = m(mid[:, None] * U) < 0
        hi, lo = np.where(f, mid, hi), np.where(f, lo, mid)
    order = np.argsort(hi, kind="stable")
    return (hi[:, None] * U)[order].reshape(-1, d)


def ray_miss_angle(d, n_rays):
    """The half-angle (radians) of a cone about any axis that holds, on average, one of n_rays
    random directions in d dimensions: a failure region narrower than this is likely missed."""
    if d == 1:
        return math.pi / 2
    frac = lambda th: 0.5 * float(special.betainc((d - 1) / 2, 0.5, math.sin(th) ** 2))
    return float(optimize.brentq(lambda th: frac(th) - 1.0 / n_rays, 1e-12, math.pi / 2))


def _no_failure(d, n_rays, why):
    th = math.degrees(ray_miss_angle(d, n_rays))
    return RuntimeError(f"no failure found: {why}, and none of {n_rays} random rays out to "
                        f"|x| = {R_MAX} met one. A failure region narrower than a cone of about "
                        f"{th:.2g} degrees about its axis (d = {d}) is likely missed, as is a rate "
                        "below 1e-300: give a start point x0 in the failure set")


def connected(m, a, b, push=0.0):
    """Whether the chord from a to b, each carried out by the factor 1 + push, stays in the failure
    set at CHORD's interior points (one margin call). Two failing points of a convex failure region
    are always joined by the chord; two nearby points of the outside of a convex set, once pushed out
    a little past its boundary."""
    t = np.asarray(CHORD)[:, None]
    return bool(np.all(m((1 + push) * ((1 - t) * a + t * b)) < 0))


def find_starts(m, d, rng, h=1.0, x0=None, n_rays=None, n_chains=N_CHAINS):
    """Step 1 for every mode: the candidate starts are x0 (if given) or the linear model's start,
    then the first failing points of n_rays random rays (RAYS d by default), nearest first. A
    candidate connected to an earlier start (the chord, its ends pushed out by PUSH) joins that
    start's mode; one that joins none starts a mode of its own, up to n_chains. Returns (starts,
    unplaced): the starts, one a mode, and the candidates that joined no mode once n_chains were
    taken."""
    n_rays = RAYS * d if n_rays is None else n_rays
    lin, why = (x0, "x0 was given") if x0 is not None else _linear_or_why(m, d, h)
    cands = ([] if lin is None else [lin]) + list(ray_hits(m, d, rng, n_rays))
    if not cands:
        raise _no_failure(d, n_rays, why)
    if x0 is None:
        cands.sort(key=lambda x: float(x @ x))
    starts, unplaced = [], []
    for x in cands:
        if any(connected(m, s, x, PUSH) for s in starts):
            continue
        (starts if len(starts) < n_chains else unplaced).append(x)
    return starts, np.array(unplaced).reshape(-1, d)


def _linear_or_why(m, d, h):
    """linear_start's point, or None and why it gave none (no slope, or no failure along it)."""
    try:
        return linear_start(m, d, h)[0], ""
    except ValueError as e:
        if "no slope" not in str(e):
            raise
        return None, "the linear model has no slope"
    except RuntimeError:
        return None, f"the linear model's direction meets none out to |x| = {R_MAX}"


def find_start(m, d, rng, h=1.0):
    """One start: the linear model's, or where it has no slope or its direction meets no failure
    out to R_MAX (a region that curves away from it), the nearest first failing point of RAYS d
    random rays. Every evaluation counted. Returns x0."""
    x0, why = _linear_or_why(m, d, h)
    if x0 is not None:
        return x0
    hits = ray_hits(m, d, rng, RAYS * d)
    if not len(hits):
        raise _no_failure(d, RAYS * d, why)
    return hits[0]


# ---------------------------------------------------------------------------------------------
# 2 and 3. one-dimensional draws by inverse transform, and the chains

class _Prior:
    """A one-dimensional prior (standard normal, or chi with d degrees of freedom) with its
    log density up to a constant, its support, and tail-precise interval masses and inverses."""

    def __init__(self, dist, lo, log_pdf, mode):
        self.dist = dist
        self.lo, self.hi = lo, np.inf
        self.log_pdf = log_pdf
        self.mode = mode
        self.median = float(dist.median())

    def scan_range(self, t, span):
        """The interval where the log density is at least log_pdf(t) - span (it holds t)."""
        level = self.log_pdf(t) - span
        h = lambda s: self.log_pdf(s) - level
        mode = self.mode
        if self.lo == -np.inf:                      # normal: closed form
            w = math.sqrt(t * t + 2.0 * span)
            return -w, w
        # chi: unimodal on (0, inf), mode sqrt(d - 1)
        if mode <= 0.0 or h(1e-300) >= 0:
            left = 0.0
        else:
            left = optimize.brentq(h, 1e-300, mode, xtol=1e-9)
        top = max(mode, t) + 1.0
        while h(top) >= 0:
            top *= 2.0
        right = optimize.brentq(h, max(mode, t), top, xtol=1e-9)
        return left, right

    def masses(self, u, v):
        """Prior mass of each [u_k, v_k], each side of the median by its own tail."""
        upper = u >= self.median
        m = np.empty(len(u))
        if upper.any():
            m[upper] = self.dist.sf(u[upper]) - self.dist.sf(v[upper])
        if (~upper).any():
            m[~upper] = self.dist.cdf(v[~upper]) - self.dist.cdf(u[~upper])
        return np.maximum(m, 0.0)

    def draw(self, u, v, s):
        """F^-1 of a uniform fraction s in [0, 1] of the mass of [u, v], by the tail at u's side."""
        if u >= self.median:
            a, b = self.dist.sf(v), self.dist.sf(u)
            return float(self.dist.isf(b - s * (b - a)))
        a, b = self.dist.cdf(u), self.dist.cdf(v)
        return float(self.dist.ppf(a + s * (b - a)))


def normal_prior():
    """The prior of each alpha_m: N(0, 1)."""
    return _Prior(stats.norm(), -np.inf, lambda t: -0.5 * t * t, 0.0)


def chi_prior(d):
    """The prior of r = |x|: chi with d degrees of freedom."""
    def log_pdf(t):          # ln chi_d(t) up to a constant: (d - 1) ln t - t^2 / 2
        if d == 1:
            return -0.5 * t * t
        return (d - 1) * math.log(t) - 0.5 * t * t if t > 0 else -np.inf
    return _Prior(stats.chi(d), 0.0, log_pdf, math.sqrt(d - 1.0))


def draw_on_line(line, prior, t_now, rng, steps=(None, None), span=SPAN, tol=TOL,
                 max_shrink=MAX_SHRINK):
    """One Gibbs draw: the prior truncated to the failure interval that holds the chain's point.

    line(t) -> margins at the points t; t_now is the chain's current value (known to fail). Each
    side is bracketed from t_now: a first step (steps[side], or the range's end when infinite),
    doubled while it fails, up to the end of the range where the prior's log density is within
    span of t_now's; a failing range end extends the interval to the support's end. Then t is drawn
    by inverse transform (sf/isf on the upper tail side) from the prior on the bracket of passing
    points, accepted where it lies between failing points already seen or fails itself, and the
    bracket shrunk to t where it passes. An interval narrower than tol that max_shrink draws never
    meet (a sliver seen edge-on) leaves the chain where it is.

    Returns (t, steps): the draw and the next draw's first steps on this line (its distance to each
    passing end, inf where the interval reached the support's end)."""
    ends = prior.scan_range(t_now, span)
    fail = [t_now, t_now]               # the failing points seen nearest each end
    bracket = [prior.lo, prior.hi]
    open_ = [True, True]                # failing out to the range's end: on to the support's end
    for side, sgn in ((0, -1.0), (1, 1.0)):
        end = ends[side]
        s = max(STEP0 if steps[side] is None else steps[side], tol)
        while True:
            t = end if sgn * (t_now + sgn * s - end) >= 0 else t_now + sgn * s
            if line(np.array([t]))[0] < 0:
                fail[side] = t
                if t == end:
                    break
                s *= 2.0
            else:
                bracket[side], open_[side] = t, False
                break
    u, v = bracket
    for _ in range(max_shrink):
        mass = float(prior.masses(np.array([u]), np.array([v]))[0])
        if not mass > 0:
            if v - u <= tol or fail[1] - fail[0] <= tol:
                return float(t_now), steps
            raise RuntimeError(f"the failure set on a Gibbs line, [{u}, {v}], has no prior mass in "
                               "double precision (a rate below about 1e-300)")
        t = float(np.clip(prior.draw(u, v, rng.uniform()), u, v))
        if fail[0] <= t <= fail[1] or line(np.array([t]))[0] < 0:
            if open_[0] and open_[1]:
                return t, (math.inf, math.inf)
            w = v - u if not (open_[0] or open_[1]) else (t - u if open_[1] else v - t)
            return t, (math.inf if open_[0] else max(t - u, 0.25 * w),
                       math.inf if open_[1] else max(v - t, 0.25 * w))
        if t < t_now:
            u, open_[0] = t, False
        else:
            v, open_[1] = t, False
    return float(t_now), steps


class GibbsChain:
    """Steps 2 and 3 from a failing x0: r and alpha with alpha0 = eps x0 / |x0|, swept by
    draw_on_line, each line keeping its own first steps from one sweep to the next."""

    def __init__(self, m, d, x0, rng, eps=0.1, span=SPAN, tol=TOL):
        self.m, self.d, self.rng, self.span, self.tol = m, d, rng, span, tol
        self.r = float(np.linalg.norm(x0))
        self.alpha = eps * np.asarray(x0, dtype=float) / self.r
        self.chi, self.nrm = chi_prior(d), normal_prior()
        self.steps = [(None, None)] * (d + 1)

    @property
    def x(self):
        return self.r * self.alpha / np.linalg.norm(self.alpha)

    def _draw(self, k, line, prior, t):
        t, self.steps[k] = draw_on_line(line, prior, t, self.rng, self.steps[k], self.span, self.tol)
        return t

    def sweep(self):
        """One sweep: r, then alpha_1 .. alpha_d. Returns the point x."""
        m, alpha = self.m, self.alpha
        u = alpha / np.linalg.norm(alpha)
        self.r = self._draw(0, lambda t: m(np.outer(t, u)), self.chi, self.r)
        for j in range(self.d):
            def line(t, j=j):
                A = np.repeat(alpha[None, :], len(t), axis=0)
                A[:, j] = t
                nrm_a = np.linalg.norm(A, axis=1, keepdims=True)
                return m(np.divide(self.r * A, nrm_a, out=np.zeros_like(A), where=nrm_a > 0))
            alpha[j] = self._draw(j + 1, line, self.nrm, alpha[j])
        return self.x

    def run(self, n):
        """n sweeps; returns their points, shape (n, d)."""
        return np.array([self.sweep() for _ in range(n)]).reshape(n, self.d)


def own_cell(m, centres, k):
    """The margin restricted to mode k's cell: the points whose direction lies nearer centres[k]'s
    than any other centre's (by cosine); a point outside the cell passes and is not evaluated."""
    C = np.asarray(centres, dtype=float)
    C = C / np.linalg.norm(C, axis=1, keepdims=True)
    if len(C) == 1:
        return m
    def margin(X):
        out = np.ones(len(X))
        mine = np.argmax(X @ C.T, axis=1) == k
        if mine.any():
            out[mine] = m(X[mine])
        return out
    return margin


def merged(m, chains):
    """The chains after burn-in, one a mode: a chain whose point is joined to an earlier chain's
    (connected, pushed out by PUSH) is dropped, its cell going to the others."""
    keep = []
    for c in chains:
        x = c.x
        if not any(connected(m, k.x, x, PUSH) for k in keep):
            keep.append(c)
    return keep


# ---------------------------------------------------------------------------------------------
# 4. the second stage

def _scaled_weights(fail, logw):
    """I_F w / e^c with c the largest ln w of a failing draw (0 where none fails), and c."""
    c = float(np.max(logw[fail])) if fail.any() else 0.0
    return np.where(fail, np.exp(np.where(fail, logw - c, 0.0)), 0.0), c


def _weighted_rate(fail, logw):
    """Rate, standard error and effective sample size of I_F w with w = exp(logw), in logs."""
    n = len(fail)
    hits = int(fail.sum())
    if hits == 0:
        return 0.0, 0.0, 0.0, 0
    ws, c = _scaled_weights(fail, logw)
    mean = float(ws.mean())
    sd = float(ws.std(ddof=1)) if n > 1 else float("inf")
    scale = math.exp(c)
    ess = float(ws.sum() ** 2 / np.sum(ws * ws))
    return mean * scale, sd * scale / math.sqrt(n), ess, hits


class Mixture:
    """The second stage's g: for each mode k (its Gibbs samples), with weight pi_k (1/K unless given),
        (1 - defensive) N(mu_k, inflate S_k) + defensive N(mu_k, S_k with eigenvalues >= var_floor)."""

    def __init__(self, sample_sets, var_floor=VAR_FLOOR, defensive=DEFENSIVE, inflate=INFLATE,
                 pi=None):
        k_modes = len(sample_sets)
        pi = np.full(k_modes, 1.0 / k_modes) if pi is None else np.asarray(pi, dtype=float)
        self.sets, self.opts = sample_sets, (var_floor, defensive, inflate)
        self.comps = []                               # (log weight, mode, mu, V, eigenvalues)
        for k, samples in enumerate(sample_sets):
            mu = samples.mean(axis=0)
            S = np.atleast_2d(np.cov(samples, rowvar=False))
            lam0, V = np.linalg.eigh(0.5 * (S + S.T))
            for w, lam in ((1.0 - defensive, np.maximum(inflate * lam0, FIT_FLOOR)),
                           (defensive, np.maximum(lam0, var_floor))):
                if w > 0:
                    self.comps.append((math.log(w * pi[k]), k, mu, V, lam))
        self.d = len(self.comps[0][2])
        self.n_modes = k_modes

    def reweighted(self, pi):
        """The same modes with the weights pi."""
        return Mixture(self.sets, *self.opts, pi=pi)

    def draw(self, n, rng):
        """n draws of g, with ln g at each, and the mode of the component that drew each."""
        p = np.exp([c[0] for c in self.comps])
        pick = np.searchsorted(np.cumsum(p)[:-1], rng.uniform(size=n), side="right")
        z = rng.standard_normal((n, self.d))
        x = np.empty((n, self.d))
        for i, (_, _, mu, V, lam) in enumerate(self.comps):
            sel = pick == i
            x[sel] = mu + (z[sel] * np.sqrt(lam)) @ V.T
        return x, self.log_density(x), np.array([self.comps[i][1] for i in pick], dtype=int)

    def _terms(self, x):
        out = []
        for lw, _, mu, V, lam in self.comps:
            y = (x - mu) @ V / np.sqrt(lam)
            out.append(lw - 0.5 * np.einsum("ij,ij->i", y, y) - 0.5 * float(np.sum(np.log(lam))))
        return np.array(out)

    def log_density(self, x):
        """ln g(x), up to the (2 pi)^(d/2) that f shares."""
        return np.logaddexp.reduce(self._terms(x), axis=0)

    def shares(self, x):
        """Each mode's share of g at x, shape (n, K): pi_k g_k(x) / g(x)."""
        t = self._terms(x)
        t = np.exp(t - np.logaddexp.reduce(t, axis=0))
        mode = np.array([c[1] for c in self.comps])
        return np.stack([t[mode == k].sum(axis=0) for k in range(self.n_modes)], axis=1)


def _sample(m, g, n, rng, chunk=50000):
    """n draws of g: the draws, failing flags, ln f/g and the mode of each draw's component."""
    x, fail, logw, mode = np.empty((n, g.d)), np.empty(n, dtype=bool), np.empty(n), np.empty(n, dtype=int)
    for s in range(0, n, chunk):
        k = min(chunk, n - s)
        x[s:s + k], log_g, mode[s:s + k] = g.draw(k, rng)
        logw[s:s + k] = -0.5 * np.einsum("ij,ij->i", x[s:s + k], x[s:s + k]) - log_g
        fail[s:s + k] = m(x[s:s + k]) < 0
    return x, fail, logw, mode


def second_stage(m, samples, rng, n_second=N_SECOND, var_floor=VAR_FLOOR, defensive=DEFENSIVE,
                 inflate=INFLATE):
    """Step 4: g from the samples of each mode (an array (K, d), or a list of them, one a mode),
    n_second draws, weights f/g in logs. With several modes, a pilot of PILOT n_second draws with
    equal weights sets each mode's weight to its share of the pilot's rate (at least
    PI_FLOOR / K), and the rest are drawn from that g; the two passes' estimates are added with
    their counts as weights. Returns (rate, se, ess, hits, g, failing draws of each mode's own
    components)."""
    sets = [samples] if isinstance(samples, np.ndarray) else list(samples)
    g = Mixture(sets, var_floor, defensive, inflate)
    k_modes = g.n_modes
    n_pilot = int(PILOT * n_second) if k_modes > 1 else 0
    passes = []
    if n_pilot:
        x, fail, logw, mode = _sample(m, g, n_pilot, rng)
        passes.append((fail, logw, mode))
        mass = (_scaled_weights(fail, logw)[0][:, None] * g.shares(x)).sum(axis=0)
        if mass.sum() > 0:
            g = g.reweighted(PI_FLOOR / k_modes + (1 - PI_FLOOR) * mass / mass.sum())
    _, fail, logw, mode = _sample(m, g, n_second - n_pilot, rng)
    passes.append((fail, logw, mode))
    n = [len(p[0]) for p in passes]
    est = [_weighted_rate(p[0], p[1]) for p in passes]
    rate = sum(k * e[0] for k, e in zip(n, est)) / n_second
    se = math.hypot(*(k * e[1] for k, e in zip(n, est))) / n_second   # hypot: no underflow far out
    fail = np.concatenate([p[0] for p in passes])
    _, _, ess, hits = _weighted_rate(fail, np.concatenate([p[1] for p in passes]))
    mode = np.concatenate([p[2] for p in passes])
    return rate, se, ess, hits, g, np.bincount(mode[fail], minlength=k_modes)


def _normal_interval(rate, se):
    return max(rate - Z95 * se, 0.0), rate + Z95 * se


def gibbs_rate(margin, d, *, seed, n_keep=N_KEEP, burn=BURN, n_second=N_SECOND, eps=0.1, x0=None,
               h=1.0, tol=TOL, span=SPAN, var_floor=VAR_FLOOR, defensive=DEFENSIVE,
               inflate=INFLATE, n_chains=N_CHAINS, n_rays=None):
    """Failure rate P(margin(x) < 0), x ~ N(0, I_d), by Gibbs sampling then importance sampling.

    seed: anything numpy.random.default_rng takes (an int, or a list of ints). x0: a start point in
    the failure set, in place of step 1's linear model. One chain a mode (find_starts, at most
    n_chains), g a mixture over the modes. Returns a Result (rate, ci_low, ci_high, evals_stage1 =
    the starts and the Gibbs chains, evals_stage2 = the importance samples, ess, modes)."""
    d = _check_d(d)
    n_keep = _check_count("n_keep", n_keep, 2)
    burn = _check_count("burn", burn, 0)
    n_second = _check_count("n_second", n_second, 2)
    n_chains = _check_count("n_chains", n_chains, 1)
    n_rays = RAYS * d if n_rays is None else _check_count("n_rays", n_rays, 0)
    if not (eps > 0 and tol > 0 and span > 0 and var_floor > 0.5 and 0 <= defensive <= 1 and inflate > 0):
        raise ValueError(f"eps, tol, span and inflate must be > 0, var_floor > 0.5 and 0 <= defensive <= 1 "
                         f"(finite weight variance); got eps={eps}, tol={tol}, span={span}, "
                         f"var_floor={var_floor}, defensive={defensive}, inflate={inflate}")
    rng = np.random.default_rng(seed)
    m = Counted(margin, d)
    if x0 is not None:
        x0 = _check_start(m, x0, d)
    starts, unplaced = find_starts(m, d, rng, h, x0, n_rays, n_chains)
    if len(unplaced):
        x = min(unplaced, key=lambda x: float(x @ x))
        raise RuntimeError(
            f"the failure region has more modes than the {n_chains} chains: {len(unplaced)} failing "
            f"ray points join no mode's start by a chord in the failure set, the nearest at "
            f"|x| = {np.linalg.norm(x):.3g}; no rate: give the region as parts (gibbs_rate_parts) or "
            "raise n_chains")
    chains = [GibbsChain(own_cell(m, starts, k), d, s, rng, eps, span, tol)
              for k, s in enumerate(starts)]
    for c in chains:
        c.run(burn)
    chains = merged(m, chains)              # the first chain always stays
    centres = [c.x for c in chains]
    sets = []
    for k, c in enumerate(chains):
        c.m = own_cell(m, centres, k)
        sets.append(c.run(n_keep))
    evals1 = m.count
    rate, se, ess, hits, g, mode_hits = second_stage(m, sets, rng, n_second, var_floor, defensive,
                                                     inflate)
    evals2 = m.count - evals1
    if hits < MIN_HITS:
        raise RuntimeError(f"only {hits} of {n_second} second-stage samples failed (at least "
                           f"{MIN_HITS} for an interval): the Gibbs samples (mean "
                           f"{sets[0].mean(axis=0).tolist()}) do not cover the failure region; no rate")
    dry = np.flatnonzero(mode_hits == 0)
    if len(dry):
        raise RuntimeError(f"no draw of mode {int(dry[0])}'s part of g failed (of {len(sets)} modes, "
                           f"hits {mode_hits.tolist()}): its chain does not describe a failure region; no rate")
    lo, hi = _normal_interval(rate, se)
    samples = np.vstack(sets)
    main = g.comps[0]
    return Result("gibbs", rate, lo, hi, evals1, evals2, se=se, hits=hits, n_samples=n_second,
                  start=starts[0], samples=samples, mlfp=m.mlfp, mean=main[2],
                  cov=(main[3] * main[4]) @ main[3].T, ess=ess, modes=len(sets),
                  mode_hits=mode_hits.tolist())


def gibbs_rate_parts(margins, d, *, seed, **kwargs):
    """A failure region in parts (e.g. the hold margin's two lobes, each its own margin function):
    each part estimated by gibbs_rate from its own start (part i with seed [seed, i]) and the rates
    summed, exact for disjoint parts. The standard errors add in quadrature; evaluations and modes
    add; the most likely failure point is the parts' nearest; ess is the least of the parts'.
    Result.parts holds each part's Result. x0, if given, is a list of one start (or None) a part;
    other keywords go to gibbs_rate."""
    margins = list(margins)
    if not margins:
        raise ValueError("gibbs_rate_parts needs at least one margin function")
    starts = kwargs.pop("x0", None)
    starts = [None] * len(margins) if starts is None else list(starts)
    if len(starts) != len(margins):
        raise ValueError(f"x0 for a region in parts is a list of one start (or None) a part: "
                         f"{len(starts)} starts for {len(margins)} parts")
    base = list(seed) if isinstance(seed, (list, tuple)) else [seed]
    parts = [gibbs_rate(mg, d, seed=base + [i], x0=x0, **kwargs)
             for i, (mg, x0) in enumerate(zip(margins, starts))]
    rate = sum(p.rate for p in parts)
    se = math.hypot(*(p.se for p in parts))
    lo, hi = _normal_interval(rate, se)
    near = [p.mlfp for p in parts if p.mlfp is not None]
    mlfp = min(near, key=lambda x: float(x @ x)) if near else None
    return Result("gibbs, in parts", rate, lo, hi, sum(p.evals_stage1 for p in parts),
                  sum(p.evals_stage2 for p in parts), se=se, hits=sum(p.hits for p in parts),
                  n_samples=sum(p.n_samples for p in parts), mlfp=mlfp, parts=parts,
                  ess=min(p.ess for p in parts), modes=sum(p.modes for p in parts))


# ---------------------------------------------------------------------------------------------
# plain Monte Carlo and minimum-norm importance sampling, for comparison

def clopper_pearson(k, n, conf=0.95):
    """The exact (Clopper-Pearson) interval of a binomial proportion k / n."""
    k, n = int(k), int(n)
    if n < 1 or not 0 <= k <= n:
        raise ValueError(f"need 0 <= k <= n and n >= 1, got k={k}, n={n}")
    a = 1.0 - conf
    lo = 0.0 if k == 0 else float(stats.beta.ppf(a / 2, k, n - k + 1))
    hi = 1.0 if k == n else float(stats.beta.isf(a / 2, k + 1, n - k))
    return lo, hi


def brute_force(margin, d, n, seed, chunk=200000):
    """Plain Monte Carlo: n draws of N(0, I_d); the rate k/n with its exact Clopper-Pearson 95%
    interval. All n evaluations are counted as evals_stage2 (there is no first stage)."""
    d = _check_d(d)
    n = _check_count("n", n, 1)
    rng = np.random.default_rng(seed)
    m = Counted(margin, d)
    k = 0
    for s in range(0, n, chunk):
        k += int(np.count_nonzero(m(rng.standard_normal((min(chunk, n - s), d))) < 0))
    lo, hi = clopper_pearson(k, n)
    p = k / n
    return Result("brute force (Clopper-Pearson)", p, lo, hi, 0, m.count,
                  se=math.sqrt(p * (1 - p) / n), hits=k, n_samples=n, mlfp=m.mlfp)


def mc_evals_for(rate, rel_halfwidth, conf=0.95):
    """Draws that plain Monte Carlo needs for a 95% interval of relative half-width h at rate p,
    from the binomial's normal approximation: N = z^2 (1 - p) / (p h^2), z = 1.96."""
    if not (0 < rate < 1) or not rel_halfwidth > 0 or not math.isfinite(rel_halfwidth):
        raise ValueError(f"need 0 < rate < 1 and a finite rel_halfwidth > 0, got {rate}, {rel_halfwidth}")
    z = float(stats.norm.isf((1 - conf) / 2))
    return int(math.ceil(z * z * (1 - rate) / (rate * rel_halfwidth ** 2)))


def min_norm_point(m, d, rng, h=1.0, maxiter=100, x0=None):
    """The failure point nearest the origin: SLSQP on |x|^2 subject to margin(x) <= 0, from x0 (a
    failing point) or else find_start's; then moved outward along x until it fails.
    m is a Counted margin."""
    if x0 is None:
        x0 = find_start(m, d, rng, h)
    else:
        _check_start(m, x0, d)
    res = optimize.minimize(lambda x: 0.5 * float(x @ x), x0, jac=lambda x: x, method="SLSQP",
                            constraints=[{"type": "ineq", "fun": lambda x: -m(x[None, :])[0]}],
                            options={"maxiter": maxiter, "ftol": 1e-10})
    x = res.x if np.all(np.isfinite(res.x)) else x0
    for k in range(60):
        if m(x[None, :])[0] < 0:
            return x
        x = x * (1.0 + 1e-9 * 2.0 ** k)
    return x0                                       # the linear start fails by construction


def min_norm_is(margin, d, rel_halfwidth, seed, max_evals, *, batch=250, min_hits=10, x0=None):
    """Minimum-norm importance sampling: x* the nearest failure point (its search counted as
    evals_stage1), then draws of N(x*, I) in batches until the 95% interval's relative half-width
    is at most rel_halfwidth (with at least min_hits failing draws) or the evaluations reach
    max_evals (then Result.reached is False). Weights f/g = exp(-x*.x + |x*|^2 / 2). x0: a failing
    start for the search, in place of the linear model's."""
    d = _check_d(d)
    max_evals = _check_count("max_evals", max_evals, 1)
    batch = _check_count("batch", batch, 2)
    if not rel_halfwidth > 0:
        raise ValueError(f"rel_halfwidth must be > 0, got {rel_halfwidth}")
    rng = np.random.default_rng(seed)
    m = Counted(margin, d)
    xs = min_norm_point(m, d, rng, x0=x0)
    evals1 = m.count
    c = -0.5 * float(xs @ xs)                       # ln w at x*, the scale of the sums
    s1 = s2 = 0.0
    n = hits = 0
    reached = False
    while m.count < max_evals:
        x = xs + rng.standard_normal((min(batch, max_evals - m.count), d))
        fail = m(x) < 0
        ws = np.where(fail, np.exp(-(x @ xs) + 0.5 * float(xs @ xs) - c), 0.0)
        s1 += float(ws.sum())
        s2 += float(np.sum(ws * ws))
        n += len(x)
        hits += int(fail.sum())
        if hits >= min_hits and n > 1:
            mean = s1 / n
            var = max(s2 / n - mean * mean, 0.0) * n / (n - 1)
            if Z95 * math.sqrt(var / n) <= rel_halfwidth * mean:
                reached = True
                break
    if n == 0:
        raise ValueError(f"max_evals = {max_evals} left no evaluations for sampling after the "
                         f"minimum-norm search ({evals1})")
    mean = s1 / n
    var = max(s2 / n - mean * mean, 0.0) * n / (n - 1) if n > 1 else float("inf")
    rate, se = mean * math.exp(c), math.sqrt(var / n) * math.exp(c)
    lo, hi = _normal_interval(rate, se)
    return Result("minimum-norm IS", rate, lo, hi, evals1, m.count - evals1, se=se, hits=hits,
                  n_samples=n, start=xs, mlfp=m.mlfp, reached=reached)


def speed(result, margin, d, seed, max_evals=2000000, x0=None):
    """The project's measure of speed beside a rate: the evaluations plain Monte Carlo (binomial)
    and minimum-norm IS (run, with the same seed) need for the same relative half-width. Returns
    (evals_mc, mnis Result); evals_mnis = mnis.evals. x0: MNIS's search start, if not the linear
    model's (e.g. the start that gibbs_rate was given)."""
    h = result.rel_halfwidth
    return mc_evals_for(result.rate, h), min_norm_is(margin, d, h, seed, max_evals, x0=x0)


def speed_parts(result, margins, d, seed, max_evals=2000000):
    """speed() for a gibbs_rate_parts Result: plain Monte Carlo from the summed rate and its
    relative half-width; minimum-norm IS run on each part to that part's own relative half-width
    (seed [seed, i]), from a start of its own, found and counted as gibbs_rate finds and counts
    its own; its rates and evaluations summed. Returns (evals_mc, mnis Result)."""
    margins = list(margins)
    if len(margins) != len(result.parts):
        raise ValueError(f"{len(margins)} margins for a Result of {len(result.parts)} parts")
    base = list(seed) if isinstance(seed, (list, tuple)) else [seed]
    runs = [min_norm_is(mg, d, p.rel_halfwidth, base + [i], max_evals)
            for i, (p, mg) in enumerate(zip(result.parts, margins))]
    rate = sum(r.rate for r in runs)
    se = math.hypot(*(r.se for r in runs))
    lo, hi = _normal_interval(rate, se)
    mnis = Result("minimum-norm IS, in parts", rate, lo, hi, sum(r.evals_stage1 for r in runs),
                  sum(r.evals_stage2 for r in runs), se=se, hits=sum(r.hits for r in runs),
                  n_samples=sum(r.n_samples for r in runs), reached=all(r.reached for r in runs),
                  parts=runs)
    return mc_evals_for(result.rate, result.rel_halfwidth), mnis


def format_lines(result, prefix="", evals_mc=None, mnis=None):
    """'name = number' lines of a Result (and of its speed figures when given)."""
    out = [f"{prefix}rate = {result.rate:.6g}", f"{prefix}ci_low = {result.ci_low:.6g}",
           f"{prefix}ci_high = {result.ci_high:.6g}", f"{prefix}evals_stage1 = {result.evals_stage1}",
           f"{prefix}evals_stage2 = {result.evals_stage2}"]
    if math.isfinite(result.ess):
        out += [f"{prefix}ess = {result.ess:.6g}", f"{prefix}modes = {result.modes}"]
    if evals_mc is not None:
        out.append(f"{prefix}evals_mc = {evals_mc}")
    if mnis is not None:
        out.append(f"{prefix}evals_mnis = {mnis.evals}")
        out.append(f"{prefix}mnis_rate = {mnis.rate:.6g}")
        out.append(f"{prefix}mnis_reached = {int(mnis.reached)}")
    return out
