"""Tests of model/estimator.py: known rates, non-convex regions against brute force, a region in parts,
the one-dimensional draws, the comparison methods, and garbled input.

Known answers:
- half-plane {u.x > beta}, |u| = 1: P = Phi(-beta) in any dimension;
- union of two orthogonal half-planes {x1 > b} or {x2 > b}: P = 1 - Phi(b)^2;
- outside an offset disc {|x - c| > R}: P = sf of the noncentral chi-square (d, |c|^2) at R^2;
- two disjoint half-planes in parts: the sum of their tails.
Each Gibbs estimate must lie within TOL of its exact value (TOL = 15%: a factor of 2 fails by far)
and the exact value must lie inside its 95% interval. Fixed seeds throughout. Over seeds 1000 to 1099
(scripts/estimator_study.py, docs/estimator-study.md) the error's standard deviation on these
regions is 1.4 to 5.3%, its largest size 4 to 15%, and the intervals held the exact rate 92 to 98
times in 100.

Listed misses (xfail, not strict), at seed 1: the 6-dimensional half-planes at beta 3 and 6 (one
chain, the same random stream) and the region in two parts in order (1, 0), where the exact value
lies just outside the 95% interval; each case's coverage over 100 other seeds is in its reason.
The module runs in about 10 s on one core.
"""
import functools
import math

import numpy as np
import pytest
from scipy import integrate, stats

from model.estimator import (Z95, brute_force, chi_prior, clopper_pearson, draw_on_line,
                             failure_intervals, format_lines, gibbs_rate, gibbs_rate_parts,
                             mc_evals_for, min_norm_is, normal_prior, speed,
                             speed_parts)

TOL = 0.15
BF_N = 10 ** 6


def unit(d):
    u = np.arange(1.0, d + 1.0)
    return u / np.linalg.norm(u)            # not along an axis


def half_plane(beta, u):
    return lambda X: beta - X @ u


def figures(name, res, exact=None, bf=None, evals_mc=None, mnis=None):
    """The figures of a case, printed (pytest -s) for the report."""
    s = (f"{name}: rate {res.rate:.4g} [{res.ci_low:.4g}, {res.ci_high:.4g}] "
         f"evals {res.evals_stage1} + {res.evals_stage2}")
    if exact is not None:
        s += f" exact {exact:.4g} (ratio {res.rate / exact:.3f})"
    if bf is not None:
        s += f" brute force {bf.rate:.4g} [{bf.ci_low:.4g}, {bf.ci_high:.4g}] ({bf.evals_stage2})"
    if evals_mc is not None:
        s += f" mc {evals_mc}"
    if mnis is not None:
        s += f" mnis {mnis.evals} (rate {mnis.rate:.4g}, reached {mnis.reached})"
    print(s)


# --- half-planes: exact tails at 3, 6 and 12 sigma, in 2 and 6 dimensions ---------------------------

@functools.lru_cache(maxsize=None)
def half_plane_case(d, beta):
    u = unit(d)
    margin = half_plane(beta, u)
    res = gibbs_rate(margin, d, seed=1)
    exact = stats.norm.sf(beta)
    evals_mc, mnis = speed(res, margin, d, seed=1)
    figures(f"half-plane d={d} beta={beta:g}", res, exact, evals_mc=evals_mc, mnis=mnis)
    return res, exact, evals_mc, mnis, margin, u


@pytest.mark.parametrize("d", [2, 6])
@pytest.mark.parametrize("beta", [3.0, 6.0, 12.0])
def test_half_plane_exact_tail(d, beta):
    res, exact, evals_mc, mnis, margin, u = half_plane_case(d, beta)
    assert abs(res.rate / exact - 1) < TOL
    # R8's sizing: a sweep of d + 1 draws of about 42 evaluations, 120 sweeps; 5,000 in stage 2
    assert 60 * (d + 1) * 20 < res.evals_stage1 < 60 * (d + 1) * 240
    assert res.evals_stage2 == 5000 and res.n_samples == 5000
    # the most likely failure point seen is the foot of the perpendicular, beta u
    assert np.linalg.norm(res.mlfp - beta * u) < 0.05
    # every kept Gibbs sample fails
    assert np.all(margin(res.samples) < 0)
    # minimum-norm IS on a half-plane: x* = beta u, and it reaches the same interval, unbiased
    assert np.linalg.norm(mnis.start - beta * u) < 1e-3
    assert mnis.reached and abs(mnis.rate / exact - 1) < TOL
    assert evals_mc == mc_evals_for(res.rate, res.rel_halfwidth)


