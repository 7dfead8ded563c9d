"""Command bench read_sae: the read failure rate at the sense enable, from a timing model."""
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np
from scipy import optimize, stats

from meas.waves import WaveError, first_crossing, need, read_wrdata, steady_supply
from model import check, estimator, fit

ROOT = fit.ROOT
DECK = "model_sae.sp"
SENS_DECK = "model_sae_sens.sp"

# The model's dimensions: (instance in benches/column_circuit.inc, its cell, the device, its bias
# in the sigma deck, its side). Side S: the column's read and sense (t_SO), side Q: the replica
# and its drivers (t_QLEN). Bias "trip" for the devices whose gate is a bit-line, "on" for the rest.
DIMS = (
    ("xc15", "dactyl_bitcell", "XRD", "on", "S"),
    ("xc15", "dactyl_bitcell", "XRA", "on", "S"),
    ("xsa", "dactyl_sense", "XSP", "trip", "S"),
    ("xsa", "dactyl_sense", "XSN1", "trip", "S"),
    ("xsa", "dactyl_sense", "XSN2", "trip", "S"),
    ("xsa", "dactyl_sense", "XKP", "on", "S"),
    ("xsa", "dactyl_sense", "XON1", "on", "S"),
    ("xsa", "dactyl_sense", "XOP1", "on", "S"),
    ("xrep", "dactyl_replica", "XRD0", "on", "Q"),
    ("xrep", "dactyl_replica", "XRA0", "on", "Q"),
    ("xrep", "dactyl_replica", "XRD1", "on", "Q"),
    ("xrep", "dactyl_replica", "XRA1", "on", "Q"),
    ("xrep", "dactyl_replica", "XRD2", "on", "Q"),
    ("xrep", "dactyl_replica", "XRA2", "on", "Q"),
    ("xrep", "dactyl_replica", "XRD3", "on", "Q"),
    ("xrep", "dactyl_replica", "XRA3", "on", "Q"),
    ("xrep", "dactyl_replica", "XSP", "trip", "Q"),
    ("xrep", "dactyl_replica", "XSN1", "trip", "Q"),
    ("xrep", "dactyl_replica", "XSN2", "trip", "Q"),
    ("xrep", "dactyl_replica", "XKP1", "on", "Q"),
    ("xrep", "dactyl_replica", "XKP2", "on", "Q"),
    ("xrep", "dactyl_replica", "XKP3", "on", "Q"),
    ("xrep", "dactyl_replica", "XKP4", "on", "Q"),
    ("xrep", "dactyl_replica", "XNN1", "on", "Q"),
    ("xrep", "dactyl_replica", "XNP1", "on", "Q"),
    ("xrep", "dactyl_replica", "XEP", "on", "Q"),
    ("xrep", "dactyl_replica", "XEN", "on", "Q"),
    ("xrep", "dactyl_replica", "XFP", "on", "Q"),
    ("xrep", "dactyl_replica", "XFN", "on", "Q"),
)
NAMES = tuple(f"{inst}.{dev}" for inst, _, dev, _, _ in DIMS)
WAVES = ("v(rclk)", "v(xsa.so)", "v(qlen)", "v(qle)", "v(q)", "v(rbl)", "v(xrep.rblr)", "v(vdd)")


class SaeError(ValueError):
    pass


# ---- the devices and their sigmas ----------------------------------------------------------------

def subckt_devices(text, cell):
    """The MOS devices of subcircuit `cell` in a netlist's text: {NAME: {"type", "w", "l"}} (w, l
    in m, NAME upper case)."""
    devs, inside, found = {}, False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            m = re.search(r"\bsg13_lv_(nmos|pmos)\b", line)
            if not m:
                continue
            w = re.search(r"\bw\s*=\s*([0-9.eE+-]+)u\b", line)
            ln = re.search(r"\bl\s*=\s*([0-9.eE+-]+)u\b", line)
            if not (w and ln):
                raise SaeError(f"{cell}: cannot read w and l (in um) from: {line.strip()}")
            devs[words[0].upper()] = {"type": m.group(1), "w": float(w.group(1)) * 1e-6,
                                      "l": float(ln.group(1)) * 1e-6}
    if not found:
        raise SaeError(f"the netlist holds no subcircuit {cell}")
    return devs


