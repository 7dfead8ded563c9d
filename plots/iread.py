"""Read current: the cell model against transistors. Left, the model's spread at ss (10^6 draws of
x ~ N(0, I)) over a 100-sample transistor mismatch run's histogram; right, the model against
transistors at the model bench's held-out points at each corner.

    python3 -m plots.iread SPREAD_CSV PARAMS_JSON MODEL_RUNS OUT.png "caption naming the runs"
SPREAD_CSV: sample,iread_ua (model/spread.py); PARAMS_JSON: the model's parameters at the same
corner (model_params.json); MODEL_RUNS: the folder spec/model of a model bench run, one folder a
corner, each with model_check.csv.
"""
import csv
import os
import sys

import numpy as np

from model import cell
from plots import common
from plots.common import PlotError, figure, save

SEED = 20261225


def read_spread(path):
    vals = []
    try:
        with open(path, newline="") as f:
            rows = [r for r in f if not r.startswith("#")]
    except OSError as e:
        raise PlotError(str(e))
    for r in csv.DictReader(rows):
        try:
            vals.append(float(r["iread_ua"]))
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: garbled row {r}")
    if len(vals) < 2 or not np.all(np.isfinite(vals)):
        raise PlotError(f"{path}: fewer than two finite samples")
    return np.array(vals)


def read_checks(folder):
    """{corner: [(point, transistor_a, model_a)]} from folder/CORNER/model_check.csv."""
    out = {}
    if not os.path.isdir(folder):
        raise PlotError(f"no folder {folder}")
    for corner in sorted(os.listdir(folder)):
        p = os.path.join(folder, corner, "model_check.csv")
        if not os.path.isfile(p):
            continue
        with open(p, newline="") as f:
            try:
                out[corner] = [(r["point"], float(r["transistor_a"]), float(r["model_a"]))
                               for r in csv.DictReader(f)]
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{p}: garbled")
    if not out:
        raise PlotError(f"{folder}: no model_check.csv")
    return out


def draw(spread_csv, params_json, model_runs, out, source):
    tran = read_spread(spread_csv)
    p = common.load_params(params_json)
    model = cell.read_current(np.random.default_rng(SEED).standard_normal((10 ** 6, 2)), p) * 1e6
    checks = read_checks(model_runs)

    fig, (a1, a2) = figure(7.6, 3.3, ncols=2)
    bins = np.linspace(min(tran.min(), np.quantile(model, 1e-4)), max(tran.max(), np.quantile(model, 1 - 1e-4)), 30)
    a1.hist(tran, bins=bins, density=True, alpha=0.5, color="C0",
            label=f"transistors, {len(tran)} samples: {tran.mean():.2f} +- {tran.std(ddof=1):.2f} uA")
    h, e = np.histogram(model, bins=200, range=(bins[0], bins[-1]), density=True)
    a1.plot(0.5 * (e[1:] + e[:-1]), h, color="C1",
            label=f"model, 10^6 draws: {model.mean():.2f} +- {model.std():.2f} uA")
    a1.set_xlabel(f"read current at {p.corner}, {p.vdd:g} V, {p.temp:g} C (uA)")
    a1.set_ylabel("density (1/uA)")
    a1.legend(fontsize=6)
    a1.set_title("Spread under the kit's mismatch", fontsize=9)

    lo, hi = np.inf, 0.0
    for i, (corner, pts) in enumerate(sorted(checks.items())):
        t = np.array([q[1] for q in pts]) * 1e6
        m = np.array([q[2] for q in pts]) * 1e6
        lo, hi = min(lo, t.min(), m.min()), max(hi, t.max(), m.max())
        worst = np.max(np.abs(m - t) / t) * 100
        a2.loglog(t, m, "o", ms=4, color=f"C{i}", label=f"{corner} (worst {worst:.1f}%)")
    a2.loglog([lo / 1.3, hi * 1.3], [lo / 1.3, hi * 1.3], "k-", lw=0.6)
    a2.set_xlabel("transistors (uA)")
    a2.set_ylabel("model (uA)")
    a2.legend(fontsize=6)
    a2.set_title("Held-out points, each corner", fontsize=9)
    save(fig, out, source)


def main(argv):
    return common.main(draw, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
