"""The estimator's rate against brute force, on the read-current model fitted by the rare bench.

For read-current thresholds at the model's 1e-2, 1e-3 and 1e-4 quantiles (from 10^6 draws of one
seed), the Gibbs-sampling estimate (model/estimator.py) with its 95% interval beside plain Monte
Carlo with 10^7 draws of another seed and its exact interval; further out, where brute force
cannot reach, the Gibbs estimate beside minimum-norm importance sampling.

    python3 -m plots.rare PARAMS_JSON OUT.png "caption naming the run"
"""
import sys

import numpy as np

from model import cell, estimator
from model.rare import read_margin
from plots import common
from plots.common import PlotError, figure, save

SEED_Q, SEED_G, SEED_B = 11, 20261225, 7
N_BRUTE = 10 ** 7
QUANTILES = (1e-2, 1e-3, 1e-4)
FAR_UA = (12.0, 8.0, 5.0)   # thresholds past brute force's reach, at ss (uA)


def rate_bar(ax, th, result, **style):
    """One estimate at threshold th (A) with its 95% interval as an error bar."""
    ax.errorbar([th * 1e6], [result.rate], yerr=[[result.rate - result.ci_low],
                [result.ci_high - result.rate]], capsize=2, **style)


def draw(params_json, out, source):
    p = common.load_params(params_json)
    x = np.random.default_rng(SEED_Q).standard_normal((10 ** 6, 2))
    i = cell.read_current(x, p)
    ths = [float(np.quantile(i, q)) for q in QUANTILES] + [u * 1e-6 for u in FAR_UA]
    fig, ax = figure(5.0, 3.6)
    for k, th in enumerate(ths):
        m = read_margin(p, th)
        g = estimator.gibbs_rate(m, 2, seed=SEED_G)
        rate_bar(ax, th, g, fmt="o", color="C1", ms=4, label="Gibbs sampling" if k == 0 else None)
        if k < len(QUANTILES):
            rate_bar(ax, th, estimator.brute_force(m, 2, N_BRUTE, SEED_B), fmt="s", mfc="none",
                     color="C0", ms=7, label="brute force, 10^7 draws" if k == 0 else None)
        else:
            rate_bar(ax, th, estimator.min_norm_is(m, 2, g.rel_halfwidth, SEED_G, 2000000), fmt="^",
                     mfc="none", color="C2", ms=6,
                     label="minimum-norm IS" if k == len(QUANTILES) else None)
    ax.set_yscale("log")
    ax.set_xlabel(f"read-current threshold at {p.corner}, {p.vdd:g} V, {p.temp:g} C (uA)")
    ax.set_ylabel("P(read current < threshold)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    ax.set_title("Estimator against brute force (model)", fontsize=9)
    save(fig, out, source)


def main(argv):
    return common.main(draw, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
