"""Failure rate of a rare region by Gibbs sampling in spherical coordinates, then importance sampling.

The method of "Efficient Failure Rate Prediction for SRAM Cells via Gibbs Sampling" (Y. Feng, chapters
3 and 4), as restated in shared/architecture.md, section 7:

    x ~ f = N(0, I_d),  failure set F = {x : margin(x) < 0},  P_f = P(x in F).

1. Start. A linear model g(x) = a + b.x is fitted to the margin at 2d+1 points (the origin and
   +-h on each axis); its nearest failure point x0 = -a b / |b|^2 is stepped outward along -b until
   the margin is negative there. Where the model has no slope, or its direction meets no failure
   out to 37.5 sigma (a region that curves away), 32 d random rays are scanned instead (counted in
   stage 1) and the failing point of least radius taken.
2. Spherical coordinates. x = r alpha / |alpha| with r ~ chi(d) and alpha ~ N(0, I_d) independent
   (then x ~ N(0, I_d)); r0 = |x0|, alpha0 = eps x0 / r0.
3. Gibbs sweeps. The optimal density g_opt(r, alpha) = I_F f(r) f(alpha) / P_f has one-dimensional
   conditionals that are the priors truncated to the failure set on a line:
       g_opt(r | alpha)           ~ chi_d(r)     I_F(r alpha/|alpha|)
       g_opt(alpha_m | r, alpha_\\m) ~ phi(alpha_m) I_F(r alpha/|alpha|).
   Each is sampled by inverse transform: the failure set on the line is found by a scan (one margin
   call for the whole scan) and bisection of every sign change, as a union of intervals [u_k, v_k];
   an interval is picked with probability proportional to its prior mass and a point drawn in it as
   F^-1(s), s uniform between F(u) and F(v). On the upper tail side the survival function is used
   (s between sf(v) and sf(u), x = isf(s)), so that a failure set 12 sigma out keeps its precision.
   A sweep draws r, then alpha_1 .. alpha_d; after `burn` sweeps, K = n_keep sweeps are kept.
   A failure set on a line narrower than the bisection's tolerance (a sliver seen edge-on) leaves
   the chain where it is for that draw.
4. Second stage. g is built on mu and S, the mean and covariance of the K samples; N draws
   x_i ~ g, log weights ln f(x_i) - ln g(x_i), and
       P = (1/N) sum I_F(x_i) w_i,    95% interval  P +- 1.96 s_w / sqrt(N)   (normal, s_w the
   sample standard deviation of I_F w). The evaluations of each stage are counted.

One departure from the report, with its reason. The report's g is N(mu, S). Here
    g = 0.9 N(mu, 2 S) + 0.1 N(mu, S with its eigenvalues raised to at least 0.8)
(inflate, defensive, var_floor; defensive = 0 and inflate = 1 give the report's own g, defensive = 1
g floored alone). Weights f/g have a finite variance only if g has a component whose
covariance's eigenvalues all exceed 1/2 (a finite fourth moment, which the interval's own spread
needs, above 3/4); the Gibbs samples of a half-plane 6 sigma out have a radial variance near 1/36, so
N(mu, S) alone gives weights of infinite variance. Over seeds 1000 to 1099 on ten regions with
exact rates (scripts/estimator_study.py, docs/estimator-study.md), the report's N(mu, S) held the
exact rate in 81 to 95 of its 95% intervals (87 to 91 on the half-planes), its mean error below
zero on every region (-0.2 to -2.0%); g floored alone held 90 to 97, with intervals 1.5 to 3 times
as wide on the half-planes; this mixture held 92 to 98, its mean errors within 0.35% of zero, its
intervals about as narrow as the report's g.

A region in parts (the hold margin's two lobes) is estimated part by part, each part from its own
start, and the rates summed (gibbs_rate_parts); this is exact when the parts are disjoint. One g on
a region of two far-apart parts straddles both and gives a wide interval (the report's own caveat,
section 5.3): give such a region as parts.

Beside it, for the project's measure of speed: plain Monte Carlo (brute_force, with the exact
Clopper-Pearson interval; mc_evals_for, the binomial count for a given relative half-width) and
minimum-norm importance sampling (min_norm_is: the nearest failure point x* found by SLSQP, then
N(x*, I) grown until its interval is as narrow as asked); speed and speed_parts give both beside a
Result, format_lines its 'name = number' lines.

A margin is a vectorised function margin(X) -> (n,) for X of shape (n, d). Every row evaluated is
counted. A margin value that is not finite is an error (ValueError), never a pass or a fail.
"""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, stats