MISS_6D = ("listed miss: at seed 1 the 6-dimensional chain (the same random stream for beta 3 and 6) "
           "gives {ratio} times the exact tail, and the exact value lies below the 95% interval "
           "({low} to {high}); coverage of this case over seeds 1000 to 1099: {held} of 100 "
           "(docs/estimator-study.md)")


@pytest.mark.parametrize("d, beta", [
    (2, 3.0), (2, 6.0), (2, 12.0),
    pytest.param(6, 3.0, marks=pytest.mark.xfail(strict=False, reason=MISS_6D.format(
        ratio=1.058, low="1.358e-3", high="1.497e-3", held="93"))),
    pytest.param(6, 6.0, marks=pytest.mark.xfail(strict=False, reason=MISS_6D.format(
        ratio=1.056, low="9.880e-10", high="1.095e-9", held="96"))),
    (6, 12.0)])
def test_half_plane_exact_inside_interval(d, beta):
    res, exact, *_ = half_plane_case(d, beta)
    assert res.ci_low <= exact <= res.ci_high


# --- non-convex regions against 10^6-sample brute force ---------------------------------------------

def test_union_of_two_half_planes_against_brute_force():
    b = stats.norm.isf(1 - math.sqrt(1 - 1e-3))        # rate 1e-3
    margin = lambda X: np.minimum(b - X[:, 0], b - X[:, 1])
    exact = 1 - stats.norm.cdf(b) ** 2
    res = gibbs_rate(margin, 2, seed=1)
    bf = brute_force(margin, 2, BF_N, seed=2)
    evals_mc, mnis = speed(res, margin, 2, seed=1)
    figures("union of two half-planes", res, exact, bf, evals_mc, mnis)
    assert bf.evals_stage2 == BF_N
    assert abs(res.rate / bf.rate - 1) < TOL
    assert res.ci_low <= bf.ci_high and bf.ci_low <= res.ci_high
    assert res.ci_low <= exact <= res.ci_high and bf.ci_low <= exact <= bf.ci_high
    # the chain found both arms: kept samples beyond b on each axis
    assert np.sum(res.samples[:, 0] > b) >= 10 and np.sum(res.samples[:, 1] > b) >= 10


def test_outside_of_offset_disc_against_brute_force():
    c = np.array([1.5, 0.0])
    R = math.sqrt(stats.ncx2.isf(1e-3, 2, c @ c))
    margin = lambda X: R - np.linalg.norm(X - c, axis=1)
    exact = stats.ncx2.sf(R * R, 2, c @ c)
    res = gibbs_rate(margin, 2, seed=1)
    bf = brute_force(margin, 2, BF_N, seed=2)
    evals_mc, mnis = speed(res, margin, 2, seed=1)
    figures("outside of an offset disc", res, exact, bf, evals_mc, mnis)
    assert abs(res.rate / bf.rate - 1) < TOL
    assert res.ci_low <= bf.ci_high and bf.ci_low <= res.ci_high
    assert res.ci_low <= exact <= res.ci_high and bf.ci_low <= exact <= bf.ci_high


@pytest.mark.parametrize("given", [True, False])
def test_outside_of_centred_disc(given):
    """No linear model points anywhere (the margin is symmetric): the start is given, or found by
    the scan of random rays."""
    R = math.sqrt(stats.chi2.isf(1e-3, 2))
    margin = lambda X: R - np.linalg.norm(X, axis=1)
    res = gibbs_rate(margin, 2, seed=1, x0=[R + 0.1, 0.0] if given else None)
    figures(f"outside of a centred disc, start {'given' if given else 'scanned'}", res, 1e-3)
    assert abs(res.rate / 1e-3 - 1) < TOL and res.ci_low <= 1e-3 <= res.ci_high
    assert R < np.linalg.norm(res.start) < R + 1.01
    # the samples spread round the circle: both signs on both axes
    assert all(np.sum(res.samples[:, k] * s > 1) >= 5 for k in (0, 1) for s in (1, -1))