def model_devices(netlist_path):
    """Each dimension's device as the netlist sizes it: {"type", "w", "l"} a dimension, in DIMS
    order."""
    try:
        text = open(netlist_path).read()
    except OSError as e:
        raise SaeError(f"cannot read the netlist {netlist_path}: {e}")
    cells = {cell: subckt_devices(text, cell) for cell in {d[1] for d in DIMS}}
    out = []
    for inst, cell, dev, _, _ in DIMS:
        if dev not in cells[cell]:
            raise SaeError(f"{cell} has no device {dev} (the model's {inst}.{dev})")
        out.append(cells[cell][dev])
    return out


def delvto_path(k, devs):
    inst, _, dev, _, _ = DIMS[k]
    return f"@n.{inst}.{dev.lower()}.nsg13_lv_{devs[k]['type']}[delvto]"


def sens_devices(devs):
    """The sigma deck's device lines: copy k as XK<k>, its drain on source VK<k>, at its bias."""
    lines = []
    for k, ((_, _, _, bias, _), d) in enumerate(zip(DIMS, devs)):
        gate = "vdd" if bias == "on" else "half"
        vd = "{vdd}" if bias == "on" else "{vdd/2}"
        if d["type"] == "nmos":
            lines.append(f"XK{k} dk{k} {gate} 0 0 sg13_lv_nmos w={d['w'] * 1e6:.6g}u "
                         f"l={d['l'] * 1e6:.6g}u")
            lines.append(f"VK{k} dk{k} 0 {vd}")
        else:
            gate = "0" if bias == "on" else "half"
            vd = "0" if bias == "on" else "{vdd/2}"
            lines.append(f"XK{k} dk{k} {gate} vdd vdd sg13_lv_pmos w={d['w'] * 1e6:.6g}u "
                         f"l={d['l'] * 1e6:.6g}u")
            lines.append(f"VK{k} dk{k} 0 {vd}")
    return "\n".join(lines)


def measure_sigmas(c, devs, mm=None):
    """Each dimension's threshold-equivalent sigma (V) and the sign of delvto that weakens it, as
    fit.measure_sigmas: s_k = sqrt(sum_t (sigma_t S_t / S_delvto)^2), S_t = dI/dt of the device's
    own current at its bias (central differences, one sigma of the term each way).
    Returns (sigma, direction), arrays in DIMS order."""
    mm = mm or fit.kit_mismatch()
    ctl = ["op", "echo @@ nominal", "print " + " ".join(f"i(vk{k})" for k in range(len(DIMS)))]
    steps = []
    for k, d in enumerate(devs):
        ts = fit.term_sigmas(d, mm)
        nominal = {"delvto": 0.0, "factuo": 1.0, "w": d["w"], "l": d["l"]}
        for term in fit.TERMS:
            path = f"@n.xk{k}.nsg13_lv_{d['type']}[{term}]"
            for sgn, tag in ((1, "p"), (-1, "m")):
                ctl += [f"alter {path} = {nominal[term] + sgn * ts[term]:.9e}", "op",
                        f"echo @@ {k} {term} {tag}", f"print i(vk{k})"]
            ctl.append(f"alter {path} = {nominal[term]:.9e}")
        steps.append(ts)
    text = fit.render(SENS_DECK, c.header, c.netlist, ctl)
    text = text.replace("@DEVICES@", sens_devices(devs))
    blocks = fit.parse_blocks(fit.run_deck(text, "model_sae_sens", c.workdir), "model_sae_sens")
    sigma, direction = np.empty(len(DIMS)), np.empty(len(DIMS))
    for k in range(len(DIMS)):
        i0 = fit.value(blocks, "nominal", f"i(vk{k})", "model_sae_sens")
        slope = {}
        for term in fit.TERMS:
            ip = fit.value(blocks, f"{k} {term} p", f"i(vk{k})", "model_sae_sens")
            im = fit.value(blocks, f"{k} {term} m", f"i(vk{k})", "model_sae_sens")
            slope[term] = (ip - im) / (2 * steps[k][term])
        if i0 == 0 or abs(slope["delvto"] * steps[k]["delvto"]) < 1e-4 * abs(i0):
            raise SaeError(f"model_sae_sens: {NAMES[k]}'s current does not move with its threshold")
        sigma[k] = math.sqrt(sum((steps[k][t] * slope[t] / slope["delvto"]) ** 2
                                 for t in fit.TERMS))
        direction[k] = 1.0 if math.copysign(1, i0) * slope["delvto"] < 0 else -1.0
    return sigma, direction