Z95 = float(stats.norm.isf(0.025))   # 1.959964: two-sided 95%

# defaults sized by the design review's R8: about 42 evaluations a one-dimensional draw (a scan of
# 24 and two bisections of 9), so a sweep costs 42 (d + 1): 120 sweeps are about 15,000 evaluations
# in 2 dimensions and 25,000 in 4; with 5,000 second-stage draws, 20,000 for the read problem and
# 30,000 for each of the hold margin's two lobes (60,000 in all).
N_KEEP = 100
BURN = 20
N_SECOND = 5000
N_SCAN = 24          # scan points on each line (plus the chain's own point, known to fail)
TOL = 1e-3           # bisection tolerance, in sigma (of r or alpha_m)
SPAN = 10.0          # a line is scanned where the prior's log density is within SPAN of the current point's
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
    start: np.ndarray = None              # the Gibbs chain's start point x0 (or MNIS's x*)
    samples: np.ndarray = None            # the K kept Gibbs samples, in x, shape (K, d)
    mlfp: np.ndarray = None               # the most likely failure point evaluated (least |x|)
    mean: np.ndarray = None               # second stage's g: mean
    cov: np.ndarray = None                # second stage's g: its main component's covariance
    ess: float = float("nan")             # effective sample size of the weights, (sum w)^2 / sum w^2
    reached: bool = True                  # min_norm_is: the asked half-width was reached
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
# 1. the start point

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


def scan_start(m, d, rng, n_dirs=None, dr=1.0):
    """A start where the linear model gives none: n_dirs random directions (32 d by default), each
    ray evaluated at radii dr, 2 dr, .. R_MAX in one call; the failing point of least radius (then
    least margin). Every evaluation counted. m is a Counted margin."""
    n_dirs = 32 * d if n_dirs is None else n_dirs
    U = rng.standard_normal((n_dirs, d))
    U /= np.linalg.norm(U, axis=1, keepdims=True)
    radii = np.arange(dr, R_MAX + 0.5 * dr, dr)
    X = (radii[None, :, None] * U[:, None, :]).reshape(-1, d)
    mm = m(X).reshape(n_dirs, len(radii))
    fail = mm < 0
    if not fail.any():
        raise RuntimeError(f"no failure found on {n_dirs} random rays out to |x| = {R_MAX} either "
                           "(a rate below 1e-300, or a failure region too thin to meet); give x0")
    first = np.where(fail.any(axis=1), np.argmax(fail, axis=1), len(radii))
    best = np.flatnonzero(first == first.min())
    k = best[np.argmin(mm[best, first.min()])]
    return radii[first.min()] * U[k]


def find_start(m, d, rng, h=1.0):
    """Step 1, with a fallback: the linear model's start; where it has no slope or its direction
    meets no failure out to R_MAX (a region that curves away from it), scan_start. Returns x0."""
    try:
        return linear_start(m, d, h)[0]
    except (ValueError, RuntimeError) as e:
        if isinstance(e, ValueError) and "no slope" not in str(e):
            raise
        return scan_start(m, d, rng)


# ---------------------------------------------------------------------------------------------
# 3. one-dimensional draws by inverse transform, on the failure set of a line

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


