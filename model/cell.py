"""The cell model of dactyl_bitcell (architecture section 6): one function a figure.

x holds each device's local shift in units of its own sigma: x_k = dVT_k / s_k, where s_k (volts)
is the threshold equivalent of the kit's four mismatch terms (delvto, factuo, w, l) for that
device at the corner (design review R7; model/fit.py measures it). A positive x_k raises the
device's threshold: it makes the device weaker. All figures are in SI units (A, V).

Device order, for every x of this module:
    DEVICES = (PUL, PDL, PUR, PDR, PGL, PGR, RD, RA)
    read_current: the columns [RD, RA]
    hold_lobes:   the columns [PUL, PDL, PUR, PDR]
    leakage:      all eight, in DEVICES order

The figures (each function's docstring gives its equation):
    read current   I = 1 / (1/I_RD + 1/I_RA),
                   I_k = b_k [ln(1 + exp((V_k - u_k) / (2 n_k U_T)))]^a_k,
                   u_RA = s_RA x_RA,  u_RD = s_RD x_RD + eta g(u_RA),
                   g(u) = (2 / kappa) ln((1 + exp(kappa u)) / 2)   (g(u) = u at kappa = 0)
    hold margin    M_j = m_j + g_j . u + u^T H_j u + c_j . u^3 (u_k = rho_j s_k x_k) for each lobe j,
                   the margin the smaller lobe (rho_j = 1 but where the lobe was refitted along
                   its most likely failure point, model/check.py)
    leakage        I_leak = I_fixed + sum_k I0_k exp(-s_k x_k / (n_k U_T))

Any input or output that is not finite raises ValueError: never a pass, a fail or a zero.
"""
import dataclasses
import json
import math

import numpy as np

DEVICES = ("PUL", "PDL", "PUR", "PDR", "PGL", "PGR", "RD", "RA")
READ_DEVICES = ("RD", "RA")
HOLD_DEVICES = ("PUL", "PDL", "PUR", "PDR")
LOBES = ("q0", "q1")          # q0: Q = 0 held (upper-left lobe), q1: Q = 1 held (lower-right)

K_OVER_Q = 8.617333262e-5     # Boltzmann's constant over the electron charge, V/K


def thermal_voltage(temp_c):
    """U_T = k T / q at temp_c degrees Celsius, in volts."""
    t = float(temp_c)
    if not math.isfinite(t) or t <= -273.15:
        raise ValueError(f"thermal_voltage: temperature {temp_c!r} C is not a physical temperature")
    return K_OVER_Q * (t + 273.15)