# ---- the margin on transistors -------------------------------------------------------------------

@dataclasses.dataclass
class Timing:
    """One read's figures (ns): the margin m = t_qlen - t_so, the edges from the read's RCLK rise,
    whether SO rose in the read, and where the read's window ends."""
    m: float
    t_so: float
    t_qlen: float
    so_rose: bool
    t_end: float


def margin_from_waves(w):
    """The read's margin from one run's waveforms (meas.waves.read_wrdata): the read window from
    RCLK's first 50% rise to its next 50% fall (or the data's end); t_qlen the first 50% fall of
    QLEN in it, t_so the first 50% rise of SO (the sense's output, xsa.so) in it, both against
    VDD/2 of the run's steady VDD, in ns from the window's start. m = t_qlen - t_so. SO that never
    rises in the window is a failure: m = t_qlen - t_end (negative, an upper bound of the margin),
    t_so NaN and so_rose False. Refuses (WaveError) a run without a read, a read in which QLEN never
    falls, SO already high or QLEN already low at the read's start, and missing or garbled data."""
    t = need(w, "time")
    rclk, so, qlen = need(w, "v(rclk)"), need(w, "v(xsa.so)"), need(w, "v(qlen)")
    half = 0.5 * steady_supply(w, "v(vdd)")
    start = first_crossing(t, rclk, half, "rise", t[0])
    if start is None:
        raise WaveError("no read in the data: RCLK never rises past VDD/2")
    end = first_crossing(t, rclk, half, "fall", start)
    end = float(t[-1]) if end is None else end
    if np.interp(start, t, so) >= half:
        raise WaveError(f"SO is already above VDD/2 as the read starts ({start * 1e9:.3f} ns)")
    if np.interp(start, t, qlen) <= half:
        raise WaveError(f"QLEN is already below VDD/2 as the read starts ({start * 1e9:.3f} ns)")
    t_qlen = first_crossing(t, qlen, half, "fall", start, end)
    if t_qlen is None:
        raise WaveError(f"QLEN never falls in the read ({start * 1e9:.3f} to {end * 1e9:.3f} ns): "
                        "the replica gave no enable")
    t_so = first_crossing(t, so, half, "rise", start, end)
    ns = 1e9
    if t_so is None:
        return Timing((t_qlen - end) * ns, float("nan"), (t_qlen - start) * ns, False,
                      (end - start) * ns)
    return Timing((t_qlen - t_so) * ns, (t_so - start) * ns, (t_qlen - start) * ns, True,
                  (end - start) * ns)


def run_control(xs, sigma, direction, devs, name):
    """The control lines: at each point every dimension's delvto set, one transient (the column
    bench's step), its waves."""
    ctl = []
    for i, x in enumerate(xs):
        for k in range(len(DIMS)):
            ctl.append(f"alter {delvto_path(k, devs)} = {direction[k] * sigma[k] * x[k]:.9e}")
        ctl += ["tran 50p $&tend", f"wrdata {name}_{i}.txt " + " ".join(WAVES), "destroy all"]
    return ctl