def failure_intervals(line, t_now, lo, hi, support, n_scan=N_SCAN, tol=TOL):
    """The failure set of a line on [lo, hi], as sorted intervals [(u, v), ...].

    line(t) evaluates the margin at the points t (one call for the whole scan, one per bisection
    step for all boundaries at once); t_now is a point known to fail (the chain's). A scan point at
    either end that fails extends its interval to the support's end there. Each sign change between
    neighbouring scan points is bisected to tol; an interval's ends are the failing side."""
    grid = np.linspace(lo, hi, n_scan)
    m = line(grid)
    t = np.append(grid, t_now)
    fail = np.append(m < 0, True)
    order = np.argsort(t, kind="stable")
    t, fail = t[order], fail[order]
    edges = np.nonzero(fail[1:] != fail[:-1])[0]        # between t[i] and t[i+1]
    bound = {}
    if len(edges):
        a = t[edges].copy()                              # left ends
        b = t[edges + 1].copy()                          # right ends
        fa = fail[edges].copy()
        spacing = float(np.max(b - a))
        steps = max(1, int(math.ceil(math.log2(max(spacing, tol) / tol))))
        for _ in range(steps):
            mid = 0.5 * (a + b)
            fm = line(mid) < 0
            same = fm == fa
            a = np.where(same, mid, a)
            b = np.where(same, b, mid)
        for k, i in enumerate(edges):
            bound[i] = a[k] if fa[k] else b[k]          # the failing side
    intervals = []
    i, n = 0, len(t)
    while i < n:
        if not fail[i]:
            i += 1
            continue
        j = i
        while j + 1 < n and fail[j + 1]:
            j += 1
        u = support[0] if i == 0 else bound[i - 1]
        v = support[1] if j == n - 1 else bound[j]
        intervals.append((u, v))
        i = j + 1
    return intervals


def draw_on_line(line, prior, t_now, rng, n_scan=N_SCAN, tol=TOL, span=SPAN):
    """One Gibbs draw: the prior truncated to the failure set of a line, by inverse transform.

    line(t) -> margins at the points t; t_now is the chain's current value (known to fail). The line
    is scanned where the prior's log density is within span of t_now's, the failure set found as
    intervals (failure_intervals), one picked with probability proportional to its prior mass and a
    point drawn in it by the inverse of the prior's distribution (sf/isf on the upper tail side)."""
    lo, hi = prior.scan_range(t_now, span)
    iv = failure_intervals(line, t_now, lo, hi, (prior.lo, prior.hi), n_scan, tol)
    u = np.array([a for a, _ in iv])
    v = np.array([b for _, b in iv])
    mass = prior.masses(u, v)
    total = float(mass.sum())
    if not total > 0 and np.all(v - u <= tol):
        # the failure set on this line is narrower than the bisection's tolerance (a thin sliver
        # of the region, seen from here): the conditional is a point mass at this resolution
        return float(t_now)
    if not total > 0:
        raise RuntimeError(f"the failure set on a Gibbs line, {iv}, has no prior mass in double "
                           "precision (a rate below about 1e-300)")
    k = int(np.searchsorted(np.cumsum(mass), rng.uniform() * total, side="right"))
    k = min(k, len(iv) - 1)
    t = prior.draw(u[k], v[k], rng.uniform())
    return float(np.clip(t, u[k], v[k]))


# ---------------------------------------------------------------------------------------------
# 2 and 3. the Gibbs chain in spherical coordinates

def gibbs_chain(m, d, x0, rng, n_keep=N_KEEP, burn=BURN, eps=0.1, n_scan=N_SCAN, tol=TOL, span=SPAN):
    """Steps 2 and 3: from x0 (failing), burn + n_keep sweeps; returns the kept points (n_keep, d)."""
    r = float(np.linalg.norm(x0))
    alpha = eps * x0 / r
    chi, nrm = chi_prior(d), normal_prior()
    kept = np.empty((n_keep, d))
    for sweep in range(burn + n_keep):
        u = alpha / np.linalg.norm(alpha)
        r = draw_on_line(lambda t: m(np.outer(t, u)), chi, r, rng, n_scan, tol, span)
        for j in range(d):
            def line(t, j=j):
                A = np.repeat(alpha[None, :], len(t), axis=0)
                A[:, j] = t
                nrm_a = np.linalg.norm(A, axis=1, keepdims=True)
                return m(np.divide(r * A, nrm_a, out=np.zeros_like(A), where=nrm_a > 0))
            alpha[j] = draw_on_line(line, nrm, alpha[j], rng, n_scan, tol, span)
        if sweep >= burn:
            kept[sweep - burn] = r * alpha / np.linalg.norm(alpha)
    return kept


