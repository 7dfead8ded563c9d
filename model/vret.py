"""Command bench v_ret: the lowest VDDA that holds every word, by the checked hold model."""
import dataclasses
import math
import sys
import time

import numpy as np

from model import cell, check, fit

GRID = (0.15, 0.45)      # V: the grid's ends, in 10 mV steps
STEP = 0.01
LIMIT = 1e-9             # a bit
SEED = 20261225


class SearchError(ValueError):
    pass


@dataclasses.dataclass
class Point:
    """The checked hold model's figures at one supply."""
    vdd: float
    rate: float
    ci_low: float
    ci_high: float
    lobes: list = dataclasses.field(default_factory=list)    # check.LobeCheck, the last attempt
    hold_nom_mv: float = float("nan")
    refits: int = 0
    note: str = ""

    @property
    def meets(self):
        return self.ci_high < LIMIT

    @property
    def worst_dist(self):
        return max((abs(ch.dist) for ch in self.lobes), default=0.0)


def grid(lo=GRID[0], hi=GRID[1], step=STEP):
    """The supplies lo, lo + step, .. hi (V), rounded to the millivolt."""
    if not (0 < lo < hi and step > 0):
        raise SearchError(f"no grid from {lo} to {hi} in steps of {step}")
    n = int(round((hi - lo) / step))
    if abs(lo + n * step - hi) > 1e-9:
        raise SearchError(f"{lo} to {hi} is not a whole number of {step} V steps")
    return [round(lo + i * step, 3) for i in range(n + 1)]


def search(evaluate, volts):
    """Bisection for the lowest supply in volts (ascending) whose Point meets LIMIT (its whole 95%
    interval below it), the rate taken to fall as the supply rises: the top first, then the
    bottom, then halving the bracket until its ends are one step apart; V_ret is the upper end, and
    the lower end has been shown to fail. evaluate(v) -> Point. Returns (index, {v: Point}).
    Refuses when the top does not meet LIMIT or the bottom does."""
    volts = list(volts)
    if len(volts) < 2 or any(b <= a for a, b in zip(volts, volts[1:])):
        raise SearchError("the supplies must be at least two, ascending")
    seen = {}

    def at(i):
        v = volts[i]
        if v not in seen:
            pt = evaluate(v)
            if not all(math.isfinite(x) for x in (pt.rate, pt.ci_low, pt.ci_high)):
                raise SearchError(f"the rate at {v} V is not finite: {pt.rate}")
            seen[v] = pt
        return seen[v]

    hi, lo = len(volts) - 1, 0
    if not at(hi).meets:
        raise SearchError(f"no supply on the grid meets {LIMIT:g}: at the top, {volts[hi]} V, the "
                          f"rate is {seen[volts[hi]].rate:.3g} (interval to "
                          f"{seen[volts[hi]].ci_high:.3g})")
    if at(lo).meets:
        raise SearchError(f"the lowest supply on the grid, {volts[lo]} V, already meets {LIMIT:g} "
                          f"(rate {seen[volts[lo]].rate:.3g}): V_ret lies at or below the grid")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if at(mid).meets:
            hi = mid
        else:
            lo = mid
    return hi, seen


def evaluate_at(base, vdd, seed=SEED, refits=check.HOLD_REFITS):
    """The checked hold model's rate at supply vdd: fit afresh through signoff's header (its vdd
    set to this supply) and netlist at the corner base (a fit.Corner) and its temperature, then
    check.checked_hold, which refits along x* where a lobe misses. A nominal cell with a lobe
    closed fails outright (rate 1)."""
    c = base.at_vdd(vdd)
    try:
        p = fit.fit_corner(c, parts=("hold",))
    except fit.NoStateError as e:
        return Point(vdd, 1.0, 1.0, 1.0, note=str(e))
    p, g, attempts = check.checked_hold(c, p, seed, refits)
    p.save(f"{c.workdir}/model_params.json")
    nom = float(cell.hold_margin(np.zeros((1, 4)), p)[0]) * 1e3
    return Point(vdd, g.rate, g.ci_low, g.ci_high, attempts[-1], nom, len(attempts) - 1)


def mv(v):
    return f"{int(round(v * 1000))}mv"


def lines_for(prefix, pt):
    out = [(f"{prefix}_rate", pt.rate), (f"{prefix}_rate_ci_low", pt.ci_low),
           (f"{prefix}_rate_ci_high", pt.ci_high)]
    for ch in pt.lobes:
        out += [(f"{prefix}_lobe{ch.lobe}_beta", ch.beta), (f"{prefix}_lobe{ch.lobe}_rate", ch.rate),
                (f"{prefix}_lobe{ch.lobe}_dist", ch.dist)]
    if pt.lobes:
        out += [(f"{prefix}_hold_nom_mv", pt.hold_nom_mv), (f"{prefix}_refits", pt.refits)]
    return out


def run(base, volts=None, evaluate=None):
    """The bench's figures at the corner base (fit.Corner): [(name, number)]."""
    volts = grid() if volts is None else volts
    evaluate = evaluate or (lambda v: evaluate_at(base, v))
    i, seen = search(evaluate, volts)
    top, below = seen[volts[i]], seen[volts[i - 1]]
    if not top.lobes:
        raise SearchError(f"V_ret {volts[i]} V has no checked lobes")
    dists = [ch.dist for ch in top.lobes] + [ch.dist for ch in below.lobes]
    lines = [("v_ret_v", volts[i])] + lines_for("v_ret", top) + lines_for("below", below)
    lines += [("below_v", volts[i - 1]),
              ("v_ret_model_at_x", abs(dists[check.worst(dists)])),
              ("supplies_tried", len(seen))]
    for v in sorted(seen):
        lines += [(f"rate_{mv(v)}", seen[v].rate), (f"dist_{mv(v)}", seen[v].worst_dist)]
    return lines


def main(env=None):
    t0 = time.time()
    try:
        base = fit.Corner.from_env(env)
        lines = run(base) + [("bench_s", time.time() - t0)]
        for name, v in lines:
            if not math.isfinite(v):
                raise ValueError(f"{name} is not finite ({v})")
    except (ValueError, RuntimeError, OSError) as e:
        print(f"model.vret: {e}", file=sys.stderr)
        return 1
    for name, v in lines:
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