def simulate(c, xs, sigma, direction, devs, name):
    """Each point's Timing on transistors (one ngspice session)."""
    xs = np.asarray(xs, float).reshape(-1, len(DIMS))
    text = fit.render(DECK, c.header, c.netlist, run_control(xs, sigma, direction, devs, name))
    fit.run_deck(text.replace("@ROOT@", ROOT), name, c.workdir)
    out = []
    for i in range(len(xs)):
        try:
            out.append(margin_from_waves(read_wrdata(os.path.join(c.workdir, f"{name}_{i}.txt"))))
        except WaveError as e:
            raise SaeError(f"{name}: point {i} ({x_str(xs[i])}): {e}")
    return out


def x_str(x):
    return ", ".join(f"{NAMES[k]} {v:+.2f}" for k, v in enumerate(x) if v != 0) or "nominal"


# ---- the model -----------------------------------------------------------------------------------

S_DIMS = tuple(k for k, d in enumerate(DIMS) if d[4] == "S")
Q_DIMS = tuple(k for k, d in enumerate(DIMS) if d[4] == "Q")

STEP = 3.0              # sigma: each dimension alone, weaker, for the slopes
FAR = 6.0               # sigma: each dominant dimension alone, on its failing side
DOM_SHARE = 0.95        # the dominant dimensions: the steepest, together this share of |g|^2
DOM_MAX = 4             # at most this many a side
RAY = (0.9, 1.1)        # points along the model's own failure point x^, times x^
NEAR = (0.1,)           # a refit's neighbour of x*: x* (1 + t), beside x* itself
RAY_WEIGHT = 20.0       # the weight of x* and its neighbour in a refit (the design's points: 1)
REFITS = 2
SEED = 20261225         # the estimator's seed
C_MAX = 0.5             # 1/sigma: the steepest exponent a dominant dimension may take
C_START = 0.1


def stretched(x, c):
    """e(x) = (exp(c x) - 1) / c, and x itself at c = 0: a dominant device's share of an edge's
    time, in units of its slope at the nominal point."""
    x = np.asarray(x, float)
    return x if c == 0 else np.expm1(c * x) / c


@dataclasses.dataclass
class Side:
    """One edge's time (ns from the read's RCLK rise) over one side's dimensions `dims` (indices
    into DIMS), each device's share added:
        t(x) = a + sum_k b_k e_k(x_k)
    e_k = stretched(., c_k) for a dominant dimension (in `dom`: its share of the delay grows
    faster than linearly as its device weakens and levels off as it strengthens, about
    exponentially over the fitted range), e_k(x) = x for the rest. b: one slope a dimension
    (ns / sigma at the nominal point), c: one a dominant dimension (1 / sigma)."""
    dims: tuple
    dom: tuple
    a: float
    b: np.ndarray
    c: np.ndarray

    def __call__(self, x):
        x = np.asarray(x, float)
        if x.ndim != 2 or x.shape[1] != len(DIMS) or not np.all(np.isfinite(x)):
            raise ValueError(f"the timing model needs finite points of shape (n, {len(DIMS)})")
        return side_columns(x, self.dims, self.dom, self.c) @ np.concatenate([[self.a], self.b])


@dataclasses.dataclass
class Model:
    """The margin of a read of 0, ns: the replica's enable against the column's sense,
        m(x) = t_QLEN(x_Q) - t_SO(x_S)
    the read failing where m < 0 (QLEN falls before SO rises, and Q is lifted to 1 first)."""
    so: Side
    qlen: Side

    def margin(self, x):
        return self.qlen(x) - self.so(x)


def side_columns(xs, dims, dom, c):
    """A side's columns at the points xs (n, d) for the exponents c of its dominant dimensions:
    1, then e_k(x_k) for k in dims."""
    x = np.asarray(xs, float)
    ck = dict(zip(dom, c))
    return np.column_stack([np.ones(len(x))] + [stretched(x[:, k], ck.get(k, 0.0)) for k in dims])


