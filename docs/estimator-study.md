# The estimator on regions with exact rates

Made by `python3 scripts/estimator_study.py --seeds 100` (model/estimator.py with K = 100 kept after 10 sweeps a chain, N = 4,000 second-stage draws).

## Coverage over seeds 1000 to 1099

| case | exact | held | mean error | sd of error | largest error | mean rel. half-width | mean evaluations | mean ESS | modes |
|---|---|---|---|---|---|---|---|---|---|
| half-plane, d=2, beta=3 | 0.00135 | 92/100 | +0.04% | 1.90% | 5.30% | 3.51% | 5,426 | 1,772 | 1 to 1 |
| half-plane, d=2, beta=6 | 9.866e-10 | 98/100 | +0.08% | 1.72% | 3.89% | 3.73% | 5,531 | 1,650 | 1 to 1 |
| half-plane, d=2, beta=12 | 1.776e-33 | 95/100 | +0.18% | 1.98% | 5.28% | 3.88% | 5,554 | 1,574 | 1 to 1 |
| half-plane, d=6, beta=3 | 0.00135 | 92/100 | +0.06% | 2.85% | 7.01% | 5.19% | 7,497 | 1,074 | 1 to 1 |
| half-plane, d=6, beta=6 | 9.866e-10 | 96/100 | +0.33% | 2.51% | 5.66% | 5.36% | 7,725 | 1,036 | 1 to 1 |
| half-plane, d=6, beta=12 | 1.776e-33 | 95/100 | -0.14% | 3.09% | 9.52% | 5.63% | 7,772 | 976 | 1 to 1 |
| half-plane, d=24, beta=6 | 9.866e-10 | 94/100 | +0.57% | 12.16% | 29.78% | 21.78% | 16,845 | 92 | 1 to 1 |
| union of two half-planes, d=2 | 0.001 | 95/100 | +0.05% | 2.12% | 6.58% | 3.70% | 6,324 | 1,692 | 1 to 2 |
| union of two half-planes at 4.5 and 4.8, 90 degrees, d=6, as one region | 4.191e-06 | 95/100 | +0.32% | 3.12% | 7.49% | 5.92% | 10,583 | 886 | 2 to 2 |
| outside of an offset disc, d=2 | 0.001 | 94/100 | +0.11% | 2.78% | 7.58% | 5.67% | 7,487 | 941 | 2 to 4 |
| outside of a centred disc, d=2 (x0 given) | 0.001 | 96/100 | -0.40% | 3.58% | 8.67% | 7.43% | 6,271 | 623 | 2 to 4 |
| outside of a centred disc, d=2 (scanned) | 0.001 | 93/100 | -0.59% | 3.87% | 9.11% | 7.46% | 6,255 | 612 | 2 to 4 |
| two parts, d=4, beta 5 and 5.5 | 3.056e-07 | 93/100 | -0.15% | 2.24% | 6.81% | 4.26% | 13,256 | 1,194 | 2 to 2 |

Misses (held fewer than 92 in 100): none.

## Evaluations at seed 1, against plain Monte Carlo and minimum-norm IS

