# The estimator on regions with exact rates

Made by `python3 scripts/estimator_study.py --seeds 100` (model/estimator.py at its defaults: K = 100 kept after 20 sweeps, N = 5,000 second-stage draws).

## Coverage over seeds 1000 to 1099

| case | exact | held | mean error | sd of error | largest error | mean rel. half-width |
|---|---|---|---|---|---|---|
| half-plane, d=2, beta=3 | 0.00135 | 98/100 | +0.21% | 2.40% | 6.45% | 4.81% |
| half-plane, d=2, beta=6 | 9.866e-10 | 96/100 | +0.21% | 3.56% | 8.31% | 6.90% |
| half-plane, d=2, beta=12 | 1.776e-33 | 99/100 | -0.14% | 4.63% | 10.43% | 9.95% |
| half-plane, d=6, beta=3 | 0.00135 | 94/100 | +0.08% | 2.58% | 6.77% | 5.30% |
| half-plane, d=6, beta=6 | 9.866e-10 | 96/100 | +0.75% | 3.69% | 10.70% | 7.49% |
| half-plane, d=6, beta=12 | 1.776e-33 | 98/100 | +0.87% | 5.44% | 17.68% | 10.78% |
| union of two half-planes, d=2 | 0.001 | 97/100 | -0.14% | 3.63% | 8.87% | 7.51% |
| outside of an offset disc, d=2 | 0.001 | 95/100 | -0.40% | 2.93% | 7.69% | 5.74% |
| outside of a centred disc, d=2 (x0 given) | 0.001 | 95/100 | +0.07% | 4.55% | 12.67% | 8.50% |
| two parts, d=4, beta 5 and 5.5 | 3.056e-07 | 98/100 | +0.02% | 2.70% | 9.22% | 6.15% |

## Evaluations at seed 1, against plain Monte Carlo and minimum-norm IS

| case | rate / exact | 95% interval / exact | stage 1 | stage 2 | MC (binomial) | MNIS | MNIS rate / exact | MNIS reached |
|---|---|---|---|---|---|---|---|---|
| half-plane, d=2, beta=3 | 0.989 | 0.941 to 1.036 | 13095 | 5000 | 1.24e+06 | 5762 | 0.982 | yes |
| half-plane, d=2, beta=6 | 1.005 | 0.935 to 1.074 | 13696 | 5000 | 8.18e+11 | 5768 | 0.964 | yes |
| half-plane, d=2, beta=12 | 0.966 | 0.870 to 1.063 | 14011 | 5000 | 2.25e+35 | 5770 | 0.945 | yes |
| half-plane, d=6, beta=3 | 1.032 | 0.982 to 1.082 | 32504 | 5000 | 1.17e+06 | 5774 | 0.982 | yes |
| half-plane, d=6, beta=6 | 1.026 | 0.953 to 1.099 | 33956 | 5000 | 7.55e+11 | 5524 | 0.980 | yes |
| half-plane, d=6, beta=12 | 1.049 | 0.942 to 1.155 | 34126 | 5000 | 1.99e+35 | 5524 | 0.984 | yes |
| union of two half-planes, d=2 | 0.999 | 0.926 to 1.072 | 13986 | 5000 | 7.21e+05 | 25290 | 0.533 | yes |
| outside of an offset disc, d=2 | 0.968 | 0.917 to 1.018 | 12735 | 5000 | 1.45e+06 | 20268 | 0.977 | yes |
| outside of a centred disc, d=2 (x0 given) | 0.990 | 0.905 to 1.075 | 9652 | 5000 | 5.28e+05 | 2000000 | 0.463 | no |
| two parts, d=4, beta 5 and 5.5 | 1.068 | 1.003 to 1.132 | 47702 | 10000 | 3.19e+09 | 11286 | 1.012 | yes |

Run time 296 s on one core.