def fit_side(xs, y, dims, dom, weights=None, what="side"):
    """Side by weighted least squares over the points where y is finite (an SO that never rose
    leaves t_SO out): the exponents c (within +-C_MAX) by scipy's least squares, a and b, linear
    in them, solved at each c. Returns (Side, residuals: model - y, NaN where left out). Refuses a
    design that does not determine every coefficient."""
    xs, y = np.asarray(xs, float), np.asarray(y, float)
    if xs.ndim != 2 or xs.shape[1] != len(DIMS) or y.shape != (len(xs),):
        raise SaeError(f"fit {what}: need points of shape (n, {len(DIMS)}) with one time each")
    if not np.all(np.isfinite(xs)):
        raise SaeError(f"fit {what}: a point is not finite")
    w = np.ones(len(xs)) if weights is None else np.asarray(weights, float)
    if w.shape != (len(xs),) or not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise SaeError(f"fit {what}: need one positive finite weight a point")
    keep = np.isfinite(y)
    xk, yk, sw = xs[keep], y[keep], np.sqrt(w[keep])
    n_lin = 1 + len(dims)
    axis = [len(np.unique(xk[xk[:, k] != 0, k])) for k in dom]
    if (len(yk) < n_lin + len(dom) or min(axis, default=2) < 2 or np.linalg.matrix_rank(
            side_columns(xk, dims, dom, np.full(len(dom), C_START))) < n_lin):
        raise SaeError(f"fit {what}: {len(yk)} points with a time do not determine its "
                       f"{n_lin + len(dom)} coefficients (each dominant dimension needs two "
                       "shifts of its own)")

    def solve(c):
        a = side_columns(xk, dims, dom, c)
        coef, *_ = np.linalg.lstsq(a * sw[:, None], yk * sw, rcond=None)
        return coef, a

    def resid(c):
        coef, a = solve(c)
        return sw * (a @ coef - yk)

    c = np.zeros(0)
    if dom:
        c = optimize.least_squares(resid, np.full(len(dom), C_START), bounds=(-C_MAX, C_MAX)).x
    coef, a = solve(c)
    res = np.full(len(xs), np.nan)
    res[keep] = a @ coef - yk
    return Side(tuple(dims), tuple(dom), float(coef[0]), coef[1:].copy(), np.array(c, float)), res


def fit_model(xs, t_so, t_qlen, dom, weights=None):
    """Both sides fitted (dom: the S side's dominant dimensions, the Q side's). Returns (Model,
    residuals {"so", "qlen", "m"}, ns, NaN where SO never rose)."""
    so, r_so = fit_side(xs, t_so, S_DIMS, dom[0], weights, "t_SO")
    qlen, r_q = fit_side(xs, t_qlen, Q_DIMS, dom[1], weights, "t_QLEN")
    return Model(so, qlen), {"so": r_so, "qlen": r_q, "m": r_q - r_so}


# ---- the design ----------------------------------------------------------------------------------

def paired(s_items, q_items):
    """Points that carry one item of each side (a list of (dimension, sigma) shifts), the S side's
    beside the last of the Q side's (the replica's NAND and drivers, the farthest from the column's
    devices): the sides' edges are timed apart, so that one run serves both."""
    n = max(len(s_items), len(q_items))
    pts = []
    for r in range(n):
        x = np.zeros(len(DIMS))
        for items in (s_items, q_items):
            i = r - (n - len(items))
            if i >= 0:
                for k, v in items[i]:
                    x[k] = v
        pts.append(x)
    return np.array(pts).reshape(-1, len(DIMS))


def screen_points():
    """The nominal point, then each dimension alone at +STEP (paired across the sides)."""
    pts = paired([[(k, STEP)] for k in S_DIMS], [[(k, STEP)] for k in Q_DIMS])
    return np.vstack([np.zeros((1, len(DIMS))), pts])


def slopes(timings):
    """The margin's slope along each dimension (ns / sigma) from screen_points()' timings: a side's
    dimension moves its own edge (the S side's t_SO, the Q side's t_QLEN). Refuses a screening
    point where SO never rose."""
    xs = screen_points()
    if len(timings) != len(xs):
        raise SaeError(f"slopes: {len(timings)} timings for {len(xs)} screening points")
    nom = timings[0]
    if not nom.so_rose:
        raise SaeError("the nominal read's SO never rose")
    g = np.zeros(len(DIMS))
    for x, t in zip(xs[1:], timings[1:]):
        for k in np.flatnonzero(x):
            if DIMS[k][4] == "S":
                if not t.so_rose:
                    raise SaeError(f"SO never rose with {NAMES[k]} at +{STEP:g} sigma alone")
                g[k] = -(t.t_so - nom.t_so) / STEP
            else:
                g[k] = (t.t_qlen - nom.t_qlen) / STEP
    return g