# ---------------------------------------------------------------------------------------------
# 4. the second stage

def _weighted_rate(fail, logw):
    """Rate, standard error and effective sample size of I_F w with w = exp(logw), in logs."""
    n = len(fail)
    hits = int(fail.sum())
    if hits == 0:
        return 0.0, 0.0, 0.0, 0
    c = float(np.max(logw[fail]))
    ws = np.where(fail, np.exp(np.where(fail, logw - c, 0.0)), 0.0)
    mean = float(ws.mean())
    sd = float(ws.std(ddof=1)) if n > 1 else float("inf")
    scale = math.exp(c)
    ess = float(ws.sum() ** 2 / np.sum(ws * ws))
    return mean * scale, sd * scale / math.sqrt(n), ess, hits


def second_stage(m, samples, rng, n_second=N_SECOND, var_floor=VAR_FLOOR, defensive=DEFENSIVE,
                 inflate=INFLATE, chunk=50000):
    """Step 4: g from the samples' mean mu and covariance S, n_second draws, weights f/g in logs:
        g = (1 - defensive) N(mu, inflate S) + defensive N(mu, S with eigenvalues >= var_floor)
    (see the module's docstring). Returns (rate, se, ess, hits, mu, inflate S)."""
    d = samples.shape[1]
    mu = samples.mean(axis=0)
    S = np.atleast_2d(np.cov(samples, rowvar=False))
    lam0, V = np.linalg.eigh(0.5 * (S + S.T))
    comps = [(1.0 - defensive, np.maximum(inflate * lam0, FIT_FLOOR)),     # (weight, eigenvalues)
             (defensive, np.maximum(lam0, var_floor))]
    comps = [(w, lam) for w, lam in comps if w > 0]
    fail = np.empty(n_second, dtype=bool)
    logw = np.empty(n_second)
    for s in range(0, n_second, chunk):
        n = min(chunk, n_second - s)
        pick = np.searchsorted(np.cumsum([w for w, _ in comps])[:-1], rng.uniform(size=n), side="right")
        sd = np.sqrt(np.array([lam for _, lam in comps]))[pick]
        y = rng.standard_normal((n, d)) * sd              # x - mu in the eigenbasis of S
        x = mu + y @ V.T
        # ln g = ln sum_c w_c N(x; mu, V diag(lam_c) V^T),  ln f = -|x|^2/2 (the 2 pi terms cancel)
        log_g = np.logaddexp.reduce(np.array([
            math.log(w) - 0.5 * np.einsum("ij,ij->i", y / np.sqrt(lam), y / np.sqrt(lam))
            - 0.5 * float(np.sum(np.log(lam))) for w, lam in comps]), axis=0)
        logw[s:s + n] = -0.5 * np.einsum("ij,ij->i", x, x) - log_g
        fail[s:s + n] = m(x) < 0
    rate, se, ess, hits = _weighted_rate(fail, logw)
    return rate, se, ess, hits, mu, (V * comps[0][1]) @ V.T


def _normal_interval(rate, se):
    return max(rate - Z95 * se, 0.0), rate + Z95 * se