def test_region_curving_away_from_the_linear_start():
    """fails where 0.1 x2 |x2| > 20 + 0.5 x1 + 0.05 x1^2 (the right side is positive for every x1):
    the linear model points along -x1, where nothing fails, so the start comes from the scan.
    Exact: the integral of phi(x1) Phi(-sqrt(200 + 5 x1 + 0.5 x1^2)) (quadrature, 1e-10), 7.0e-45;
    the nearest failure point is x1 = -5/3, |x| = sqrt(195.83) = 13.994."""
    margin = lambda X: 20 + 0.5 * X[:, 0] + 0.05 * X[:, 0] ** 2 - 0.1 * X[:, 1] * np.abs(X[:, 1])
    c = 98.0                                   # the integrand scaled by e^98 for quad
    g = lambda x1: math.exp(stats.norm.logpdf(x1) + c +
                            stats.norm.logsf(math.sqrt(200 + 5 * x1 + 0.5 * x1 * x1)))
    exact = integrate.quad(g, -40, 40, points=[-5 / 3], limit=200, epsabs=0, epsrel=1e-10)[0] * math.exp(-c)
    from model.estimator import Counted, linear_start
    with pytest.raises(RuntimeError, match="linear model's direction"):
        linear_start(Counted(margin, 2), 2)
    res = gibbs_rate(margin, 2, seed=1)
    figures("curving away from the linear start", res, exact)
    assert abs(res.rate / exact - 1) < TOL and res.ci_low <= exact <= res.ci_high
    assert 14.0 < np.linalg.norm(res.start) < 15.01 and res.start[1] > 0
    assert np.linalg.norm(res.mlfp - [-5 / 3, math.sqrt(195.83 - 25 / 9)]) < 0.05


def read_like_margin(th):
    """A read current of two devices in series, each a softplus power (finite through threshold):
    I = 1 / (1/I1 + 1/I2), I_k = ln(1 + exp(2 - 0.3 x_k))^1.4; fails where ln I < th."""
    def margin(X):
        i1 = np.logaddexp(0.0, 2.0 - 0.3 * X[:, 0]) ** 1.4
        i2 = np.logaddexp(0.0, 2.5 - 0.4 * X[:, 1]) ** 1.4
        return -np.log(1.0 / i1 + 1.0 / i2) - th
    return margin


def test_read_like_threshold_at_1e3_against_brute_force():
    """The rare bench's scheme: a threshold at the model's 1e-3 quantile (from one 10^6 sample),
    the estimate against brute force on another."""
    x = np.random.default_rng(7).standard_normal((BF_N, 2))
    th = float(np.quantile(read_like_margin(0.0)(x), 1e-3))
    margin = read_like_margin(th)
    res = gibbs_rate(margin, 2, seed=1)
    bf = brute_force(margin, 2, BF_N, seed=2)
    evals_mc, mnis = speed(res, margin, 2, seed=1)
    figures("read-like, 1e-3 threshold", res, None, bf, evals_mc, mnis)
    assert abs(res.rate / bf.rate - 1) < TOL
    assert res.ci_low <= bf.ci_high and bf.ci_low <= res.ci_high
    assert res.evals < 22000          # R8: about 20,000 for the 2-dimensional read problem


# --- a region in parts --------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def two_parts(order):
    """x.u > 5 and x.u < -5.5 in 4 dimensions (disjoint, like the hold margin's two lobes)."""
    d = 4
    u = unit(d)
    m = [half_plane(5.0, u), lambda X: 5.5 + X @ u]
    exact = stats.norm.sf(5.0) + stats.norm.sf(5.5)
    res = gibbs_rate_parts([m[i] for i in order], d, seed=1)
    figures(f"two parts, order {order}", res, exact)
    return res, exact, u


