# The estimator on regions with exact rates

Made by `python3 scripts/estimator_study.py --seeds 100` (model/estimator.py at its defaults: K = 100 kept after 20 sweeps, N = 5,000 second-stage draws).

## Coverage over seeds 1000 to 1099

| case | exact | held | mean error | sd of error | largest error | mean rel. half-width |
|---|---|---|---|---|---|---|
| half-plane, d=2, beta=3 | 0.00135 | 95/100 | -0.02% | 1.44% | 4.67% | 3.09% |
| half-plane, d=2, beta=6 | 9.866e-10 | 96/100 | -0.01% | 1.53% | 4.22% | 3.32% |
| half-plane, d=2, beta=12 | 1.776e-33 | 98/100 | -0.16% | 1.61% | 4.08% | 3.42% |
| half-plane, d=6, beta=3 | 0.00135 | 93/100 | +0.29% | 2.51% | 6.34% | 4.69% |
| half-plane, d=6, beta=6 | 9.866e-10 | 96/100 | +0.05% | 2.53% | 6.42% | 5.00% |
| half-plane, d=6, beta=12 | 1.776e-33 | 94/100 | +0.22% | 2.81% | 8.10% | 5.13% |
| union of two half-planes, d=2 | 0.001 | 95/100 | +0.06% | 4.32% | 13.05% | 7.95% |
| outside of an offset disc, d=2 | 0.001 | 95/100 | -0.03% | 3.42% | 13.65% | 5.93% |
| outside of a centred disc, d=2 (x0 given) | 0.001 | 92/100 | +0.34% | 5.25% | 15.33% | 9.34% |
| two parts, d=4, beta 5 and 5.5 | 3.056e-07 | 94/100 | -0.17% | 1.93% | 5.85% | 3.80% |

## Evaluations at seed 1, against plain Monte Carlo and minimum-norm IS

| case | rate / exact | 95% interval / exact | stage 1 | stage 2 | MC (binomial) | MNIS | MNIS rate / exact | MNIS reached |
|---|---|---|---|---|---|---|---|---|
| half-plane, d=2, beta=3 | 1.020 | 0.990 to 1.050 | 13095 | 5000 | 3.21e+06 | 15012 | 1.012 | yes |
| half-plane, d=2, beta=6 | 1.025 | 0.992 to 1.058 | 13696 | 5000 | 3.6e+12 | 24768 | 1.014 | yes |
| half-plane, d=2, beta=12 | 1.024 | 0.991 to 1.058 | 14011 | 5000 | 1.95e+36 | 50770 | 1.001 | yes |
| half-plane, d=6, beta=3 | 1.058 | 1.006 to 1.109 | 32504 | 5000 | 1.13e+06 | 5774 | 0.982 | yes |
| half-plane, d=6, beta=6 | 1.056 | 1.001 to 1.110 | 33956 | 5000 | 1.4e+12 | 10524 | 0.986 | yes |
| half-plane, d=6, beta=12 | 1.021 | 0.965 to 1.077 | 34126 | 5000 | 7.02e+35 | 18274 | 1.033 | yes |
| union of two half-planes, d=2 | 1.012 | 0.934 to 1.091 | 13986 | 5000 | 6.29e+05 | 23540 | 0.536 | yes |
| outside of an offset disc, d=2 | 1.035 | 0.978 to 1.091 | 12735 | 5000 | 1.24e+06 | 19018 | 0.975 | yes |
| outside of a centred disc, d=2 (x0 given) | 1.038 | 0.943 to 1.134 | 9652 | 5000 | 4.36e+05 | 2000000 | 0.463 | no |
| two parts, d=4, beta 5 and 5.5 | 1.029 | 0.977 to 1.081 | 47702 | 10000 | 4.77e+09 | 24268 | 1.011 | yes |

Run time 318 s on one core.