def dominant(g):
    """The dominant dimensions of each side, steepest first, and each dimension's failing
    direction (the sign that lowers the margin): the steepest dimensions overall until they hold
    DOM_SHARE of |g|^2, at most DOM_MAX a side, none with a zero slope. Returns ((S's, Q's),
    direction)."""
    g = np.asarray(g, float)
    if g.shape != (len(DIMS),) or not np.all(np.isfinite(g)):
        raise SaeError("dominant: need one finite slope a dimension")
    total = float(g @ g)
    if not total > 0:
        raise SaeError("the margin does not move with any device's shift")
    dom, got = {"S": [], "Q": []}, 0.0
    for k in np.argsort(-np.abs(g), kind="stable"):
        if got >= DOM_SHARE * total or g[k] == 0:
            break
        side = DIMS[k][4]
        if len(dom[side]) < DOM_MAX:
            dom[side].append(int(k))
            got += g[k] ** 2
    return (tuple(dom["S"]), tuple(dom["Q"])), np.where(g > 0, -1.0, 1.0)


def dominant_points(dom, direction):
    """Each dominant dimension alone at FAR on its failing side (paired across the sides)."""
    return paired([[(k, FAR * direction[k])] for k in dom[0]],
                  [[(k, FAR * direction[k])] for k in dom[1]])


def ray_points(xhat):
    """Points along the model's own failure point: RAY times it."""
    xhat = np.asarray(xhat, float)
    return np.array([t * xhat for t in RAY])


# ---- the runs, the fit and the check at x* -------------------------------------------------------

class Runs:
    """The bench's transistor runs: every point, its timing and its weight in the fit."""

    def __init__(self, c, sigma, direction, devs):
        self.c, self.sigma, self.direction, self.devs = c, sigma, direction, devs
        self.x = np.zeros((0, len(DIMS)))
        self.timings, self.w, self.names = [], [], []
        self.n_fit = 0
        self.res = None

    def add(self, xs, name, weight=1.0):
        xs = np.asarray(xs, float).reshape(-1, len(DIMS))
        tims = simulate(self.c, xs, self.sigma, self.direction, self.devs, name)
        self.x = np.vstack([self.x, xs])
        self.timings += tims
        self.w += [float(weight)] * len(xs)
        self.names += [f"{name}_{i}" for i in range(len(xs))]
        return tims

    @property
    def count(self):
        return len(self.timings)

    def column(self, key):
        if key == "t_so":
            return np.array([t.t_so if t.so_rose else np.nan for t in self.timings])
        return np.array([getattr(t, key) for t in self.timings])

    def fit(self, dom):
        """The model on every run so far."""
        self.n_fit = self.count
        model, self.res = fit_model(self.x, self.column("t_so"), self.column("t_qlen"), dom,
                                    np.array(self.w))
        return model

    def residual_stats(self):
        """rms and largest |residual| (ps) of m, t_SO and t_QLEN over the fit's points."""
        out = {}
        for key in ("m", "so", "qlen"):
            r = self.res[key][np.isfinite(self.res[key])] * 1e3
            if not len(r):
                raise SaeError(f"no residual of {key} to report")
            out[key] = (float(np.sqrt(np.mean(r ** 2))), float(np.max(np.abs(r))))
        return out

    def write(self, path, model):
        """Every run: its point, timing, weight, the model's margin there and the fit's residuals
        (empty for runs after the last fit)."""
        mm = model.margin(self.x)
        with open(path, "w") as f:
            f.write(",".join(["run", "in_fit", "weight"] + list(NAMES) +
                             ["t_so_ns", "t_qlen_ns", "m_ns", "so_rose", "m_model_ns", "res_so_ps",
                              "res_qlen_ps", "res_m_ps"]) + "\n")
            for i, t in enumerate(self.timings):
                fitted = i < self.n_fit
                res = [self.res[k][i] * 1e3 if fitted and np.isfinite(self.res[k][i]) else ""
                       for k in ("so", "qlen", "m")]
                f.write(",".join([self.names[i], str(int(fitted)), f"{self.w[i]:g}"] +
                                 [f"{v:.4g}" for v in self.x[i]] +
                                 [f"{t.t_so:.6g}" if t.so_rose else "", f"{t.t_qlen:.6g}",
                                  f"{t.m:.6g}", str(int(t.so_rose)), f"{mm[i]:.6g}"] +
                                 [v if v == "" else f"{v:.4g}" for v in res]) + "\n")