@pytest.mark.parametrize("order", [
    (0, 1),
    pytest.param((1, 0), marks=pytest.mark.xfail(strict=False, reason=(
        "listed miss: at seed 1, order (1, 0), the sum is 2.945e-7, 0.964 times the exact 3.056e-7, "
        "and the exact value lies just above the 95% interval (2.838e-7 to 3.053e-7); the beta-5 "
        "part alone is 0.960 times its tail, its interval 0.922 to 0.997 times. Over seeds 1000 to "
        "1099 this case's interval held the exact sum 94 of 100 times (docs/estimator-study.md)")))])
def test_region_in_two_parts_exact_inside_interval(order):
    res, exact, _ = two_parts(order)
    assert res.ci_low <= exact <= res.ci_high


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_region_in_two_parts_sums_exactly(order):
    res, exact, u = two_parts(order)
    assert len(res.parts) == 2
    assert abs(res.rate / exact - 1) < TOL
    assert res.rate == pytest.approx(sum(p.rate for p in res.parts))
    assert res.evals_stage1 == sum(p.evals_stage1 for p in res.parts)
    assert res.evals_stage2 == sum(p.evals_stage2 for p in res.parts)
    assert res.se == pytest.approx(math.hypot(*(p.se for p in res.parts)))
    # each part from its own start, on its own side
    assert [float(np.sign(p.start @ u)) for p in res.parts] == [[1.0, -1.0][i] for i in order]
    # the most likely failure point is the nearer part's (5 u), whichever order
    assert np.linalg.norm(res.mlfp - 5.0 * u) < 0.05
    # the hold problem's budget (R8): about 60,000 for two lobes in 4 dimensions
    assert 40000 < res.evals < 70000


def test_speed_of_a_region_in_parts():
    res, exact, u = two_parts((0, 1))
    m = [half_plane(5.0, u), lambda X: 5.5 + X @ u]
    evals_mc, mnis = speed_parts(res, m, 4, seed=1)
    figures("two parts, speed", res, exact, evals_mc=evals_mc, mnis=mnis)
    assert evals_mc == mc_evals_for(res.rate, res.rel_halfwidth)
    assert len(mnis.parts) == 2 and mnis.reached
    assert mnis.evals == sum(p.evals for p in mnis.parts)
    for p, g in zip(mnis.parts, res.parts):
        assert p.rel_halfwidth <= g.rel_halfwidth
    assert abs(mnis.rate / exact - 1) < TOL
    with pytest.raises(ValueError, match="1 margins for a Result of 2 parts"):
        speed_parts(res, m[:1], 4, seed=1)


def test_parts_each_part_checked():
    with pytest.raises(ValueError, match="at least one"):
        gibbs_rate_parts([], 2, seed=1)
    with pytest.raises(ValueError, match="one start"):
        gibbs_rate_parts([half_plane(3.0, unit(2))] * 2, 2, seed=1, x0=[[4.0, 4.0]])
    with pytest.raises(ValueError, match="outside the failure set"):
        gibbs_rate_parts([half_plane(3.0, unit(2))] * 2, 2, seed=1, x0=[None, [0.1, 0.1]])
    with pytest.raises(ValueError, match="non-finite"):
        gibbs_rate_parts([half_plane(3.0, unit(2)), lambda X: np.full(len(X), np.nan)], 2, seed=1)


# --- the one-dimensional draws --------------------------------------------------------------------

def test_failure_intervals_union_on_a_line():
    fails = lambda t: ((t >= -2) & (t <= -1)) | ((t >= 0.5) & (t <= 1)) | (t >= 3)
    calls = []
    line = lambda t: (calls.append(len(t)), np.where(fails(t), -1.0, 1.0))[1]
    iv = failure_intervals(line, 0.7, -4.6, 4.6, (-np.inf, np.inf), n_scan=24, tol=1e-3)
    assert len(iv) == 3
    for (u, v), (a, b) in zip(iv, [(-2, -1), (0.5, 1), (3, np.inf)]):
        assert a <= u < a + 1e-3 and (v == b if b == np.inf else b - 1e-3 < v <= b)
    # one call for the scan, then one a bisection step for all five boundaries at once
    assert calls[0] == 24 and all(c == 5 for c in calls[1:]) and len(calls) == 1 + 9