@dataclasses.dataclass
class Params:
    """The model's parameters at one corner, as model/fit.py fits them.

    corner, vdd (V), temp (C): where they were fitted.
    sigma:  {device: s_k in volts}, all eight DEVICES.
    read:   {"RD": {"b", "v", "n", "a"}, "RA": {...}, "eta": plain, "kappa": 1/V}: b_k in A, V_k
            in V, n_k, a_k and eta (RD's coupling to RA's shift through the middle node) plain,
            kappa (>= 0) how fast that coupling fades as RA gets stronger.
    hold:   {"q0": {"m", "g", "h", "c"}, "q1": {...}}: m in V, g (4 values, V/V), h (4 x 4,
            symmetric, 1/V) and c (4 values, 1/V^2) over HOLD_DEVICES; optional "rho" (plain,
            positive, 1 when absent): the lobe's radial factor, set where the lobe was refitted
            along its most likely failure point (model/check.py).
    leak:   {"i0": 8 values in A, "n": 8 values, DEVICES order; "fixed": A}.
    meta:   what the fit records beside (ranges, fit errors, runs); not used by the figures.
    """
    corner: str
    vdd: float
    temp: float
    sigma: dict
    read: dict
    hold: dict
    leak: dict
    meta: dict = dataclasses.field(default_factory=dict)

    @property
    def ut(self):
        return thermal_voltage(self.temp)

    def check(self):
        """Refuse parameters that are missing or not finite (ValueError)."""
        self.check_read()
        self.check_hold()
        self.check_leak()
        return self

    def check_sigma(self, devices=DEVICES):
        _num(self.vdd, "vdd")
        thermal_voltage(_num(self.temp, "temp"))
        for d in devices:
            if d not in self.sigma:
                raise ValueError(f"model parameters: no sigma for device {d}")
            if _num(self.sigma[d], f"sigma[{d}]") <= 0:
                raise ValueError(f"model parameters: sigma[{d}] must be positive")

    def check_read(self):
        self.check_sigma(READ_DEVICES)
        for d in READ_DEVICES:
            if d not in self.read:
                raise ValueError(f"model parameters: no read-current parameters for {d}")
            for key in ("b", "v", "n", "a"):
                if key not in self.read[d]:
                    raise ValueError(f"model parameters: read[{d}] has no {key}")
                _num(self.read[d][key], f"read[{d}][{key}]")
            if self.read[d]["b"] <= 0 or self.read[d]["n"] <= 0 or self.read[d]["a"] <= 0:
                raise ValueError(f"model parameters: read[{d}] needs b, n and a positive")
        _num(self.read.get("eta"), "read[eta]")
        if _num(self.read.get("kappa"), "read[kappa]") < 0:
            raise ValueError("model parameters: read[kappa] must be >= 0")

    def check_hold(self):
        self.check_sigma(HOLD_DEVICES)
        for lobe in LOBES:
            if lobe not in self.hold:
                raise ValueError(f"model parameters: no hold lobe {lobe}")
            _num(self.hold[lobe].get("m"), f"hold[{lobe}][m]")
            nh = len(HOLD_DEVICES)
            for key, shape in (("g", (nh,)), ("h", (nh, nh)), ("c", (nh,))):
                try:
                    arr = np.asarray(self.hold[lobe].get(key), dtype=float)
                except (TypeError, ValueError):
                    raise ValueError(f"model parameters: hold[{lobe}][{key}] is not numeric")
                if arr.shape != shape:
                    raise ValueError(f"model parameters: hold[{lobe}][{key}] needs shape {shape}")
                if not np.all(np.isfinite(arr)):
                    raise ValueError(f"model parameters: hold[{lobe}][{key}] is not finite")
            if _num(self.hold[lobe].get("rho", 1.0), f"hold[{lobe}][rho]") <= 0:
                raise ValueError(f"model parameters: hold[{lobe}][rho] must be positive")

    def check_leak(self):
        self.check_sigma(DEVICES)
        if _num(self.leak.get("fixed"), "leak[fixed]") < 0:
            raise ValueError("model parameters: leak fixed must be >= 0")
        for key in ("i0", "n"):
            vals = self.leak.get(key)
            if vals is None or len(vals) != len(DEVICES):
                raise ValueError(f"model parameters: leak[{key}] needs {len(DEVICES)} values")
            for i, v in enumerate(vals):
                _num(v, f"leak[{key}][{i}]")
        if any(v < 0 for v in self.leak["i0"]) or any(v <= 0 for v in self.leak["n"]):
            raise ValueError("model parameters: leak i0 must be >= 0 and n > 0")

    def s(self, devices):
        """The sigmas (V) of the named devices, as an array in that order."""
        return np.array([float(self.sigma[d]) for d in devices])

    def save(self, path):
        """Write the parameters to a JSON file."""
        self.check()
        with open(path, "w") as f:
            json.dump(dataclasses.asdict(self), f, indent=1, sort_keys=True)
            f.write("\n")

    @classmethod
    def load(cls, path):
        """Read parameters from a JSON file that save() wrote; refuse garbled or missing ones."""
        try:
            with open(path) as f:
                d = json.load(f)
        except FileNotFoundError:
            raise ValueError(f"model parameters: no file {path}")
        except json.JSONDecodeError as e:
            raise ValueError(f"model parameters: {path} is not JSON: {e}")
        names = {f.name for f in dataclasses.fields(cls)}
        missing = names - set(d) - {"meta"}
        if missing:
            raise ValueError(f"model parameters: {path} lacks {sorted(missing)}")
        return cls(**{k: v for k, v in d.items() if k in names}).check()


def _num(v, what):
    try:
        f = float(v)
    except (TypeError, ValueError):
        raise ValueError(f"model parameters: {what} is not a number: {v!r}")
    if not math.isfinite(f):
        raise ValueError(f"model parameters: {what} is not finite: {v!r}")
    return f


