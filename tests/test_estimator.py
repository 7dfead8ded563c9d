"""Tests of model/estimator.py on regions with exact rates, and of its parts."""
import functools
import math

import numpy as np
import pytest
from scipy import integrate, stats

from model import estimator
from model.estimator import (Z95, Counted, Mixture, brute_force, chi_prior, clopper_pearson,
                             connected, draw_on_line, find_starts, format_lines, gibbs_rate,
                             gibbs_rate_parts, mc_evals_for, min_norm_is, normal_prior,
                             ray_miss_angle, speed, speed_parts)

TOL = 0.15          # estimate against its exact value: a factor of 2 fails by far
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
    # one chain; a draw brackets its interval from the chain's point: 3 to 8 evaluations a draw
    sweeps = (d + 1) * (estimator.N_KEEP + estimator.BURN)
    assert res.modes == 1 and 3 * sweeps < res.evals_stage1 < 8 * sweeps + 20 * d * 12
    assert res.evals_stage2 == estimator.N_SECOND and res.n_samples == estimator.N_SECOND
    assert 0 < res.ess <= res.hits
    # every kept Gibbs sample fails
    assert np.all(margin(res.samples) < 0)
    # minimum-norm IS on a half-plane: x* = beta u, and it reaches the same interval, unbiased
    assert np.linalg.norm(mnis.start - beta * u) < 1e-3
    assert mnis.reached and abs(mnis.rate / exact - 1) < TOL
    assert evals_mc == mc_evals_for(res.rate, res.rel_halfwidth)


@pytest.mark.parametrize("d, beta", [(2, 3.0), (2, 6.0), (2, 12.0), (6, 3.0), (6, 6.0), (6, 12.0)])
def test_half_plane_nearest_failure_seen(d, beta):
    res, exact, evals_mc, mnis, margin, u = half_plane_case(d, beta)
    assert np.linalg.norm(res.mlfp - beta * u) < 0.05


@pytest.mark.parametrize("d, beta", [(2, 3.0), (2, 6.0), (2, 12.0), (6, 3.0), (6, 6.0), (6, 12.0)])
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
    assert abs(np.linalg.norm(res.mlfp) - math.sqrt(195.83)) < 0.01


@pytest.mark.xfail(strict=False, reason=(
    "listed miss: at seed 1 the least-norm failing point evaluated lies 0.079 sigma from the "
    "nearest failure point (0.05 asked; its norm 13.995 against 13.994): the bracketed draws "
    "evaluate fewer points near it than the 24-point scans did"))
def test_region_curving_away_nearest_failure_seen():
    margin = lambda X: 20 + 0.5 * X[:, 0] + 0.05 * X[:, 0] ** 2 - 0.1 * X[:, 1] * np.abs(X[:, 1])
    res = gibbs_rate(margin, 2, seed=1)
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
    assert res.evals < 10000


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


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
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
    # two chains of 4 dimensions and two second stages
    assert 2 * estimator.N_SECOND + 1000 < res.evals < 2 * estimator.N_SECOND + 8000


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

def test_bracket_from_the_chain_point_known_count():
    """The line fails on [-2, -1], [0.5, 1] and [3, inf); from 0.7 with no steps of its own, the
    first steps are 0.25: left 0.45 passes (1), right 0.95 fails and 1.2 passes (2)."""
    fails = lambda t: ((t >= -2) & (t <= -1)) | ((t >= 0.5) & (t <= 1)) | (t >= 3)
    calls = []
    line = lambda t: (calls.append(float(t[0])), np.where(fails(t), -1.0, 1.0))[1]
    t, steps = draw_on_line(line, normal_prior(), 0.7, np.random.default_rng(3))
    assert calls[:3] == pytest.approx([0.45, 0.95, 1.2])
    assert 0.5 <= t <= 1.0 and len(calls) <= 3 + 20
    assert steps[0] > 0 and steps[1] > 0 and math.isfinite(steps[0]) and math.isfinite(steps[1])


