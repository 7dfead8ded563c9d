"""model/fit.py: the kit's mismatch constants and the cell's devices as read, the threshold
equivalent against a worked linear device, each fit recovering parameters it was made from, and
missing or garbled ngspice output refused (tests/cases/model_*.log, by tests/cases/model_make.py).
No ngspice run here: the model bench runs the real decks."""
import math
import os
import re
import shutil

import numpy as np
import pytest

from model import cell, fit
from model.cell import DEVICES, Params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BITCELL = os.path.join(ROOT, "cells", "dactyl_bitcell.sp")


def corner(tmp_path, netlist=BITCELL):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    return fit.Corner(str(tmp_path), str(header), netlist, "tt", 1.2, 27.0)


# ---- the kit and the cell ------------------------------------------------------------------------

def test_kit_mismatch_values():
    mm = fit.kit_mismatch()
    assert mm["nmos"] == {"delvto": 0.0039, "factuo": 0.005, "w": 4e-9, "l": 2e-9}
    assert mm["pmos"] == {"delvto": 0.0022, "factuo": 0.0033, "w": 4e-9, "l": 2e-9}


def test_kit_mismatch_garbled(tmp_path):
    base = tmp_path / fit.KIT_MODELS
    base.mkdir(parents=True)
    (base / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(fit.FitError, match="lacks"):
        fit.kit_mismatch(str(tmp_path))
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.kit_mismatch(str(tmp_path / "nokit"))


def test_cell_devices_and_term_sigmas():
    devs = fit.cell_devices(BITCELL)
    assert devs["RD"] == {"type": "nmos", "w": pytest.approx(0.60e-6), "l": pytest.approx(0.13e-6)}
    assert devs["PUL"]["type"] == "pmos"
    ts = fit.term_sigmas(devs["RD"], fit.kit_mismatch())
    # 3.9 mV um / sqrt(0.60 * 0.13 um2) = 13.964 mV; factuo 0.005 / 0.27928 = 1.790%
    assert ts["delvto"] == pytest.approx(13.964e-3, rel=1e-4)
    assert ts["factuo"] == pytest.approx(0.017903, rel=1e-4)
    assert ts["w"] == 4e-9 and ts["l"] == 2e-9


def test_cell_devices_missing_device(tmp_path):
    text = open(BITCELL).read()
    bad = tmp_path / "cells.spice"
    bad.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("XRA")))
    with pytest.raises(fit.FitError, match="expects"):
        fit.cell_devices(str(bad))
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.cell_devices(str(tmp_path / "none.spice"))


# ---- ngspice output ------------------------------------------------------------------------------

def test_parse_blocks_and_values():
    text = open(os.path.join(CASES, "model_iread_ok.log")).read()
    b = fit.parse_blocks(text, "t")
    assert b["r1"]["i(vrbl)"] == -1.57e-05
    with pytest.raises(fit.FitError, match="no value of i\\(vrbl\\) at point 'r5'"):
        fit.value(b, "r5", "i(vrbl)", "t")
    with pytest.raises(fit.FitError, match="twice"):
        fit.parse_blocks("@@ a\nx = 1\n@@ a\nx = 2\n", "t")


def canned(case):
    text = open(os.path.join(CASES, case)).read()
    return lambda template, control, name: text


def test_simulate_read_from_output(tmp_path, monkeypatch):
    c = corner(tmp_path)
    monkeypatch.setattr(c, "run", canned("model_iread_ok.log"))
    sig = {d: 0.01 for d in DEVICES}
    cur = fit.simulate_read(c, np.zeros((3, 2)), sig, {d: 1 for d in DEVICES})
    assert cur == pytest.approx([20.446e-6, 15.7e-6, 26.2e-6])


@pytest.mark.parametrize("case,msg", [("model_iread_nan.log", "not finite"),
                                      ("model_iread_short.log", "no value of i\\(vrbl\\) at point 'r2'")])