def test_draws_follow_the_truncated_normal_on_a_union():
    fails = lambda t: ((t >= -2) & (t <= -1)) | ((t >= 0.5) & (t <= 1)) | (t >= 3)
    line = lambda t: np.where(fails(t), -1.0, 1.0)
    rng = np.random.default_rng(3)
    t = np.array([draw_on_line(line, normal_prior(), 0.7, rng) for _ in range(3000)])
    assert np.all(fails(t))
    n = stats.norm
    mass = np.array([n.cdf(-1) - n.cdf(-2), n.cdf(1) - n.cdf(0.5), n.sf(3)])
    got = np.array([np.mean(t < 0), np.mean((t > 0) & (t < 2)), np.mean(t > 2)])
    assert np.allclose(got, mass / mass.sum(), atol=0.03)       # 0.46, 0.52, 0.02
    # inside one interval: the truncated normal's own distribution (KS)
    inner = t[(t > 0) & (t < 2)]
    cdf = lambda s: (n.cdf(s) - n.cdf(0.5)) / (n.cdf(1) - n.cdf(0.5))
    assert stats.kstest(inner, cdf).pvalue > 0.01


def test_tail_draw_of_r_at_12_sigma():
    """chi(2) truncated to r > 12: E[r] = 12 + e^72 sqrt(2 pi) Phi(-12) = 12.0828; a draw through
    the CDF rather than the survival function would give 12 or inf here."""
    line = lambda t: 12.0 - t
    rng = np.random.default_rng(4)
    r = np.array([draw_on_line(line, chi_prior(2), 12.2, rng) for _ in range(2000)])
    expect = 12 + math.exp(72) * math.sqrt(2 * math.pi) * stats.norm.sf(12)
    assert np.all(np.isfinite(r)) and np.all(r >= 12)
    assert abs(r.mean() - expect) < 0.008                      # se 0.0019
    assert abs(r.std() - 1 / 12) < 0.01


@pytest.mark.parametrize("d", [1, 3])
def test_r_draws_follow_the_truncated_chi(d):
    """r given alpha: chi(d) truncated to the failure set of the ray, here r > 1 (KS test; chi with
    one degree more or less is rejected by far)."""
    line = lambda t: 1.0 - t
    rng = np.random.default_rng(8)
    r = np.array([draw_on_line(line, chi_prior(d), 2.0, rng) for _ in range(2000)])
    chi = stats.chi(d)
    cdf = lambda s: (chi.cdf(s) - chi.cdf(1.0)) / chi.sf(1.0)
    assert np.all(r >= 1.0)
    assert stats.kstest(r, cdf).pvalue > 0.01
    wrong = stats.chi(d + 1)
    assert stats.kstest(r, lambda s: (wrong.cdf(s) - wrong.cdf(1.0)) / wrong.sf(1.0)).pvalue < 1e-6


def test_sliver_narrower_than_tolerance_keeps_the_point():
    """A failure set on a line narrower than the bisection's tolerance (a thin sliver seen edge-on):
    the draw stays at the chain's point rather than failing or leaving the set."""
    line = lambda t: np.where(np.abs(t - 0.3) < 1e-5, -1.0, 1.0)
    rng = np.random.default_rng(5)
    assert draw_on_line(line, normal_prior(), 0.3, rng) == 0.3


def test_no_mass_in_double_precision_fails():
    """A failure set on a line wider than the tolerance but with no mass in double precision."""
    line = lambda t: np.where(t > 40.0, -1.0, 1.0)
    with pytest.raises(RuntimeError, match="no prior mass"):
        draw_on_line(line, normal_prior(), 41.0, np.random.default_rng(5))


# --- plain MC and minimum-norm IS -----------------------------------------------------------------