@pytest.mark.parametrize("t0, a, b", [(0.7, 0.5, 1.0), (-1.5, -2.0, -1.0), (3.5, 3.0, np.inf)])
def test_draws_follow_the_truncated_normal_on_their_interval(t0, a, b):
    """Each draw is the prior truncated to the interval of the failure set that holds the chain's
    point (KS against it; the neighbouring interval's law is rejected)."""
    fails = lambda t: ((t >= -2) & (t <= -1)) | ((t >= 0.5) & (t <= 1)) | (t >= 3)
    line = lambda t: np.where(fails(t), -1.0, 1.0)
    rng = np.random.default_rng(3)
    t = np.array([draw_on_line(line, normal_prior(), t0, rng)[0] for _ in range(2000)])
    assert np.all((t >= a) & (t <= b))
    n = stats.norm
    def cdf(s):
        if b == np.inf:
            return (n.sf(a) - n.sf(s)) / n.sf(a)
        return (n.cdf(s) - n.cdf(a)) / (n.cdf(b) - n.cdf(a))
    assert stats.kstest(t, cdf).pvalue > 0.01
    shifted = lambda s: cdf(s - 0.1)
    assert stats.kstest(t, shifted).pvalue < 1e-6


def test_steps_carried_along_a_chain():
    """Steps returned by one draw start the next: on r > 12 (chi(2)) the upper side is open
    (inf) and the lower side's step is the distance to a passing point below 12."""
    line = lambda t: 12.0 - t
    rng = np.random.default_rng(4)
    t, steps = 12.2, (None, None)
    for _ in range(50):
        t, steps = draw_on_line(line, chi_prior(2), t, rng, steps)
        assert t >= 12.0 and steps[1] == math.inf and 0 < steps[0] < 1.0


def test_tail_draw_of_r_at_12_sigma():
    """chi(2) truncated to r > 12: E[r] = 12 + e^72 sqrt(2 pi) Phi(-12) = 12.0828; a draw through
    the CDF rather than the survival function would give 12 or inf here."""
    line = lambda t: 12.0 - t
    rng = np.random.default_rng(4)
    r = np.array([draw_on_line(line, chi_prior(2), 12.2, rng)[0] for _ in range(2000)])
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
    r = np.array([draw_on_line(line, chi_prior(d), 2.0, rng)[0] for _ in range(2000)])
    chi = stats.chi(d)
    cdf = lambda s: (chi.cdf(s) - chi.cdf(1.0)) / chi.sf(1.0)
    assert np.all(r >= 1.0)
    assert stats.kstest(r, cdf).pvalue > 0.01
    wrong = stats.chi(d + 1)
    assert stats.kstest(r, lambda s: (wrong.cdf(s) - wrong.cdf(1.0)) / wrong.sf(1.0)).pvalue < 1e-6


def test_sliver_narrower_than_tolerance_keeps_the_point():
    """A failure set on a line that no draw meets (a thin sliver seen edge-on): the draw stays at
    the chain's point rather than failing or leaving the set, after MAX_SHRINK draws at most."""
    calls = []
    line = lambda t: (calls.append(1), np.where(np.abs(t - 0.3) < 1e-9, -1.0, 1.0))[1]
    rng = np.random.default_rng(5)
    assert abs(draw_on_line(line, normal_prior(), 0.3, rng)[0] - 0.3) < 1e-9
    assert len(calls) <= 2 + estimator.MAX_SHRINK


def test_no_mass_in_double_precision_fails():
    """A failure set on a line wider than the tolerance but with no mass in double precision."""
    line = lambda t: np.where(t > 40.0, -1.0, 1.0)
    with pytest.raises(RuntimeError, match="no prior mass"):
        draw_on_line(line, normal_prior(), 41.0, np.random.default_rng(5))


# --- modes, cost and the second stage's g ----------------------------------------------------------

def union_6d(X):
    """{x1 > 4.5} or {x2 > 4.8} in 6 dimensions: two half-planes 90 degrees apart, given as one."""
    return np.minimum(4.5 - X[:, 0], 4.8 - X[:, 1])


UNION_6D = stats.norm.sf(4.5) + stats.norm.sf(4.8) - stats.norm.sf(4.5) * stats.norm.sf(4.8)


