"""Fit of the cell model (model/cell.py) from ngspice runs of dactyl_bitcell at one corner.

Everything runs afresh in one run folder (nothing is cached across benches): the decks are the
templates benches/model_*.sp, filled in with signoff's header and cell netlist ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST) and control lines, and run with `ngspice -b` in that folder, one session each:

1. model_sens: each device's sigma s_k, the threshold equivalent of the kit's four mismatch terms
   (design review R7). The kit draws, per device (sg13g2_moslv_mod_mismatch.lib),
       delvto ~ N(0, A_vt / sqrt(W L)),  factuo ~ N(1, A_u / sqrt(W L)),  W + N(0, dW),  L + N(0, dL)
   (W L in um^2; A_vt, A_u, dW, dL from sg13g2_moslv_mismatch.lib). With S_t = dI/dt measured by
   `alter` (central differences, one sigma each way) on the device's own current at its bias,
       s_k = sqrt( sum_t (sigma_t S_t / S_delvto)^2 ),   t in (delvto, factuo, w, l).
   x_k = 1 is then a threshold shift of s_k in the direction that weakens the device.
2. model_iread: read current over RD and RA shifts, alone, together, in two mixed directions with
   both weaker and in three with one weaker and the other stronger, from -4 sigma out to where the
   current falls to about 1 uA, fitted by least squares on ln I (the fit points
   avoid the held-out points: x = 0 and RD = RA = +-3).
   The form is cell.read_current's: the architecture's series form with RD's threshold moved by
   eta g(u_RA), a share of RA's shift that fades as RA gets stronger (docs/design-notes.md: the
   plain form missed ff's far tail by 16%, the linear share ff's turned far point by 10.1%).
3. model_hold: butterfly curves over each pull-up's and pull-down's shift; meas.snm.signed_lobes
   gives both lobes, negative where one has closed. The points reach out as far as the lobes do at
   the supply: the nominal cell and each device alone at +-3 sigma first give the reach R (the
   nominal lobe over its slope, the smaller lobe's), then each device alone from -0.8 R to R,
   points in random directions at 0.3 R to R and points near the origin. Each lobe's expression
   is fitted by linear least squares on the points where that lobe is open (past closure a lobe
   is no margin: the stable point vanishes and the square jumps).
4. model_leak: idle current of the cell storing 0 over each device's shift; each device's
   subthreshold term I0_k exp(-s_k x_k / (n_k U_T)) from its own sweep.

Every failure (ngspice error or non-convergence, missing or garbled output, a leakage cell that
lost its state, a butterfly that is not one) raises FitError with a message that names the deck and the
point. Each fit's misfit at its own points is kept in the parameters' meta (the bench prints it);
the model's accuracy is judged at points left out of the fit (model/bench.py).
"""
import itertools
import math
import os
import re
import subprocess

import numpy as np
from scipy import optimize

from meas.snm import CurveError, read_curve, signed_lobes
from model import cell
from model.cell import DEVICES, HOLD_DEVICES, READ_DEVICES, Params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CELL = "dactyl_bitcell"
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
TERMS = ("delvto", "factuo", "w", "l")

# Each device's bias in benches/model_sens.sp: the copy of the cell and the source whose current
# is the device's figure.
SENS_BIAS = {"PUL": ("xh", "vddh"), "PUR": ("xh", "vddh"), "PDL": ("xh", "vssh"),
             "PDR": ("xh", "vssh"), "PGL": ("xw", "vwblw"), "PGR": ("xw", "vwbbw"),
             "RD": ("xr", "vrblr"), "RA": ("xr", "vrblr")}

# Read-current fit: shift directions (x_RD, x_RA) and the steps along them (sigmas). The fit keeps
# every point down to I_FLOOR; zero and (for the joint direction) +-3 are never fit points.
READ_DIRS = ((1.0, 0.0), (0.0, 1.0), (1.0, 1.0), (1.0, 0.5), (0.5, 1.0),   # alone, both weaker
             (1.0, -0.5), (1.0, -1.0), (-1.0, 0.5))                         # one weaker, one stronger
READ_STEPS = tuple(float(t) for t in np.round(np.concatenate((
    np.arange(-4.0, 6.01, 0.5), np.arange(7.0, 14.5, 1.0), np.arange(15.5, 70.0, 1.5),
    np.arange(70.0, 120.1, 5.0))), 2) if t != 0)
I_FLOOR = 0.7e-6
KAPPA_MAX = 50.0      # 1/V: the fastest fade of RD's coupling to RA that the fit may take