def test_mc_evals_known_answer():
    # N = 1.959964^2 (1 - 1e-3) / (1e-3 0.1^2) = 383,761.7
    assert mc_evals_for(1e-3, 0.1) == 383762
    assert mc_evals_for(1e-6, 0.05) == math.ceil(Z95 ** 2 * (1 - 1e-6) / (1e-6 * 0.0025))
    for bad in [(0.0, 0.1), (1.0, 0.1), (1e-3, 0.0), (float("nan"), 0.1), (1e-3, float("inf"))]:
        with pytest.raises(ValueError, match="rate"):
            mc_evals_for(*bad)


def test_clopper_pearson_known_answer():
    # exact interval by the F distribution's identity (an independent route to the beta quantiles)
    k, n = 10, 1000
    f_lo = stats.f.ppf(0.025, 2 * k, 2 * (n - k + 1))
    f_hi = stats.f.ppf(0.975, 2 * (k + 1), 2 * (n - k))
    lo = k * f_lo / (n - k + 1 + k * f_lo)
    hi = (k + 1) * f_hi / (n - k + (k + 1) * f_hi)
    assert clopper_pearson(k, n) == pytest.approx((lo, hi), rel=1e-9)
    assert clopper_pearson(k, n) == pytest.approx((0.0048, 0.0183), abs=1e-4)
    assert clopper_pearson(0, 100)[0] == 0.0 and clopper_pearson(100, 100)[1] == 1.0
    with pytest.raises(ValueError, match="k <= n"):
        clopper_pearson(5, 3)


def test_brute_force_known_answer():
    margin = half_plane(2.0, unit(3))
    bf = brute_force(margin, 3, 200000, seed=5)
    exact = stats.norm.sf(2.0)
    assert bf.ci_low <= exact <= bf.ci_high
    assert abs(bf.rate / exact - 1) < 0.05
    assert bf.evals_stage1 == 0 and bf.evals_stage2 == 200000 and bf.hits == round(bf.rate * 200000)


def test_min_norm_is_count_against_theory():
    """N(beta u, I) on {u.x > beta}: relative variance a draw exp(beta^2) Phi(-2 beta) / Phi(-beta)^2 - 1,
    so N = z^2 relvar / h^2 draws for relative half-width h."""
    beta, h = 4.0, 0.1
    res = min_norm_is(half_plane(beta, unit(3)), 3, h, seed=6, max_evals=10 ** 6)
    relvar = math.exp(beta ** 2) * stats.norm.sf(2 * beta) / stats.norm.sf(beta) ** 2 - 1
    n_theory = Z95 ** 2 * relvar / h ** 2                       # 2,300
    assert res.reached and res.rel_halfwidth <= h
    assert 0.7 * n_theory < res.evals_stage2 < 1.3 * n_theory
    assert res.evals_stage1 < 200
    assert abs(res.rate / stats.norm.sf(beta) - 1) < TOL


def test_min_norm_is_stops_at_max_evals():
    res = min_norm_is(half_plane(4.0, unit(2)), 2, 1e-4, seed=6, max_evals=3000)
    assert not res.reached and res.evals == 3000


def test_format_lines():
    res = gibbs_rate(half_plane(3.0, unit(2)), 2, seed=1, n_keep=20, burn=2, n_second=500)
    evals_mc, mnis = speed(res, half_plane(3.0, unit(2)), 2, seed=1)
    lines = format_lines(res, "read_", evals_mc, mnis)
    got = dict((a.strip(), float(b)) for a, b in (ln.split("=") for ln in lines))
    assert list(got) == ["read_rate", "read_ci_low", "read_ci_high", "read_evals_stage1",
                         "read_evals_stage2", "read_evals_mc", "read_evals_mnis", "read_mnis_rate",
                         "read_mnis_reached"]
    assert got["read_rate"] == pytest.approx(res.rate, rel=1e-5)
    assert got["read_ci_low"] < got["read_rate"] < got["read_ci_high"]
    assert got["read_evals_stage2"] == 500 and got["read_evals_mc"] == evals_mc
    assert got["read_evals_mnis"] == mnis.evals
    assert got["read_mnis_rate"] == pytest.approx(mnis.rate, rel=1e-5)