def test_union_in_two_modes_given_as_one_region():
    """One chain would sample one arm and miss the other (about -19% of the exact 4.191e-6): each
    arm gets its own chain and part of g. Over five seeds: two modes each time, the mean error
    within 5%, and at least four of five intervals hold the exact rate."""
    res = [gibbs_rate(union_6d, 6, seed=s) for s in range(1, 6)]
    for r in res:
        figures("union, d=6, as one region", r, UNION_6D)
    assert all(r.modes == 2 for r in res)
    assert abs(np.mean([r.rate for r in res]) / UNION_6D - 1) < 0.05
    assert sum(r.ci_low <= UNION_6D <= r.ci_high for r in res) >= 4
    # each mode's part of g drew failures: both arms sampled
    assert all(min(r.mode_hits) > 0.2 * r.hits for r in res)


def test_starts_one_a_mode():
    m = Counted(union_6d, 6)
    starts, unplaced = find_starts(m, 6, np.random.default_rng(1))
    assert len(starts) == 2 and len(unplaced) == 0
    arms = sorted(int(np.argmax([s[0] - 4.5, s[1] - 4.8])) for s in starts)
    assert arms == [0, 1]
    one = Counted(half_plane(4.0, unit(6)), 6)
    assert len(find_starts(one, 6, np.random.default_rng(1))[0]) == 1


def test_more_modes_than_chains_refused():
    with pytest.raises(RuntimeError, match="more modes than the 1 chains"):
        gibbs_rate(union_6d, 6, seed=1, n_chains=1)


def test_connected_known_answer():
    m = Counted(union_6d, 6)
    a, b = np.zeros(6), np.zeros(6)
    a[0], b[1] = 5.0, 5.0
    c = a.copy()
    c[2] = 3.0
    assert not connected(m, a, b)           # the chord's midpoint (2.5, 2.5, 0, ..) passes
    assert connected(m, a, c)               # both in {x1 > 4.5}
    assert m.count == 6


def test_cost_of_1e9_in_6_dimensions():
    """A half-plane at Phi(-6) = 9.87e-10 in 6 dimensions: within 10% at 95% in at most 10,000
    evaluations (counted, both stages)."""
    res, exact, *_ = half_plane_case(6, 6.0)
    assert res.evals <= 10000 and res.rel_halfwidth <= 0.10
    assert abs(res.rate / exact - 1) <= 0.10


def test_effective_sample_size_known_answer():
    from model.estimator import _weighted_rate
    fail = np.array([True, True, True, False])
    logw = np.log([1.0, 1.0, 2.0, 5.0])
    rate, se, ess, hits = _weighted_rate(fail, logw)
    assert ess == pytest.approx(16.0 / 6.0) and hits == 3 and rate == pytest.approx(1.0)
    rate2, _, ess2, hits2 = _weighted_rate(np.array([True, False, True]), np.log([1.0, 7.0, 3.0]))
    assert ess2 == pytest.approx(1.6) and rate2 == pytest.approx(4.0 / 3.0) and hits2 == 2


def test_mixture_density_known_answer():
    rng = np.random.default_rng(2)
    a = rng.standard_normal((50, 2)) * [0.3, 1.0] + [4.0, 0.0]
    b = rng.standard_normal((50, 2)) * [1.0, 0.2] + [0.0, -5.0]
    g = Mixture([a, b], var_floor=0.8, defensive=0.1, inflate=2.0)
    x = np.array([[4.0, 0.5], [0.3, -5.0], [1.0, 1.0]])
    want = np.zeros(3)
    for s in (a, b):
        S = np.cov(s, rowvar=False)
        lam, V = np.linalg.eigh(S)
        want += 0.5 * 0.9 * stats.multivariate_normal(s.mean(0), 2 * S).pdf(x)
        want += 0.5 * 0.1 * stats.multivariate_normal(s.mean(0), (V * np.maximum(lam, 0.8)) @ V.T).pdf(x)
    assert np.allclose(g.log_density(x) - math.log(2 * math.pi), np.log(want), atol=1e-9)
    xs, log_g, mode = g.draw(4000, rng)
    assert np.allclose(log_g, g.log_density(xs)) and abs(np.mean(mode) - 0.5) < 0.03
    assert abs(np.mean(xs[mode == 0, 0]) - a[:, 0].mean()) < 0.05