def gibbs_rate(margin, d, *, seed, n_keep=N_KEEP, burn=BURN, n_second=N_SECOND, eps=0.1, x0=None,
               h=1.0, n_scan=N_SCAN, tol=TOL, span=SPAN, var_floor=VAR_FLOOR, defensive=DEFENSIVE,
               inflate=INFLATE):
    """Failure rate P(margin(x) < 0), x ~ N(0, I_d), by Gibbs sampling then importance sampling.

    seed: anything numpy.random.default_rng takes (an int, or a list of ints). x0: a start point in
    the failure set, in place of step 1's linear model. Returns a Result (rate, ci_low, ci_high,
    evals_stage1 = the start and the Gibbs chain, evals_stage2 = the importance samples)."""
    d = _check_d(d)
    n_keep = _check_count("n_keep", n_keep, 2)
    burn = _check_count("burn", burn, 0)
    n_second = _check_count("n_second", n_second, 2)
    n_scan = _check_count("n_scan", n_scan, 3)
    if not (eps > 0 and tol > 0 and span > 0 and var_floor > 0.5 and 0 <= defensive <= 1 and inflate > 0):
        raise ValueError(f"eps, tol, span and inflate must be > 0, var_floor > 0.5 and 0 <= defensive <= 1 "
                         f"(finite weight variance); got eps={eps}, tol={tol}, span={span}, "
                         f"var_floor={var_floor}, defensive={defensive}, inflate={inflate}")
    rng = np.random.default_rng(seed)
    m = Counted(margin, d)
    if x0 is None:
        x0 = find_start(m, d, rng, h)
    else:
        x0 = _check_start(m, x0, d)
    samples = gibbs_chain(m, d, x0, rng, n_keep, burn, eps, n_scan, tol, span)
    evals1 = m.count
    rate, se, ess, hits, mu, cov = second_stage(m, samples, rng, n_second, var_floor, defensive, inflate)
    evals2 = m.count - evals1
    if hits == 0:
        raise RuntimeError(f"no second-stage sample of {n_second} failed: the Gibbs samples "
                           f"(mean {mu.tolist()}) do not cover the failure region; no rate")
    lo, hi = _normal_interval(rate, se)
    return Result("gibbs", rate, lo, hi, evals1, evals2, se=se, hits=hits, n_samples=n_second,
                  start=x0, samples=samples, mlfp=m.mlfp, mean=mu, cov=cov, ess=ess)


def gibbs_rate_parts(margins, d, *, seed, **kwargs):
    """A failure region in parts (e.g. the hold margin's two lobes, each its own margin function):
    each part estimated by gibbs_rate from its own start (part i with seed [seed, i]) and the rates
    summed, exact for disjoint parts. The standard errors add in quadrature; evaluations add; the
    most likely failure point is the parts' nearest. Result.parts holds each part's Result. x0, if
    given, is a list of one start (or None) a part; other keywords go to gibbs_rate."""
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
    se = math.sqrt(sum(p.se ** 2 for p in parts))
    lo, hi = _normal_interval(rate, se)
    near = [p.mlfp for p in parts if p.mlfp is not None]
    mlfp = min(near, key=lambda x: float(x @ x)) if near else None
    return Result("gibbs, in parts", rate, lo, hi, sum(p.evals_stage1 for p in parts),
                  sum(p.evals_stage2 for p in parts), se=se, hits=sum(p.hits for p in parts),
                  n_samples=sum(p.n_samples for p in parts), mlfp=mlfp, parts=parts)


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
    (seed [seed, i], from the part's Gibbs start), its rates and evaluations summed. Returns
    (evals_mc, mnis Result)."""
    margins = list(margins)
    if len(margins) != len(result.parts):
        raise ValueError(f"{len(margins)} margins for a Result of {len(result.parts)} parts")
    base = list(seed) if isinstance(seed, (list, tuple)) else [seed]
    runs = [min_norm_is(mg, d, p.rel_halfwidth, base + [i], max_evals, x0=p.start)
            for i, (p, mg) in enumerate(zip(result.parts, margins))]
    rate = sum(r.rate for r in runs)
    se = math.sqrt(sum(r.se ** 2 for r in runs))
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
    if evals_mc is not None:
        out.append(f"{prefix}evals_mc = {evals_mc}")
    if mnis is not None:
        out.append(f"{prefix}evals_mnis = {mnis.evals}")
        out.append(f"{prefix}mnis_rate = {mnis.rate:.6g}")
        out.append(f"{prefix}mnis_reached = {int(mnis.reached)}")
    return out