Reading the second table: the evaluations are per stage for Gibbs, the binomial count for plain
Monte Carlo (N = z^2 (1 - p) / (p h^2) at the Gibbs interval's relative half-width h), and, for
minimum-norm IS, its search plus the draws of N(x*, I) until its interval was as narrow (for the two
parts, each part to that part's own width). On the union of two half-planes MNIS reached the width
on one arm and missed the other (0.536 of the rate); around the centred disc it did not reach the
width within 2,000,000 evaluations (0.463 of the rate).

## The second stage's g: the report's own and g floored alone, for comparison

The defaults' g is 0.9 N(mu, 2 S) + 0.1 N(mu, S with eigenvalues at least 0.8) (model/estimator.py's
docstring gives the reason). The same cases and seeds with the report's g = N(mu, S) held the exact
rate in 81 to 95 intervals of 100, every mean error below zero; with the floored g alone, 90 to 97,
with intervals 1.5 to 3 times as wide on the half-planes and the two parts.

### g = N(mu, S), the report's own

Made by `python3 scripts/estimator_study.py --seeds 100 --defensive 0 --inflate 1 --no-speed` (model/estimator.py at its defaults, but {'defensive': 0.0, 'inflate': 1.0}: K = 100 kept after 20 sweeps, N = 5,000 second-stage draws).

| case | exact | held | mean error | sd of error | largest error | mean rel. half-width |
|---|---|---|---|---|---|---|
| half-plane, d=2, beta=3 | 0.00135 | 91/100 | -0.54% | 1.71% | 6.58% | 2.95% |
| half-plane, d=2, beta=6 | 9.866e-10 | 87/100 | -0.66% | 1.78% | 5.01% | 3.01% |
| half-plane, d=2, beta=12 | 1.776e-33 | 89/100 | -0.67% | 1.74% | 4.78% | 3.03% |
| half-plane, d=6, beta=3 | 0.00135 | 91/100 | -0.33% | 2.40% | 11.42% | 3.99% |
| half-plane, d=6, beta=6 | 9.866e-10 | 88/100 | -0.77% | 2.37% | 8.66% | 4.16% |
| half-plane, d=6, beta=12 | 1.776e-33 | 91/100 | -0.43% | 2.42% | 6.84% | 4.26% |
| union of two half-planes, d=2 | 0.001 | 95/100 | -0.18% | 4.89% | 32.32% | 8.15% |
| outside of an offset disc, d=2 | 0.001 | 81/100 | -2.04% | 2.93% | 7.99% | 5.64% |
| outside of a centred disc, d=2 (x0 given) | 0.001 | 95/100 | -0.47% | 3.76% | 10.89% | 8.52% |
| two parts, d=4, beta 5 and 5.5 | 3.056e-07 | 90/100 | -0.40% | 2.07% | 6.58% | 3.34% |

Run time 296 s on one core.

### g = N(mu, S with eigenvalues at least 0.8) alone

Made by `python3 scripts/estimator_study.py --seeds 100 --defensive 1 --no-speed` (model/estimator.py at its defaults, but {'defensive': 1.0}: K = 100 kept after 20 sweeps, N = 5,000 second-stage draws).

| case | exact | held | mean error | sd of error | largest error | mean rel. half-width |
|---|---|---|---|---|---|---|
| half-plane, d=2, beta=3 | 0.00135 | 90/100 | +0.18% | 2.75% | 7.10% | 4.82% |
| half-plane, d=2, beta=6 | 9.866e-10 | 94/100 | -0.29% | 3.56% | 9.54% | 6.91% |
| half-plane, d=2, beta=12 | 1.776e-33 | 93/100 | -0.37% | 5.29% | 12.52% | 9.97% |
| half-plane, d=6, beta=3 | 0.00135 | 96/100 | +0.05% | 2.70% | 8.67% | 5.34% |
| half-plane, d=6, beta=6 | 9.866e-10 | 96/100 | +0.07% | 3.22% | 12.14% | 7.51% |
| half-plane, d=6, beta=12 | 1.776e-33 | 95/100 | -0.57% | 5.36% | 14.65% | 10.86% |
| union of two half-planes, d=2 | 0.001 | 97/100 | -0.34% | 3.60% | 8.86% | 7.55% |
| outside of an offset disc, d=2 | 0.001 | 91/100 | -0.05% | 3.27% | 10.52% | 6.00% |
| outside of a centred disc, d=2 (x0 given) | 0.001 | 95/100 | -0.47% | 3.76% | 10.89% | 8.52% |
| two parts, d=4, beta 5 and 5.5 | 3.056e-07 | 95/100 | -0.02% | 3.12% | 8.23% | 6.13% |

Run time 286 s on one core.