def test_simulate_read_garbled_output(tmp_path, monkeypatch, case, msg):
    c = corner(tmp_path)
    monkeypatch.setattr(c, "run", canned(case))
    sig = {d: 0.01 for d in DEVICES}
    with pytest.raises(fit.FitError, match=msg):
        fit.simulate_read(c, np.zeros((3, 2)), sig, {d: 1 for d in DEVICES})


def test_simulate_hold_missing_curve_file(tmp_path, monkeypatch):
    c = corner(tmp_path)
    monkeypatch.setattr(c, "run", lambda template, control, name: "")
    sig = {d: 0.01 for d in DEVICES}
    with pytest.raises(fit.FitError, match="missing curve file"):
        fit.simulate_hold(c, np.zeros((1, 4)), sig, {d: 1 for d in DEVICES})


def test_run_deck_reports_ngspice_failure(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.run_deck("* broken\nV1 a 0 1\nM1 a a 0 0 nokit_nmos\n.control\nop\n.endc\n.end\n",
                     "broken", str(tmp_path))


def test_corner_from_env_refuses_missing(tmp_path):
    with pytest.raises(fit.FitError, match="not run by signoff"):
        fit.Corner.from_env({"SIGNOFF_DIR": str(tmp_path)})
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h"),
           "SIGNOFF_NETLIST": BITCELL, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_TEMP": "27"}
    with pytest.raises(fit.FitError, match="no header"):
        fit.Corner.from_env(env)


# ---- the threshold equivalent --------------------------------------------------------------------

# A made-up linear device for the fake simulator: I = I0 (1 - 10 dvt + 0.8 (factuo - 1)
# + 2e6 (w - w0) - 1e6 (l - l0)) (delvto in V, w and l in m), on every device.
K = {"delvto": -10.0, "factuo": 0.8, "w": 2e6, "l": -1e6}


def fake_sens(c):
    devs = c.devs

    def run(template, control, name):
        state = {}
        out = []
        for line in control:
            m = re.match(r"alter @n\.(\w+)\.x(\w+)\.nsg13_lv_\w+\[(\w+)\] = (\S+)", line)
            if m:
                state[(m.group(2).upper(), m.group(3))] = float(m.group(4))
            elif line.startswith("echo "):
                out.append(line[5:])
            elif line.startswith("print "):
                for src in line.split()[1:]:
                    s = src[2:-1]
                    i = 1e-6
                    for (dev, term), v in state.items():
                        if fit.SENS_BIAS[dev][1] != s:
                            continue
                        nom = {"delvto": 0.0, "factuo": 1.0, "w": devs[dev]["w"],
                               "l": devs[dev]["l"]}[term]
                        i += 1e-6 * K[term] * (v - nom)
                    out.append(f"{src} = {-i:.12e}")
        return "\n".join(out)
    return run


def test_measure_sigmas_known(tmp_path, monkeypatch):
    c = corner(tmp_path)
    monkeypatch.setattr(c, "run", fake_sens(c))
    sigma, direction, detail = fit.measure_sigmas(c)
    mm = fit.kit_mismatch()
    for dev in DEVICES:
        ts = fit.term_sigmas(c.devs[dev], mm)
        want = math.sqrt(ts["delvto"] ** 2 + (ts["factuo"] * 0.8 / 10) ** 2 +
                         (4e-9 * 2e6 / 10) ** 2 + (2e-9 * 1e6 / 10) ** 2)
        assert sigma[dev] == pytest.approx(want, rel=1e-6), dev
        assert direction[dev] == 1, dev          # a higher delvto lowers |I|
    # RD: 13.964 mV, factuo 1.790% -> 1.432 mV, w 0.8 mV, l 0.2 mV: 14.06 mV
    assert sigma["RD"] == pytest.approx(14.062e-3, rel=1e-3)


def test_measure_sigmas_sign_flipped(tmp_path, monkeypatch):
    """A device whose current rises with delvto is weakened by a negative delvto."""
    c = corner(tmp_path)
    run = fake_sens(c)

    def flipped(template, control, name):
        return run(template, [ln.replace("[delvto] = ", "[delvto] = -") .replace("= --", "= ")
                              for ln in control], name)
    monkeypatch.setattr(c, "run", flipped)
    _, direction, _ = fit.measure_sigmas(c)
    assert all(direction[d] == -1 for d in DEVICES)


# ---- the fits ------------------------------------------------------------------------------------

def made_params():
    sigma = {d: 0.02 for d in DEVICES}
    sigma.update({"RD": 0.015, "RA": 0.019})
    read = {"RD": {"b": 2e-6, "v": 0.35, "n": 1.6, "a": 1.8},
            "RA": {"b": 1e-6, "v": 0.30, "n": 1.3, "a": 2.2}, "eta": 0.05,
            "kappa": 3.0}
    hold = {"q0": {"m": 0.41, "g": [0.3, -0.3, -0.15, 0.22],
                   "h": [[-0.5, 0.1, 0, 0], [0.1, -0.7, 0, 0.2], [0, 0, -0.6, 0], [0, 0.2, 0, -0.8]],
                   "c": [0.1, -1.5, 0.0, 0.7]},
            "q1": {"m": 0.42, "g": [-0.14, 0.23, 0.33, -0.3],
                   "h": [[-0.6, 0, 0, 0], [0, -0.8, 0, 0], [0, 0, -0.7, 0.1], [0, 0, 0.1, -0.7]],
                   "c": [0.0, 0.9, -0.2, -1.1]}}
    leak = {"i0": [1e-10, 0, 0, 2e-10, 3e-11, 0, 0, 4e-10], "n": [1.2, 1, 1, 1.3, 1.4, 1, 1, 1.5],
            "fixed": 5e-11}
    return Params("ss", 0.9, -40.0, sigma, read, hold, leak).check()


def test_fit_read_recovers_its_model():
    p = made_params()
    xs = fit.read_grid()
    cur = cell.read_current(xs, p)
    keep = cur >= fit.I_FLOOR
    read, st = fit.fit_read(xs[keep], cur[keep], p.sigma, p.temp, p.vdd)
    assert st["max_pct"] < 0.5
    assert read["eta"] == pytest.approx(0.05, rel=1e-3)
    assert read["kappa"] == pytest.approx(3.0, rel=1e-3)
    q = Params(p.corner, p.vdd, p.temp, p.sigma, read, p.hold, p.leak)
    # (20, -15): RD weaker, RA stronger, where kappa = 3 moves I by 4.7% from the linear coupling
    held = np.array([[0.0, 0.0], [3.0, 3.0], [-3.0, -3.0], [1.0, 8.0], [20.0, -15.0]])
    assert cell.read_current(held, q) == pytest.approx(cell.read_current(held, p), rel=5e-3)


def test_fit_read_refuses_garbled():
    with pytest.raises(fit.FitError):
        fit.fit_read(np.zeros((5, 2)), np.ones(5), {"RD": 0.01, "RA": 0.01}, 27, 1.2)
    xs = fit.read_grid()[:20]
    cur = np.full(20, 1e-5)
    cur[3] = np.nan
    with pytest.raises(fit.FitError, match="finite"):
        fit.fit_read(xs, cur, {"RD": 0.01, "RA": 0.01}, 27, 1.2)


def test_fit_hold_recovers_its_model():
    p = made_params()
    xs = fit.hold_grid(6.0)
    lobes = cell.hold_lobes(xs, p)
    assert np.all(lobes > 0)             # every point open: none left out
    hold, st = fit.fit_hold(xs, lobes, p.sigma)
    assert st["max_mv"] < 1e-6
    for lobe in cell.LOBES:
        assert hold[lobe]["m"] == pytest.approx(p.hold[lobe]["m"], abs=1e-9)
        assert np.allclose(hold[lobe]["g"], p.hold[lobe]["g"], atol=1e-7)
        assert np.allclose(hold[lobe]["h"], p.hold[lobe]["h"], atol=1e-5)
        assert np.allclose(hold[lobe]["c"], p.hold[lobe]["c"], atol=1e-4)
    with pytest.raises(fit.FitError, match="not finite"):
        bad = lobes.copy()
        bad[2, 1] = np.nan
        fit.fit_hold(xs, bad, p.sigma)


def test_fit_leak_recovers_its_model():
    p = made_params()
    nominal = float(cell.leakage(np.zeros((1, 8)), p)[0])
    sweeps = {}
    for k, d in enumerate(DEVICES):
        x = np.zeros((len(fit.LEAK_STEPS), 8))
        x[:, k] = fit.LEAK_STEPS
        sweeps[d] = cell.leakage(x, p)
    leak, st = fit.fit_leak(nominal, sweeps, p.sigma, p.temp)
    assert st["max_pct"] < 0.01
    assert leak["i0"] == pytest.approx(p.leak["i0"], rel=1e-3, abs=1e-15)
    assert leak["fixed"] == pytest.approx(5e-11, rel=1e-3)
    sweeps["RA"] = sweeps["RA"][:2]
    with pytest.raises(fit.FitError, match="RA"):
        fit.fit_leak(nominal, sweeps, p.sigma, p.temp)


def test_read_grid_leaves_out_the_held_out_points():
    xs = fit.read_grid()
    for x in ([0, 0], [3, 3], [-3, -3]):
        assert np.min(np.max(np.abs(xs - np.array(x)), axis=1)) > 0.1


def test_read_grid_reaches_the_opposed_quadrants():
    xs = fit.read_grid()
    # RD weaker with RA stronger, out to 45 sigma each way (ff's far point turned by -40 degrees
    # lies at about (34, -27)), and RD stronger with RA weaker
    assert np.any((xs[:, 0] >= 45) & (xs[:, 1] <= -45))
    assert np.any((xs[:, 0] >= 45) & (xs[:, 1] <= -20) & (xs[:, 1] > -30))
    assert np.any((xs[:, 0] <= -45) & (xs[:, 1] >= 20))


# ---- the hold fit's reach, closed lobes, weights and the supply ---------------------------------

def test_hold_grid_scales_with_the_reach():
    a, b = fit.hold_grid(10.0), fit.hold_grid(30.0)
    assert a.shape == b.shape == (4 * len(fit.HOLD_STEPS) + fit.HOLD_MIXED + fit.HOLD_NEAR, 4)
    assert np.allclose(b, 3 * a)                  # the same seed: the same points, scaled
    axis = a[:4 * len(fit.HOLD_STEPS)]
    assert np.max(np.abs(axis)) == pytest.approx(10.0)
    mixed = np.linalg.norm(a[4 * len(fit.HOLD_STEPS):][:fit.HOLD_MIXED], axis=1)
    assert np.all((mixed >= 3.0 - 1e-9) & (mixed <= 10.0 + 1e-9))
    with pytest.raises(fit.FitError, match="reach"):
        fit.hold_grid(float("nan"))


def test_reach_from_probe_known():
    # lobes linear in x: q0 = 0.1 - 0.003 x_PDL + 0.004 x_PUL (slope norm 5 mV / sigma: reach 20),
    # q1 = 0.12 - 0.012 x_PDR (10 sigma): the smaller, 10
    xs = fit.probe_points()
    lobes = np.column_stack([0.1 - 0.003 * xs[:, 1] + 0.004 * xs[:, 0], 0.12 - 0.012 * xs[:, 3]])
    assert fit.reach_from_probe(lobes) == pytest.approx(10.0)
    lobes[0, 1] = -0.001                          # the nominal cell lost a state
    with pytest.raises(fit.NoStateError, match="no state"):
        fit.reach_from_probe(lobes)
    with pytest.raises(fit.FitError, match="8 probes"):
        fit.reach_from_probe(lobes[:5])


def test_fit_hold_leaves_closed_lobes_out_and_weighs():
    p = made_params()
    xs = fit.hold_grid(6.0)
    lobes = cell.hold_lobes(xs, p)
    bad = lobes.copy()
    bad[:10, 0] = -0.2                            # closed: a jump, no margin; must not be fitted
    hold, st = fit.fit_hold(xs, bad, p.sigma)
    assert st["closed"] == 10
    assert hold["q0"]["m"] == pytest.approx(p.hold["q0"]["m"], abs=1e-9)
    # a wrong point with a tiny weight barely moves the fit; with weight 1 it does
    wrong = lobes.copy()
    wrong[50, 1] += 0.05
    w = np.ones(len(xs))
    w[50] = 1e-9
    assert fit.fit_hold(xs, wrong, p.sigma, w)[0]["q1"]["m"] == pytest.approx(0.42, abs=1e-6)
    assert abs(fit.fit_hold(xs, wrong, p.sigma)[0]["q1"]["m"] - 0.42) > 1e-4
    with pytest.raises(fit.FitError, match="weight"):
        fit.fit_hold(xs, lobes, p.sigma, np.zeros(len(xs)))
    few = lobes.copy()
    few[:-20, 0] = -0.1
    with pytest.raises(fit.FitError, match="open at 20 points"):
        fit.fit_hold(xs, few, p.sigma)


def test_fit_read_weights():
    p = made_params()
    xs = fit.read_grid()
    cur = cell.read_current(xs, p)
    keep = cur >= fit.I_FLOOR
    with pytest.raises(fit.FitError, match="weight"):
        fit.fit_read(xs[keep], cur[keep], p.sigma, p.temp, p.vdd, weights=-np.ones(keep.sum()))


def test_corner_at_another_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp -40\n.param vdd=0.9\n.param other=1\n")
    c = fit.Corner(str(tmp_path), str(header), BITCELL, "ss", 0.9, -40.0)
    d = c.at_vdd(0.3)
    assert d.vdd == 0.3 and d.temp == -40.0 and d.corner == "ss" and d.netlist == BITCELL
    text = open(d.header).read()
    assert ".param vdd=0.3\n" in text and ".param vdd=0.9" not in text and ".param other=1" in text
    assert os.path.dirname(d.header) == d.workdir == str(tmp_path / "vdd_0.300")
    header.write_text("* no supply here\n")
    with pytest.raises(fit.FitError, match="param vdd"):
        c.at_vdd(0.3)
    with pytest.raises(fit.FitError, match="positive"):
        c.at_vdd(-0.3)


def test_simulate_hold_signed_and_its_sweep(tmp_path, monkeypatch):
    # a canned butterfly: the left inverter stuck high (a pull-down that no longer pulls down):
    # lobe q0 closed, negative, with no error; q1 open. The sweep's step follows the supply.
    c = corner(tmp_path)
    seen = []
    v = np.linspace(0, 1.2, 121)
    f = 0.6 * (1 - np.tanh((v - 0.6) / 0.05))       # QB(Q): a good inverter
    g = 1.2 - 0.05 * v / 1.2                        # Q(QB): stuck near VDD

    def run(template, control, name):
        seen.extend(control)
        np.savetxt(tmp_path / f"{name}_q_0.txt", np.column_stack([v, f]))
        np.savetxt(tmp_path / f"{name}_qb_0.txt", np.column_stack([v, g]))
        return ""
    monkeypatch.setattr(c, "run", run)
    sig = {d: 0.01 for d in DEVICES}
    lobes = fit.simulate_hold(c, np.zeros((1, 4)), sig, {d: 1 for d in DEVICES}, steps=400)
    assert lobes[0, 0] < 0 < lobes[0, 1]
    assert "dc VFA 0 1.2 0.003" in seen