# Hold fit, in units of the reach R (hold_reach: the nominal lobe over its slope from each device
# alone at +-HOLD_PROBE sigma, the smaller lobe's; about 37 sigma at ss, 0.8 V and 7 at sf, 0.3 V):
# each pull-up and pull-down alone at HOLD_STEPS R, HOLD_MIXED points in random directions at
# radii uniform in HOLD_MIX_RANGE R, and HOLD_NEAR points uniform within +-HOLD_NEAR_SPREAD R (fixed
# seed): the lobes are fitted out to where they close (the estimator's hold failure) at any supply,
# and near the origin. A point where a lobe has closed is left out of that lobe's fit.
HOLD_PROBE = 3.0
HOLD_STEPS = (-0.8, -0.5, -0.25, -0.1, 0.1, 0.25, 0.5, 0.7, 0.85, 1.0)
HOLD_MIXED = 60
HOLD_MIX_RANGE = (0.3, 1.0)
HOLD_NEAR = 20
HOLD_NEAR_SPREAD = 0.1
HOLD_SEED = 7
HOLD_REACH = (2.0, 60.0)      # sigmas: the least and most reach taken
HOLD_SWEEP = 160              # DC steps over the supply in a butterfly of the fit (5 mV at 0.8 V)

# Leakage fit: each device alone at these shifts (sigmas).
LEAK_STEPS = (-3.0, -1.5, 1.5, 3.0)


class FitError(ValueError):
    pass


class NoStateError(FitError):
    """The nominal cell holds no state at this supply (a lobe closed): no hold model to fit."""


# ---- the kit's mismatch and the cell's devices ---------------------------------------------------