def test_same_seed_same_result_other_seed_other():
    m = half_plane(3.0, unit(2))
    a, b, c = (gibbs_rate(m, 2, seed=s, n_keep=20, burn=2, n_second=500) for s in (1, 1, 2))
    assert a.rate == b.rate and a.evals == b.evals and a.rate != c.rate


# --- garbled input ---------------------------------------------------------------------------------

def nan_beyond(t):
    """A model that fails (NaN) beyond x1 = t, e.g. a fit out of its range."""
    return lambda X: np.where(X[:, 0] > t, np.nan, 3.0 - X[:, 0])


@pytest.mark.parametrize("margin, match", [
    (lambda X: np.full(len(X), np.nan), "non-finite"),
    (lambda X: np.full(len(X), np.inf), "non-finite"),
    (nan_beyond(4.0), "non-finite"),                 # met only inside the chain or second stage
    (lambda X: (3.0 - X[:, 0])[:, None], r"shape \(\d+, 1\)"),
    (lambda X: 3.0 - X[0, 0], r"shape \(\)"),
    (lambda X: (3.0 - X[:, 0])[:-1], "shape"),
    ("not a function", "must be a function"),
])
def test_garbled_margin_fails(margin, match):
    with pytest.raises(ValueError, match=match):
        gibbs_rate(margin, 2, seed=1)


@pytest.mark.parametrize("run", [
    lambda m: brute_force(m, 2, 1000, seed=1),
    lambda m: min_norm_is(m, 2, 0.1, seed=1, max_evals=10000),
])
def test_garbled_margin_fails_in_comparisons(run):
    with pytest.raises(ValueError, match="non-finite"):
        run(lambda X: np.where(X[:, 1] > 0.5, np.nan, 3.0 - X[:, 0]))


@pytest.mark.parametrize("d", [0, -1, 2.5, "2", True])
def test_bad_dimension_fails(d):
    with pytest.raises(ValueError, match="d must be an integer"):
        gibbs_rate(half_plane(3.0, unit(2)), d, seed=1)
    with pytest.raises(ValueError, match="d must be an integer"):
        brute_force(half_plane(3.0, unit(2)), d, 100, seed=1)


@pytest.mark.parametrize("x0, match", [
    ([1.0, 0.0], "outside the failure set"),         # margin 3 - 1 > 0
    ([0.0, 0.0], "origin"),
    ([4.0, 0.0, 0.0], r"shape \(2,\)"),
    ([np.nan, 4.0], "finite"),
])
def test_bad_start_point_fails(x0, match):
    with pytest.raises(ValueError, match=match):
        gibbs_rate(lambda X: 3.0 - X[:, 0], 2, seed=1, x0=x0)


def test_bad_counts_fail():
    m = half_plane(3.0, unit(2))
    with pytest.raises(ValueError, match="n_keep must be"):
        gibbs_rate(m, 2, seed=1, n_keep=1)
    with pytest.raises(ValueError, match="n_second must be"):
        gibbs_rate(m, 2, seed=1, n_second=0)
    with pytest.raises(ValueError, match="var_floor"):
        gibbs_rate(m, 2, seed=1, var_floor=0.5)


@pytest.mark.parametrize("margin", [lambda X: 300.0 - X[:, 0], lambda X: np.ones(len(X))])
def test_unreachable_failure_region_fails(margin):
    """A failure region 300 sigma out, or none: no rate in double precision, an error, not a zero
    (after the linear start and the scan of random rays)."""
    with pytest.raises(RuntimeError, match="no failure found on 64 random rays"):
        gibbs_rate(margin, 2, seed=1)


def test_no_second_stage_hit_fails():
    """A slab 2e-6 sigma thick: the chain cannot move in it and no second-stage draw fails. The
    estimator must refuse (an error), not return a rate of zero."""
    u = unit(2)
    margin = lambda X: np.abs(X @ u - 4.0) - 1e-6
    with pytest.raises(RuntimeError, match="no second-stage sample"):
        gibbs_rate(margin, 2, seed=1, x0=4.0 * u)