| case | rate / exact | 95% interval / exact | stage 1 | stage 2 | ESS | MC (binomial) | MNIS | MNIS rate / exact | MNIS reached |
|---|---|---|---|---|---|---|---|---|---|
| half-plane, d=2, beta=3 | 1.011 | 0.977 to 1.044 | 1399 | 4000 | 1863 | 2.55e+06 | 12012 | 1.008 | yes |
| half-plane, d=2, beta=6 | 0.973 | 0.936 to 1.011 | 1543 | 4000 | 1564 | 2.67e+12 | 17518 | 1.015 | yes |
| half-plane, d=2, beta=12 | 0.994 | 0.959 to 1.029 | 1528 | 4000 | 1731 | 1.73e+36 | 43520 | 1.005 | yes |
| half-plane, d=6, beta=3 | 1.048 | 0.995 to 1.101 | 3371 | 4000 | 1098 | 1.07e+06 | 5274 | 0.981 | yes |
| half-plane, d=6, beta=6 | 1.052 | 0.988 to 1.116 | 3698 | 4000 | 822 | 9.97e+11 | 7524 | 0.985 | yes |
| half-plane, d=6, beta=12 | 1.026 | 0.980 to 1.073 | 3715 | 4000 | 1275 | 1.03e+36 | 26774 | 1.027 | yes |
| half-plane, d=24, beta=6 | 0.835 | 0.672 to 0.999 | 12734 | 4000 | 98 | 1.21e+11 | 828 | 0.918 | yes |
| union of two half-planes, d=2 | 0.996 | 0.959 to 1.032 | 2306 | 4000 | 1666 | 2.86e+06 | 2000000 | 0.832 | no |
| union of two half-planes at 4.5 and 4.8, 90 degrees, d=6, as one region | 1.063 | 1.008 to 1.118 | 6591 | 4000 | 1046 | 3.18e+08 | 7533 | 0.766 | yes |
| outside of an offset disc, d=2 | 1.011 | 0.954 to 1.067 | 3442 | 4000 | 929 | 1.2e+06 | 18268 | 0.972 | yes |
| outside of a centred disc, d=2 (x0 given) | 0.992 | 0.934 to 1.049 | 2851 | 4000 | 888 | 1.15e+06 | 2000000 | 0.463 | no |
| outside of a centred disc, d=2 (scanned) | 1.034 | 0.961 to 1.107 | 2254 | 4000 | 645 | 7.43e+05 | 2000000 | 0.427 | no |
| two parts, d=4, beta 5 and 5.5 | 1.031 | 0.986 to 1.075 | 5271 | 8000 | 1245 | 6.47e+09 | 22286 | 1.007 | yes |

Run time 159 s on 8 workers.

Reading the second table: the evaluations are per stage for Gibbs (stage 1: the linear start, the ray
scan, the chord checks and every chain), its second stage's effective sample size (ESS, (sum w)^2 /
sum w^2 over the failing draws), the binomial count for plain Monte Carlo (N = z^2 (1 - p) / (p h^2)
at the Gibbs interval's relative half-width h), and, for minimum-norm IS, its own start and search
plus the draws of N(x*, I) until its interval was as narrow (for the two parts, each part to that
part's own width, each from a start of its own). Minimum-norm IS is biased on the regions in two arms
(0.77 to 0.83 of the rate) and never reaches the interval round a centred disc.

## The cuts, and what held

The one-dimensional draw now brackets its interval from the chain's own point and draws by
inverse transform with rejection on the bracket, so there is no bisection tolerance left to cut;
the kept samples K, the burn-in and the second stage's N were cut as far as every region above
still held the exact rate in at least 92 of 100 intervals. Each row is a run of `python3
scripts/estimator_study.py --seeds 100 --no-speed` with those settings (`--n-keep K --burn 10
--n-second N`), on the same estimator; the last row is the defaults' run above:

| K | burn-in | N | regions under 92 of 100 |
|---|---|---|---|
| 60 | 10 | 3,000 | half-plane, d=2, beta=12: 91 of 100; half-plane, d=24, beta=6: 84 of 100; union of two half-planes at 4.5 and 4.8, 90 degrees, d=6, as one region: 89 of 100; outside of a centred disc, d=2 (x0 given): 91 of 100 |
| 100 | 10 | 3,000 | union of two half-planes at 4.5 and 4.8, 90 degrees, d=6, as one region: 91 of 100 |
| 60 | 10 | 4,000 | half-plane, d=24, beta=6: 88 of 100 |
| 100 | 10 | 4,000 | none |

Before this study the defaults were K = 100 after 20 sweeps and N = 5,000, with a 24-point scan and
two bisections a draw: the earlier study gave 33,956 + 5,000 evaluations for the half-plane at 1e-9
in 6 dimensions at seed 1, against 3,698 + 4,000 now (mean over the 100 seeds 7,725, relative half-width 5.4%).

The half-plane in 24 dimensions held 94 of 100 at the defaults, with a mean relative half-width of
22% for 16,845 evaluations and an effective sample size near 90 of 4,000: a covariance from 100
samples in 24 dimensions is a poor g. The union of two half-planes 90 degrees apart in 6 dimensions,
given as one region, is found as two modes in every seed (one chain and one part of g each) and
held 95 of 100 with a mean error of +0.32%; the earlier estimator's one chain gave a mean error of
-16.5% there, with 4 of 40 intervals holding (design review, R21).