def _points(x, ncols, what):
    """x as an (n, ncols) float array, every value finite; else ValueError."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: x is not numeric")
    if a.ndim != 2 or a.shape[1] != ncols:
        raise ValueError(f"{what}: x must have shape (n, {ncols}), got {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: x holds a non-finite value (NaN or inf)")
    return a


def _finite(y, what):
    if not np.all(np.isfinite(y)):
        raise ValueError(f"{what}: the model gave a non-finite value; parameters out of range?")
    return y


def log_softplus(z):
    """ln(ln(1 + exp(z))), finite for every finite z (for z < -30, ln(1 + e^z) = e^z to 1e-13)."""
    z = np.asarray(z, dtype=float)
    out = np.empty_like(z)
    low = z < -30.0
    out[low] = z[low]
    out[~low] = np.log(np.logaddexp(0.0, z[~low]))
    return out


def log_device_current(u, b, v, n, a, ut):
    """ln I_k for a threshold shift u = s_k x_k (V):
        I_k = b [ln(1 + exp((V - u) / (2 n U_T)))]^a
    Above threshold (V - u >> 2 n U_T) I_k = b ((V - u) / (2 n U_T))^a, an alpha-power law;
    below it I_k = b exp(a (V - u) / (2 n U_T)), subthreshold with slope 2 n U_T / a: finite
    through threshold and beyond (design review R6).
    """
    return math.log(b) + a * log_softplus((v - np.asarray(u, dtype=float)) / (2.0 * n * ut))


def coupling(u, kappa):
    """RD's share of RA's threshold shift u (V), before eta: the soft-plus
        g(u) = (2 / kappa) ln((1 + exp(kappa u)) / 2),   g(0) = 0,
        dg/du = 2 / (1 + exp(-kappa u)):  1 at u = 0, toward 0 as RA gets far stronger (u < 0),
                                          toward 2 as RA gets far weaker (u > 0),
    and g(u) = u at kappa = 0 (for |kappa u| < 1e-4 the series u (1 + kappa u / 4), within 1e-13
    of g)."""
    u = np.asarray(u, dtype=float)
    z = float(kappa) * u
    small = np.abs(z) < 1e-4
    zs = np.where(small, 1.0, z)
    return u * np.where(small, 1.0 + z / 4.0, 2.0 * (np.logaddexp(0.0, zs) - math.log(2.0)) / zs)


def read_current(x, p):
    """Read current (A) of the stack RD (gate QB) under RA (gate RWL), RBL at VDD.

    x: shape (n, 2), columns [RD, RA]. Each device's threshold shift u_k, in volts:
        u_RA = s_RA x_RA
        u_RD = s_RD x_RD + eta g(u_RA),   g(u) = (2 / kappa) ln((1 + exp(kappa u)) / 2)
    (the two share the middle node: a weaker RA leaves it lower and RD with less drain voltage,
    so that RD acts weaker too, and a stronger RA lifts it, until it meets RBL and rises no more:
    g's slope is 1 at the nominal point and falls to 0 as RA gets far stronger; eta and kappa are
    fitted, docs/design-notes.md, Cell model), then
        I_k = b_k [ln(1 + exp((V_k - u_k) / (2 n_k U_T)))]^a_k
        I   = 1 / (1/I_RD + 1/I_RA)
    evaluated in logs, so that I stays finite however far out x lies (positive down to the
    smallest double, about 1e-308 A, below which it reads 0).
    """
    x = _points(x, 2, "read_current")
    p.check_read()
    s = p.s(READ_DEVICES)
    u_ra = s[1] * x[:, 1]
    u = {"RD": s[0] * x[:, 0] + float(p.read["eta"]) * coupling(u_ra, p.read["kappa"]), "RA": u_ra}
    logs = []
    for d in READ_DEVICES:
        r = p.read[d]
        logs.append(log_device_current(u[d], r["b"], r["v"], r["n"], r["a"], p.ut))
    # 1 / (1/I_RD + 1/I_RA) = exp(-ln(exp(-ln I_RD) + exp(-ln I_RA)))
    return _finite(np.exp(-np.logaddexp(-logs[0], -logs[1])), "read_current")


def hold_lobes(x, p):
    """Each lobe's hold margin (V): the side of the largest square in that lobe of the butterfly.

    x: shape (n, 4), columns [PUL, PDL, PUR, PDR]. With u_k = rho_j s_k x_k, for lobe j in
    (q0, q1),
        M_j = m_j + sum_k g_jk u_k + sum_k sum_l H_jkl u_k u_l + sum_k c_jk u_k^3
    (H_j symmetric: the quadratic with each device's own cubic term, fitted out to where the
    lobes near zero; rho_j, 1 unless given, moves the lobe's failure boundary along every ray from
    the origin by the factor 1 / rho_j, keeping its shape).
    q0 is the lobe with Q = 0 held (upper left in the plane Q, QB), q1 with Q = 1 held.
    Returns shape (n, 2), columns [q0, q1]. A lobe at or below 0 has lost that state.
    """
    x = _points(x, 4, "hold_lobes")
    p.check_hold()
    out = np.empty((x.shape[0], 2))
    for j, lobe in enumerate(LOBES):
        h = p.hold[lobe]
        u = x * p.s(HOLD_DEVICES) * float(h.get("rho", 1.0))
        hm = np.asarray(h["h"], float)
        with np.errstate(over="ignore", invalid="ignore"):     # refused just below
            out[:, j] = float(h["m"]) + u @ np.asarray(h["g"], float) + \
                np.einsum("nk,kl,nl->n", u, hm, u) + u ** 3 @ np.asarray(h["c"], float)
    return _finite(out, "hold_lobes")


def hold_margin(x, p):
    """Hold margin (V): the smaller lobe, min(M_q0, M_q1). x: shape (n, 4) as hold_lobes."""
    return np.min(hold_lobes(x, p), axis=1)


def leakage(x, p):
    """Idle leakage (A) of the cell storing 0 (Q = 0, QB = VDD), word lines low, WBL, WBLB, RBL
    at VDD: the current into VSS.

    x: shape (n, 8), columns in DEVICES order (PUL, PDL, PUR, PDR, PGL, PGR, RD, RA).
        I_leak = I_fixed + sum_k I0_k exp(-s_k x_k / (n_k U_T))
    A device that is on or has no voltage across it in this state has I0_k = 0; I_fixed is the
    current that no threshold shift moves (junctions and gates), from the fit.
    """
    x = _points(x, 8, "leakage")
    p.check_leak()
    s = p.s(DEVICES)
    i0 = np.asarray(p.leak["i0"], float)
    n = np.asarray(p.leak["n"], float)
    expo = -(x * s) / (n * p.ut)
    if np.any(expo > 700):
        raise ValueError("leakage: a shift so far negative that exp() overflows")
    return _finite(float(p.leak["fixed"]) + np.exp(expo) @ i0, "leakage")