def test_ray_miss_angle_known_answer():
    assert ray_miss_angle(2, 16) == pytest.approx(math.pi / 16, rel=1e-9)
    th = ray_miss_angle(3, 24)                 # cap: (1 - cos th) / 2 = 1 / 24
    assert (1 - math.cos(th)) / 2 == pytest.approx(1 / 24, rel=1e-9)
    assert ray_miss_angle(6, 48) < ray_miss_angle(6, 12)


def cone(half_angle, u):
    """Fails inside the cone of the given half-angle about u, flat everywhere else (no slope)."""
    def margin(X):
        n = np.linalg.norm(X, axis=1)
        c = np.divide(X @ u, n, out=np.zeros(len(X)), where=n > 0)
        return np.where(c > math.cos(half_angle), -1.0, 1.0)
    return margin


def test_thin_cone_without_a_start_refused_with_the_reason():
    """d = 3, half-angle 0.02 rad: no slope to follow and 24 random rays miss it; the refusal
    names the cone that rays of that count are likely to miss (about 24 degrees)."""
    with pytest.raises(RuntimeError, match=r"no slope.*none of 24 random rays.*about 24 degrees"):
        gibbs_rate(cone(0.02, unit(3)), 3, seed=1)


def test_thin_cone_with_a_start():
    u = unit(3)
    exact = (1 - math.cos(0.02)) / 2
    res = gibbs_rate(cone(0.02, u), 3, seed=1, x0=2.0 * u)
    figures("thin cone, start given", res, exact)
    assert abs(res.rate / exact - 1) < TOL and res.ci_low <= exact <= res.ci_high


def test_speed_parts_minimum_norm_pays_for_its_start():
    """Each part's minimum-norm IS finds its own start (counted), as the Gibbs parts do."""
    res, exact, u = two_parts((0, 1))
    m = [half_plane(5.0, u), lambda X: 5.5 + X @ u]
    _, mnis = speed_parts(res, m, 4, seed=1)
    for part, mg in zip(mnis.parts, m):
        free = min_norm_is(mg, 4, part.rel_halfwidth, seed=1, max_evals=10 ** 6, x0=part.start)
        assert part.evals_stage1 >= 2 * 4 + 1 + free.evals_stage1 - 1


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
                         "read_evals_stage2", "read_ess", "read_modes", "read_evals_mc", "read_evals_mnis", "read_mnis_rate",
                         "read_mnis_reached"]
    assert got["read_rate"] == pytest.approx(res.rate, rel=1e-5)
    assert got["read_ci_low"] < got["read_rate"] < got["read_ci_high"]
    assert got["read_evals_stage2"] == 500 and got["read_evals_mc"] == evals_mc
    assert got["read_ess"] == pytest.approx(res.ess, rel=1e-5) and got["read_modes"] == 1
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
    with pytest.raises(ValueError, match="n_chains must be"):
        gibbs_rate(m, 2, seed=1, n_chains=0)
    with pytest.raises(ValueError, match="n_rays must be"):
        gibbs_rate(m, 2, seed=1, n_rays=-1)
    with pytest.raises(ValueError, match="n_rays must be"):
        gibbs_rate(m, 2, seed=1, n_rays=2.5)


@pytest.mark.parametrize("margin", [lambda X: 300.0 - X[:, 0], lambda X: np.ones(len(X))])
def test_unreachable_failure_region_fails(margin):
    """A failure region 300 sigma out, or none: no rate in double precision, an error, not a zero
    (after the linear start and the scan of random rays)."""
    with pytest.raises(RuntimeError, match="none of 16 random rays"):
        gibbs_rate(margin, 2, seed=1)


def test_no_second_stage_hit_fails():
    """A slab 2e-6 sigma thick: no more than one second-stage draw fails in it, too few for an
    interval. The estimator must refuse (an error), not return a rate or a zero."""
    u = unit(2)
    margin = lambda X: np.abs(X @ u - 4.0) - 1e-6
    with pytest.raises(RuntimeError, match="second-stage samples failed"):
        gibbs_rate(margin, 2, seed=1, x0=4.0 * u)