def failure_point(model, seed=SEED):
    """The model's failure point nearest the origin (the minimum-norm search from the linear
    model's start). Refuses a model with no failure within the estimator's reach."""
    d = len(DIMS)
    try:
        x = estimator.min_norm_point(estimator.Counted(model.margin, d), d,
                                     np.random.default_rng(seed))
    except (RuntimeError, ValueError) as e:
        raise SaeError(f"the fitted model's failure point: {e}")
    if not model.margin(x[None, :])[0] <= 0:
        raise SaeError("the fitted model's failure search ended outside the failure set: "
                       f"{x_str(x)}")
    return x


@dataclasses.dataclass
class Check:
    """The model against transistors at one x*."""
    x: np.ndarray
    beta: float
    m_tr: float            # ns, the transistors' margin at x* (SO never rising: its upper bound)
    so_rose: bool
    m_model: float         # ns
    grad_norm: float       # ns / sigma, |grad m_model(x*)|
    dist: float            # sigma, signed (> 0: the transistors still read right at x*)


def check_at(model, x, timing):
    """The distance at x* between the model's and the transistors' failure boundaries:
    m_tr(x*) / |grad m_model(x*)| (model/check.py)."""
    x = np.asarray(x, float)
    g = check.gradient(model.margin, x)
    return Check(x, float(np.linalg.norm(x)), float(timing.m), bool(timing.so_rose),
                 float(model.margin(x[None, :])[0]), float(np.linalg.norm(g)),
                 float(check.distance(timing.m, g)))


def checked(runs, model, dom, refits=REFITS, seed=SEED, log=None):
    """The rate on the model, checked on transistors at the estimator's own x* and refitted along
    x* (x* and its NEAR neighbour with RAY_WEIGHT) where it misses by more than check.REFIT_AT,
    up to `refits` times. Returns (model, the last estimate, attempts: a Check a try)."""
    d = len(DIMS)
    attempts = []
    for attempt in range(refits + 1):
        g = estimator.gibbs_rate(model.margin, d, seed=seed)
        x = check.boundary_point(model.margin, d, g.mlfp)
        timing = runs.add([x], f"sae_check{attempt}", RAY_WEIGHT)[0]
        chk = check_at(model, x, timing)
        attempts.append(chk)
        if log:
            log(attempt, chk, g)
        if abs(chk.dist) <= check.REFIT_AT or attempt == refits:
            break
        runs.add([x * (1 + t) for t in NEAR], f"sae_near{attempt}", RAY_WEIGHT)
        model = runs.fit(dom)
    return model, g, attempts


# ---- the bench -----------------------------------------------------------------------------------

LIMIT = 1e-9            # the row's rate a bit


def label(k):
    return NAMES[k].replace(".", "_").lower()