def kit_mismatch(pdk_root=None):
    """The kit's one-sigma mismatch constants for sg13_lv_nmos and sg13_lv_pmos:
    {"nmos": {"delvto": A_vt (V um), "factuo": A_u (um), "w": dW (m), "l": dL (m)}, "pmos": ...},
    read from sg13g2_moslv_mismatch.lib, after checking in sg13g2_moslv_mod_mismatch.lib that the
    kit scales delvto and factuo by 1/sqrt(m l w 1e12)."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FitError("kit_mismatch: PDK_ROOT is not set")
    base = os.path.join(pdk_root, KIT_MODELS)
    consts = {}
    path = os.path.join(base, "sg13g2_moslv_mismatch.lib")
    try:
        text = open(path).read()
    except OSError as e:
        raise FitError(f"kit_mismatch: cannot read {path}: {e}")
    for m in re.finditer(r"\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)", text):
        consts.setdefault(m.group(1), {})[{"dw": "w", "dl": "l"}.get(m.group(2), m.group(2))] = \
            float(m.group(3))
    for t in ("nmos", "pmos"):
        if set(consts.get(t, {})) != set(TERMS):
            raise FitError(f"kit_mismatch: {path} lacks some of sg13g2_lv_{t}'s four mismatch terms")
    path = os.path.join(base, "sg13g2_moslv_mod_mismatch.lib")
    try:
        text = open(path).read()
    except OSError as e:
        raise FitError(f"kit_mismatch: cannot read {path}: {e}")
    for t in ("nmos", "pmos"):
        for term in ("delvto", "factuo"):
            want = f"sg13g2_lv_{t}_{term}_mm/sqrt(m*l*w*1e12)"
            if want not in text.replace(" ", ""):
                raise FitError(f"kit_mismatch: {path} no longer scales {term} as {want}")
    return consts


def cell_devices(netlist_path, cell_name=CELL):
    """The devices of the cell in the netlist: {DEVICE: {"type": "nmos"|"pmos", "w": m, "l": m}}."""
    try:
        lines = open(netlist_path).read().splitlines()
    except OSError as e:
        raise FitError(f"cell_devices: cannot read {netlist_path}: {e}")
    devs, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell_name:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            m = re.search(r"\bsg13_lv_(nmos|pmos)\b", line)
            w = re.search(r"\bw\s*=\s*([0-9.eE+-]+)u\b", line)
            ln = re.search(r"\bl\s*=\s*([0-9.eE+-]+)u\b", line)
            if not (m and w and ln):
                raise FitError(f"cell_devices: cannot read type, w and l (in um) from: {line.strip()}")
            devs[words[0][1:].upper()] = {"type": m.group(1), "w": float(w.group(1)) * 1e-6,
                                          "l": float(ln.group(1)) * 1e-6}
    if set(devs) != set(DEVICES):
        raise FitError(f"cell_devices: {netlist_path}: {cell_name} has devices {sorted(devs)}, "
                       f"the model expects {sorted(DEVICES)}")
    return devs


def term_sigmas(dev, mm):
    """One sigma of each kit mismatch term for one device (delvto in V, factuo plain, w and l in m)."""
    k = mm[dev["type"]]
    area = dev["w"] * dev["l"] * 1e12
    return {"delvto": k["delvto"] / math.sqrt(area), "factuo": k["factuo"] / math.sqrt(area),
            "w": k["w"], "l": k["l"]}


# ---- ngspice ---------------------------------------------------------------------------------------

def device_path(inst, dev, devs, term):
    return f"@n.{inst}.x{dev.lower()}.nsg13_lv_{devs[dev]['type']}[{term}]"


def render(template, header, netlist, control):
    """A deck from a template of benches/: its header, cells and control lines filled in."""
    path = os.path.join(BENCHES, template)
    try:
        text = open(path).read()
    except OSError as e:
        raise FitError(f"render: cannot read the template {path}: {e}")
    for key in ("@HEADER@", "@NETLIST@", "@CONTROL@"):
        if key not in text:
            raise FitError(f"render: {path} has no {key}")
    return text.replace("@HEADER@", header).replace("@NETLIST@", netlist) \
        .replace("@CONTROL@", "\n".join(control))


def run_deck(text, name, workdir):
    """Write NAME.sp in workdir, run `ngspice -b` there, and return its output (kept in NAME.log).
    Any ngspice error fails."""
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    with open(log, "w") as out:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, stdout=out,
                           stderr=subprocess.STDOUT, timeout=600)
    output = open(log).read()
    bad = [ln for ln in output.splitlines()
           if re.search(r"\berror\b|simulation interrupted|no convergence|singular matrix|"
                        r"timestep too small", ln, re.I)]
    if r.returncode != 0 or bad:
        raise FitError(f"{name}: ngspice failed (exit {r.returncode}) in {workdir}: "
                       f"{'; '.join(bad[:3]) or 'see ' + log}")
    return output


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


def parse_blocks(output, what):
    """Blocks of an ngspice output: each starts with a line '@@ TAG' (an echo) and holds the
    'name = value' lines (print) up to the next tag: {TAG: {name: value}}. A value that is not a
    finite number fails."""
    blocks, cur = {}, None
    for line in output.splitlines():
        s = line.strip()
        if s.startswith("@@"):
            cur = s[2:].strip()
            if cur in blocks:
                raise FitError(f"{what}: tag {cur!r} twice in the output")
            blocks[cur] = {}
            continue
        m = re.match(rf"^([A-Za-z][\w().:#\[\]]*)\s*=\s*({NUM})\s*$", s)
        if m and cur is not None:
            v = float(m.group(2))
            if not math.isfinite(v):
                raise FitError(f"{what}: {m.group(1)} at {cur} is not finite")
            blocks[cur][m.group(1).lower()] = v
    return blocks


def value(blocks, tag, name, what):
    try:
        return blocks[tag][name]
    except KeyError:
        raise FitError(f"{what}: no value of {name} at point {tag!r} in the ngspice output")


class Corner:
    """The corner and the files signoff gives a command bench (or a test gives by hand)."""

    def __init__(self, workdir, header, netlist, corner, vdd, temp):
        self.workdir, self.header, self.netlist = workdir, header, netlist
        self.corner, self.vdd, self.temp = corner, float(vdd), float(temp)
        for p, what in ((workdir, "run folder"), (header, "header"), (netlist, "netlist")):
            if not p or not os.path.exists(p):
                raise FitError(f"no {what}: {p!r}")
        if not (math.isfinite(self.vdd) and self.vdd > 0):
            raise FitError(f"supply {vdd!r} is not a positive number")
        self.ut = cell.thermal_voltage(self.temp)
        self.devs = cell_devices(netlist)

    @classmethod
    def from_env(cls, env=None):
        env = os.environ if env is None else env
        need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [k for k in need if not env.get(k)]
        if missing:
            raise FitError(f"not run by signoff: {', '.join(missing)} not set")
        try:
            vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
        except ValueError:
            raise FitError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
        return cls(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                   env["SIGNOFF_CORNER"], vdd, temp)

    def run(self, template, control, name):
        return run_deck(render(template, self.header, self.netlist, control), name, self.workdir)

    def at_vdd(self, vdd):
        """The same corner at another supply: signoff's header with its `.param vdd` line set to
        vdd (written beside it in a folder of its own, vdd_X.XXX, where that supply's decks run).
        Refuses a header that sets vdd other than on exactly one such line."""
        vdd = float(vdd)
        if not (math.isfinite(vdd) and vdd > 0):
            raise FitError(f"supply {vdd!r} is not a positive number")
        text = open(self.header).read()
        pat = re.compile(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", re.I | re.M)
        if len(pat.findall(text)) != 1:
            raise FitError(f"{self.header}: no single '.param vdd=' line to set the supply by")
        folder = os.path.join(self.workdir, f"vdd_{vdd:.3f}")
        os.makedirs(folder, exist_ok=True)
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as f:
            f.write(pat.sub(f".param vdd={vdd:.6g}", text))
        return Corner(folder, header, self.netlist, self.corner, vdd, self.temp)


# ---- 1. sigmas ---------------------------------------------------------------------------------------

def measure_sigmas(c, mm=None):
    """Each device's threshold-equivalent sigma (V) and the sign of delvto that weakens it.
    Returns (sigma {dev: V}, direction {dev: +1|-1}, detail {dev: {term: V equivalent}})."""
    mm = mm or kit_mismatch()
    ctl, steps = [], {}
    for dev in DEVICES:
        inst, src = SENS_BIAS[dev]
        ts = term_sigmas(c.devs[dev], mm)
        nominal = {"delvto": 0.0, "factuo": 1.0, "w": c.devs[dev]["w"], "l": c.devs[dev]["l"]}
        for term in TERMS:
            path = device_path(inst, dev, c.devs, term)
            for sgn, tag in ((1, "p"), (-1, "m")):
                ctl += [f"alter {path} = {nominal[term] + sgn * ts[term]:.9e}", "op",
                        f"echo @@ {dev} {term} {tag}", f"print i({src})"]
            ctl.append(f"alter {path} = {nominal[term]:.9e}")
        steps[dev] = ts
    ctl = ["op", "echo @@ nominal", "print " + " ".join(f"i({s})" for s in
                                                       sorted({v[1] for v in SENS_BIAS.values()}))] + ctl
    blocks = parse_blocks(c.run("model_sens.sp", ctl, "model_sens"), "model_sens")
    sigma, direction, detail = {}, {}, {}
    for dev in DEVICES:
        src = SENS_BIAS[dev][1]
        i0 = value(blocks, "nominal", f"i({src})", "model_sens")
        slope = {}
        for term in TERMS:
            ip = value(blocks, f"{dev} {term} p", f"i({src})", "model_sens")
            im = value(blocks, f"{dev} {term} m", f"i({src})", "model_sens")
            slope[term] = (ip - im) / (2 * steps[dev][term])
        if abs(slope["delvto"] * steps[dev]["delvto"]) < 1e-4 * abs(i0) or i0 == 0:
            raise FitError(f"model_sens: {dev}'s current does not move with its threshold")
        eq = {t: abs(steps[dev][t] * slope[t] / slope["delvto"]) for t in TERMS}
        sigma[dev] = math.sqrt(sum(v * v for v in eq.values()))
        # weaker = smaller |I|: d|I|/d(delvto) = sign(i0) slope
        direction[dev] = 1 if math.copysign(1, i0) * slope["delvto"] < 0 else -1
        detail[dev] = eq
    return sigma, direction, detail


# ---- 2. read current --------------------------------------------------------------------------------

def read_control(c, xs, sigma, direction):
    ctl = []
    for i, (xd, xa) in enumerate(xs):
        for dev, x in (("RD", xd), ("RA", xa)):
            ctl.append(f"alter {device_path('xr', dev, c.devs, 'delvto')} = "
                       f"{direction[dev] * sigma[dev] * x:.9e}")
        ctl += ["op", f"echo @@ r{i}", "print i(vrbl)"]
    return ctl


def simulate_read(c, xs, sigma, direction, name="model_iread"):
    """Transistor read current (A) at each point x = (x_RD, x_RA), in one ngspice session."""
    xs = np.asarray(xs, float).reshape(-1, 2)
    blocks = parse_blocks(c.run("model_iread.sp", read_control(c, xs, sigma, direction), name), name)
    cur = np.array([-value(blocks, f"r{i}", "i(vrbl)", name) for i in range(len(xs))])
    if np.any(cur <= 0):
        raise FitError(f"{name}: a read current is not positive: {cur[cur <= 0][:3]}")
    return cur


def read_grid():
    pts = []
    for d in READ_DIRS:
        for t in READ_STEPS:
            if d == (1.0, 1.0) and abs(abs(t) - 3.0) < 1e-9:
                continue
            pts.append((d[0] * t, d[1] * t))
    return np.array(pts)


def _read_params(theta):
    out = {d: {"b": math.exp(theta[4 * j]), "v": float(theta[4 * j + 1]),
               "n": math.exp(theta[4 * j + 2]), "a": float(theta[4 * j + 3])}
           for j, d in enumerate(READ_DEVICES)}
    out["eta"] = float(theta[8])
    out["kappa"] = float(theta[9])
    return out


def fit_read(xs, cur, sigma, temp, vdd, corner="fit", weights=None):
    """Least squares on ln I of the read-current form (cell.read_current) over the points xs (n, 2)
    and transistor currents cur (A), from several starts, each point's squared misfit times its
    weight (1 unless given). Parameters: per device ln b, V, ln n, a; then eta and kappa (0 to
    KAPPA_MAX, 1/V). Returns (read parameters, {"rms_pct", "max_pct", "points"} at the fit
    points)."""
    xs, cur = np.asarray(xs, float), np.asarray(cur, float)
    if xs.ndim != 2 or xs.shape[1] != 2 or cur.shape != (len(xs),) or len(xs) < 12:
        raise FitError("fit_read: need at least 12 points (x_RD, x_RA) with a current each")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(cur)) and np.all(cur > 0)):
        raise FitError("fit_read: points and currents must be finite, currents positive")
    w = np.ones(len(xs)) if weights is None else np.asarray(weights, float)
    if w.shape != (len(xs),) or not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise FitError("fit_read: need one positive finite weight a point")
    sw = np.sqrt(w)
    base = Params(corner, vdd, temp, {d: 1.0 for d in DEVICES}, {}, {}, {})
    base.sigma.update({d: sigma[d] for d in READ_DEVICES})
    ut = cell.thermal_voltage(temp)
    i0 = float(np.max(cur))
    lo = [-60.0, -1.0, math.log(0.6), 0.3] * 2 + [-1.0, 0.0]
    hi = [20.0, 2.0 * vdd, math.log(4.0), 5.0] * 2 + [2.0, KAPPA_MAX]

    def resid(theta):
        base.read = _read_params(theta)
        return sw * (np.log(cell.read_current(xs, base)) - np.log(cur))

    best = None
    device_starts = ((0.4, 0.4, 1.5, 1.3), (0.7, 0.4, 2.5, 1.3), (0.4, 0.7, 1.5, 2.0),
                     (0.7, 0.7, 2.5, 2.0))
    for (vd, va, ad, aa), kappa0 in itertools.product(device_starts, (0.5, 3.0)):
        theta0 = []
        for v0, a0, share in ((vd * vdd, ad, 3.0), (va * vdd, aa, 1.5)):
            lb = math.log(share * i0) - a0 * float(cell.log_softplus(
                np.array([v0 / (2 * 1.3 * ut)]))[0])
            theta0 += [lb, v0, math.log(1.3), a0]
        theta0 += [0.1, kappa0]
        r = optimize.least_squares(resid, theta0, bounds=(lo, hi), x_scale="jac", max_nfev=3000)
        if best is None or r.cost < best.cost:
            best = r
    base.read = _read_params(best.x)
    err = np.abs(cell.read_current(xs, base) / cur - 1) * 100
    return base.read, {"rms_pct": float(np.sqrt(np.mean(err ** 2))), "max_pct": float(np.max(err)),
                       "points": int(len(xs))}


# ---- 3. hold margin ---------------------------------------------------------------------------------

def hold_grid(reach):
    """The hold fit's points (n, 4) for a reach of `reach` sigma (module constants HOLD_*)."""
    r = float(reach)
    if not (math.isfinite(r) and r > 0):
        raise FitError(f"hold_grid: the reach {reach!r} is not a positive number of sigmas")
    pts = []
    for k in range(len(HOLD_DEVICES)):
        for t in HOLD_STEPS:
            x = np.zeros(len(HOLD_DEVICES))
            x[k] = t * r
            pts.append(x)
    rng = np.random.default_rng(HOLD_SEED)
    u = rng.standard_normal((HOLD_MIXED, len(HOLD_DEVICES)))
    u /= np.linalg.norm(u, axis=1, keepdims=True)
    pts += list(u * (r * rng.uniform(*HOLD_MIX_RANGE, HOLD_MIXED))[:, None])
    pts += list(rng.uniform(-HOLD_NEAR_SPREAD * r, HOLD_NEAR_SPREAD * r,
                            (HOLD_NEAR, len(HOLD_DEVICES))))
    return np.array(pts)


def probe_points():
    """The nominal cell, then each hold device alone at -HOLD_PROBE and +HOLD_PROBE sigma."""
    pts = [np.zeros(len(HOLD_DEVICES))]
    for k in range(len(HOLD_DEVICES)):
        for t in (-HOLD_PROBE, HOLD_PROBE):
            x = np.zeros(len(HOLD_DEVICES))
            x[k] = t
            pts.append(x)
    return np.array(pts)


def reach_from_probe(lobes):
    """The reach (sigma) from the lobes at probe_points(): for each lobe its nominal value over the
    norm of its slope (central differences), the smaller of the two, within HOLD_REACH. Refuses a
    nominal cell with a lobe closed, or lobes that do not move."""
    lobes = np.asarray(lobes, float)
    if lobes.shape != (1 + 2 * len(HOLD_DEVICES), 2) or not np.all(np.isfinite(lobes)):
        raise FitError("hold reach: need both lobes, finite, at the nominal cell and 8 probes")
    if np.any(lobes[0] <= 0):
        raise NoStateError(f"hold reach: the nominal cell has a lobe closed "
                           f"({', '.join(f'{v * 1e3:.2f}' for v in lobes[0])} mV): no state to "
                           "hold at this supply")
    reach = []
    for j in range(2):
        g = np.array([(lobes[2 + 2 * k, j] - lobes[1 + 2 * k, j]) / (2 * HOLD_PROBE)
                      for k in range(len(HOLD_DEVICES))])
        ng = float(np.linalg.norm(g))
        if not ng > 0:
            raise FitError("hold reach: a lobe does not move with the devices' shifts")
        reach.append(lobes[0, j] / ng)
    return float(np.clip(min(reach), *HOLD_REACH))


# In benches/model_hold.sp, XB carries the left inverter (PUL, PDL) and XA the right (PUR, PDR).
HOLD_INST = {"PUL": "xb", "PDL": "xb", "PUR": "xa", "PDR": "xa"}


def simulate_hold(c, xs, sigma, direction, name="model_hold", steps=HOLD_SWEEP):
    """Both lobes (V) of the butterfly at each point x = (x_PUL, x_PDL, x_PUR, x_PDR), signed
    (meas.snm.signed_lobes: negative where the lobe has closed), each curve swept in `steps` DC
    steps over the supply."""
    xs = np.asarray(xs, float).reshape(-1, 4)
    step = c.vdd / int(steps)
    ctl = []
    for i, x in enumerate(xs):
        for dev, xv in zip(HOLD_DEVICES, x):
            ctl.append(f"alter {device_path(HOLD_INST[dev], dev, c.devs, 'delvto')} = "
                       f"{direction[dev] * sigma[dev] * xv:.9e}")
        ctl += [f"dc VFA 0 {c.vdd:.6g} {step:.6g}", f"wrdata {name}_q_{i}.txt v(aqb)",
                f"dc VFB 0 {c.vdd:.6g} {step:.6g}", f"wrdata {name}_qb_{i}.txt v(bq)"]
    c.run("model_hold.sp", ctl, name)
    out = np.empty((len(xs), 2))
    for i in range(len(xs)):
        try:
            fq = read_curve(os.path.join(c.workdir, f"{name}_q_{i}.txt"))
            fqb = read_curve(os.path.join(c.workdir, f"{name}_qb_{i}.txt"))
            out[i] = signed_lobes(fq[:, 0], fq[:, 1], fqb[:, 0], fqb[:, 1])
        except CurveError as e:
            raise FitError(f"{name}: point {i} ({x_str(xs[i])}): {e}")
    return out


def hold_reach(c, sigma, direction, name="model_reach"):
    """The reach (sigma) at corner c, with the probe points and their lobes: (R, xs, lobes)."""
    xs = probe_points()
    lobes = simulate_hold(c, xs, sigma, direction, name)
    return reach_from_probe(lobes), xs, lobes


def x_str(x):
    return ", ".join(f"{v:+.2f}" for v in x)


def hold_design(xs, sigma):
    """The hold expression's columns at the points xs (n, 4): 1, u, u_k u_l (k <= l), u^3."""
    u = np.asarray(xs, float) * np.array([sigma[d] for d in HOLD_DEVICES])
    iu = np.triu_indices(len(HOLD_DEVICES))
    return np.hstack([np.ones((len(u), 1)), u, (u[:, :, None] * u[:, None, :])[:, iu[0], iu[1]],
                      u ** 3])


def fit_hold(xs, lobes, sigma, weights=None):
    """Each lobe M_j = m_j + sum_k g_jk u_k + sum_{k<=l} H_jkl u_k u_l + sum_k c_jk u_k^3,
    u_k = s_k x_k, by linear least squares over the points where lobe j is open (> 0), each
    point's squared misfit times its weight (1 unless given).
    Returns (hold parameters, {"rms_mv", "max_mv", "points", "closed"} at the fit points)."""
    xs, lobes = np.asarray(xs, float), np.asarray(lobes, float)
    if xs.ndim != 2 or xs.shape[1] != 4 or lobes.shape != (len(xs), 2) or len(xs) < 12:
        raise FitError("fit_hold: need at least 12 points of 4 shifts, with two lobes each")
    if not np.all(np.isfinite(lobes)) or not np.all(np.isfinite(xs)):
        raise FitError("fit_hold: a point or a lobe is not finite")
    w = np.ones(len(xs)) if weights is None else np.asarray(weights, float)
    if w.shape != (len(xs),) or not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise FitError("fit_hold: need one positive finite weight a point")
    a = hold_design(xs, sigma)
    iu = np.triu_indices(len(HOLD_DEVICES))
    hold, errs, closed = {}, [], 0
    for j, lobe in enumerate(cell.LOBES):
        keep = lobes[:, j] > 0
        closed += int(np.sum(~keep))
        if np.sum(keep) < 2 * a.shape[1]:
            raise FitError(f"fit_hold: lobe {lobe} is open at {int(np.sum(keep))} points, fewer "
                           f"than twice its {a.shape[1]} terms")
        sw = np.sqrt(w[keep])
        coef, *_ = np.linalg.lstsq(a[keep] * sw[:, None], lobes[keep, j] * sw, rcond=None)
        hmat = np.zeros((4, 4))
        hmat[iu] = coef[5:15]
        hmat = (hmat + hmat.T) / 2      # u^T H u with H symmetric
        hold[lobe] = {"m": float(coef[0]), "g": [float(v) for v in coef[1:5]],
                      "h": [[float(v) for v in row] for row in hmat],
                      "c": [float(v) for v in coef[15:19]]}
        errs.append(a[keep] @ coef - lobes[keep, j])
    errs = np.abs(np.concatenate(errs)) * 1e3
    return hold, {"rms_mv": float(np.sqrt(np.mean(errs ** 2))), "max_mv": float(np.max(errs)),
                  "points": int(len(xs)), "closed": closed}


# ---- 4. leakage ----------------------------------------------------------------------------------------

def simulate_leak(c, sigma, direction, name="model_leak"):
    """Idle current into VSS (A) of the cell storing 0: nominal, then each device alone at each
    LEAK_STEPS shift. Returns (nominal, {dev: array over LEAK_STEPS})."""
    ctl = ["op", "echo @@ nominal", "print i(vss) v(lq) v(lqb)"]
    for dev in DEVICES:
        path = device_path("xl", dev, c.devs, "delvto")
        for i, t in enumerate(LEAK_STEPS):
            ctl += [f"alter {path} = {direction[dev] * sigma[dev] * t:.9e}", "op",
                    f"echo @@ {dev} {i}", "print i(vss) v(lq) v(lqb)"]
        ctl.append(f"alter {path} = 0")
    blocks = parse_blocks(c.run("model_leak.sp", ctl, name), name)

    def point(tag):
        q, qb = value(blocks, tag, "v(lq)", name), value(blocks, tag, "v(lqb)", name)
        if q > 0.1 * c.vdd or qb < 0.9 * c.vdd:
            raise FitError(f"{name}: at {tag} the cell lost its state (Q {q:.3f} V, QB {qb:.3f} V)")
        # the current from the cell into VSS flows through VSS from + to -: i(vss) > 0
        return value(blocks, tag, "i(vss)", name)

    nominal = point("nominal")
    sweeps = {d: np.array([point(f"{d} {i}") for i in range(len(LEAK_STEPS))]) for d in DEVICES}
    if nominal <= 0:
        raise FitError(f"{name}: the idle current {nominal} A is not positive")
    return nominal, sweeps


def fit_leak(nominal, sweeps, sigma, temp):
    """Each device's term from its own sweep: with the rest held at nominal,
        I(x_k) = (I_nom - I0_k) + I0_k exp(-s_k x_k / (n_k U_T)).
    A device whose sweep moves the total by less than 0.5% over +-3 sigma gets I0_k = 0 (on, or
    no voltage across it). What no threshold moves (junction and gate current) is the fixed term,
    I_nom - sum_k I0_k (when the terms overshoot I_nom, they are scaled down to it instead).
    Returns (leak parameters, {"max_pct", "fixed_pct"}: the worst misfit at the fit points and
    the fixed term's share of I_nom)."""
    ut = cell.thermal_voltage(temp)
    steps = np.array(LEAK_STEPS)
    if not (math.isfinite(nominal) and nominal > 0):
        raise FitError(f"fit_leak: the nominal idle current {nominal!r} is not positive")
    i0s, ns, errs = [], [], []
    for dev in DEVICES:
        y = np.asarray(sweeps[dev], float)
        if y.shape != steps.shape or not np.all(np.isfinite(y)) or np.any(y <= 0):
            raise FitError(f"fit_leak: {dev}'s sweep needs {len(steps)} positive currents")
        if np.max(np.abs(y / nominal - 1)) < 5e-3:
            i0s.append(0.0)
            ns.append(1.0)
            continue

        def resid(p):
            i0, n = p
            return ((nominal - i0) + i0 * np.exp(-sigma[dev] * steps / (n * ut))) / y - 1

        r = optimize.least_squares(resid, [0.5 * nominal, 1.3], bounds=([0, 0.5], [nominal, 5]))
        i0s.append(float(r.x[0]))
        ns.append(float(r.x[1]))
        errs.append(np.max(np.abs(resid(r.x))) * 100)
    total = sum(i0s)
    if total > nominal:
        i0s = [v * nominal / total for v in i0s]
    fixed = max(0.0, nominal - sum(i0s))
    return {"i0": i0s, "n": ns, "fixed": fixed}, {"max_pct": float(max(errs) if errs else 0.0),
                                                  "fixed_pct": float(100 * fixed / nominal)}


# ---- the whole fit ---------------------------------------------------------------------------------

def fit_corner(c, parts=("read", "hold", "leak")):
    """Fit the model at corner c (a Corner): sigmas first, then each part named. Parts left out
    keep neutral parameters (read: none; hold: zero; leak: zero) and say so in meta."""
    sigma, direction, detail = measure_sigmas(c)
    p = Params(c.corner, c.vdd, c.temp, sigma, {}, {}, {}, meta={
        "direction": direction, "sigma_terms_v": detail, "parts": list(parts),
        "devices": c.devs})
    if "read" in parts:
        xs = read_grid()
        cur = simulate_read(c, xs, sigma, direction)
        keep = cur >= I_FLOOR
        p.read, p.meta["read_fit"] = fit_read(xs[keep], cur[keep], sigma, c.temp, c.vdd, c.corner)
        p.meta["read_points"] = {"x": xs[keep].tolist(), "i": cur[keep].tolist()}
        p.meta["read_fit"]["x_max"] = {d: float(np.max(xs[keep][:, j]))
                                       for j, d in enumerate(READ_DEVICES)}
        p.meta["read_fit"]["i_min_a"] = float(np.min(cur[keep]))
    else:
        p.read = {d: {"b": 1.0, "v": 0.0, "n": 1.0, "a": 1.0} for d in READ_DEVICES}
        p.read["eta"], p.read["kappa"] = 0.0, 0.0
    if "hold" in parts:
        reach, xp, lp = hold_reach(c, sigma, direction)
        xs = np.vstack([xp, hold_grid(reach)])
        lobes = np.vstack([lp, simulate_hold(c, xs[len(xp):], sigma, direction)])
        p.hold, p.meta["hold_fit"] = fit_hold(xs, lobes, sigma)
        p.meta["hold_fit"]["reach_sigma"] = reach
        p.meta["hold_points"] = {"x": xs.tolist(), "lobes": lobes.tolist()}
    else:
        p.hold = {lobe: {"m": 0.0, "g": [0.0] * 4, "h": [[0.0] * 4 for _ in range(4)], "c": [0.0] * 4}
                  for lobe in cell.LOBES}
    if "leak" in parts:
        nominal, sweeps = simulate_leak(c, sigma, direction)
        p.leak, p.meta["leak_fit"] = fit_leak(nominal, sweeps, sigma, c.temp)
        p.meta["leak_fit"]["nominal_a"] = nominal
    else:
        p.leak = {"i0": [0.0] * 8, "n": [1.0] * 8, "fixed": 0.0}
    return p.check()


def fit_from_env(parts=("read", "hold", "leak"), env=None):
    """The fit at the corner that signoff gives a command bench (SIGNOFF_DIR, _HEADER, _NETLIST,
    _CORNER, _VDD, _TEMP), in its run folder: what another model bench calls before it uses the
    model (each bench fits afresh; nothing is cached)."""
    return fit_corner(Corner.from_env(env), parts)