def bench(c, log=None):
    """The whole bench at corner c: sigmas, the design, the fit, the rate checked at x*. Returns
    the name = number lines."""
    devs = model_devices(c.netlist)
    sigma, direction = measure_sigmas(c, devs)
    runs = Runs(c, sigma, direction, devs)
    screen = runs.add(screen_points(), "sae_screen")
    nom = screen[0]
    if not nom.m > 0:
        raise SaeError(f"the nominal read already fails: margin {nom.m:.4f} ns")
    g = slopes(screen)
    dom, fail_dir = dominant(g)
    runs.add(dominant_points(dom, fail_dir), "sae_dominant")
    model = runs.fit(dom)
    runs.add(ray_points(failure_point(model)), "sae_ray")
    model = runs.fit(dom)
    model, est, attempts = checked(runs, model, dom, log=log)
    res = runs.residual_stats()
    runs.write(os.path.join(c.workdir, "sae_points.csv"), model)
    save(os.path.join(c.workdir, "sae_model.json"), model, sigma, direction, g)
    last, first = attempts[-1], attempts[0]
    if not 0 < est.rate < 0.5:
        raise SaeError(f"the estimate {est.rate!r} is no tail rate")
    # the nominal margin to add for a rate of LIMIT, to first order along x*'s normal
    # (negative: the margin to spare)
    add = (stats.norm.isf(LIMIT) - stats.norm.isf(est.rate)) * last.grad_norm
    lines = [("fail_rate", est.rate), ("ci_low", est.ci_low), ("ci_high", est.ci_high),
             ("evals", est.evals), ("evals_stage1", est.evals_stage1),
             ("evals_stage2", est.evals_stage2), ("ess", est.ess), ("modes", est.modes),
             ("model_at_x", abs(last.dist)), ("model_dist", last.dist),
             ("model_dist_fit", first.dist), ("refits", len(attempts) - 1),
             ("margin_nom_ns", nom.m),
             ("margin_nom_model_ns", float(model.margin(np.zeros((1, len(DIMS))))[0])),
             ("t_so_nom_ns", nom.t_so), ("t_qlen_nom_ns", nom.t_qlen),
             ("fit_rms_ps", res["m"][0]), ("fit_max_ps", res["m"][1]),
             ("fit_rms_so_ps", res["so"][0]), ("fit_rms_qlen_ps", res["qlen"][0]),
             ("fit_points", runs.n_fit), ("tr_runs", runs.count),
             ("dominant_s", len(dom[0])), ("dominant_q", len(dom[1])),
             ("xstar_beta", last.beta), ("xstar_m_tr_ns", last.m_tr),
             ("xstar_m_model_ns", last.m_model), ("xstar_grad_ns", last.grad_norm),
             ("margin_add_1e9_ns", add)]
    for a, chk in enumerate(attempts):
        lines += [(f"check{a}_dist", chk.dist), (f"check{a}_beta", chk.beta),
                  (f"check{a}_m_tr_ns", chk.m_tr)]
    lines += [(f"xstar_{label(k)}", float(last.x[k])) for k in range(len(DIMS))]
    return lines


def save(path, model, sigma, direction, g):
    """The fitted model, each dimension's sigma, weaker direction and slope, as JSON."""
    out = {"dims": list(NAMES), "sigma_mv": [float(v) * 1e3 for v in sigma],
           "direction": [int(v) for v in direction], "slope_ns": [float(v) for v in g]}
    for key, side in (("t_so", model.so), ("t_qlen", model.qlen)):
        out[key] = {"dims": [NAMES[k] for k in side.dims], "dom": [NAMES[k] for k in side.dom],
                    "a": side.a, "b": side.b.tolist(), "c": side.c.tolist()}
    with open(path, "w") as f:
        json.dump(out, f, indent=1)
        f.write("\n")


def main(argv=None):
    t0 = time.time()
    try:
        c = fit.Corner.from_env()
        lines = bench(c, log=lambda a, chk, g: print(
            f"model.sae: check {a}: x* at {chk.beta:.3f} sigma, m_tr {chk.m_tr:+.4f} ns, "
            f"distance {chk.dist:+.4f} sigma, rate {g.rate:.3g}", file=sys.stderr))
        lines.append(("bench_s", time.time() - t0))
        for name, v in lines:
            if not math.isfinite(v):
                raise SaeError(f"{name} is not finite ({v})")
    except (ValueError, RuntimeError, OSError, WaveError, subprocess.SubprocessError) as e:
        print(f"model.sae: {e}", file=sys.stderr)
        return 1
    for name, v in lines:
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
