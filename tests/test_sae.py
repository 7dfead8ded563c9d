"""model/sae.py on synthetic waveforms, canned ngspice output and stand-ins for the transistors."""
import math
import os
import re

import numpy as np
import pytest

from meas.waves import WaveError, read_wrdata
from model import check, fit, sae
from waveio import write

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
D = len(sae.DIMS)
K = {n: k for k, n in enumerate(sae.NAMES)}


# ---- the margin on synthetic waveforms ---------------------------------------------------------

def ramp(t, t50, width, lo, hi):
    """lo to hi, linear over `width` ns with its midpoint at t50 ns (t in s)."""
    return np.interp(t * 1e9, [t50 - width / 2, t50 + width / 2], [lo, hi])


def waves(t_so=1.85, t_qlen=2.45, vdd=0.9, t_rclk=2.0, end=6.0, rclk_fall=None, so=True,
          so_width=0.4, drop=()):
    """A read's waveforms: RCLK rising through VDD/2 at t_rclk ns (and falling at rclk_fall), SO
    rising and QLEN falling through VDD/2 t_so and t_qlen ns after it."""
    t = np.arange(0.0, end + 1e-9, 0.002) * 1e-9
    rclk = ramp(t, t_rclk, 0.1, 0.0, vdd)
    if rclk_fall is not None:
        rclk = np.minimum(rclk, ramp(t, rclk_fall, 0.1, vdd, 0.0))
    w = {"time": t, "v(rclk)": rclk,
         "v(xsa.so)": ramp(t, t_rclk + t_so, so_width, 0.0, vdd) if so else np.zeros_like(t),
         "v(qlen)": ramp(t, t_rclk + t_qlen, 0.1, vdd, 0.0), "v(vdd)": np.full_like(t, vdd)}
    for k in drop:
        del w[k]
    return w


def test_margin_known_answer():
    m = sae.margin_from_waves(waves(t_so=1.85, t_qlen=2.45))
    assert m.so_rose
    assert m.m == pytest.approx(0.60, abs=1e-6)
    assert m.t_so == pytest.approx(1.85, abs=1e-6)
    assert m.t_qlen == pytest.approx(2.45, abs=1e-6)
    assert m.t_end == pytest.approx(4.0, abs=1e-6)


def test_margin_swapped_edges_fail():
    m = sae.margin_from_waves(waves(t_so=2.45, t_qlen=1.85))
    assert m.so_rose and m.m == pytest.approx(-0.60, abs=1e-6)


def test_margin_at_half_of_this_vdd():
    # a 1.2 V run with a slow SO: through 0.6 V at 1.85 ns; 0.45 V would read 0.1 ns earlier
    m = sae.margin_from_waves(waves(vdd=1.2, so_width=0.8))
    assert m.t_so == pytest.approx(1.85, abs=1e-6)
    assert m.m == pytest.approx(0.60, abs=1e-6)


def test_margin_so_never_rises_is_a_failure():
    # the window runs to the data's end, 4.0 ns after RCLK: m = 2.45 - 4.0
    m = sae.margin_from_waves(waves(so=False))
    assert not m.so_rose and math.isnan(m.t_so)
    assert m.m == pytest.approx(-1.55, abs=1e-6)
    # RCLK falls 3.0 ns into the read: the window ends there; SO rising after it does not count
    m = sae.margin_from_waves(waves(t_so=3.5, rclk_fall=5.0))
    assert not m.so_rose
    assert m.t_end == pytest.approx(3.0, abs=1e-6)
    assert m.m == pytest.approx(-0.55, abs=1e-6)


@pytest.mark.parametrize("kw,msg", [
    ({"drop": ["v(qlen)"]}, "v\\(qlen\\) missing"),
    ({"drop": ["v(xsa.so)"]}, "v\\(xsa.so\\) missing"),
    ({"drop": ["v(vdd)"]}, "v\\(vdd\\) missing"),
    ({"t_rclk": 7.0}, "no read"),
    ({"t_qlen": 5.0}, "QLEN never falls"),
    ({"t_so": -0.5}, "SO is already above"),
    ({"t_qlen": -0.5}, "QLEN is already below"),
])
def test_margin_refuses_garbled(kw, msg):
    with pytest.raises(WaveError, match=msg):
        sae.margin_from_waves(waves(**kw))


def test_margin_refuses_unsteady_supply():
    w = waves()
    w["v(vdd)"] = np.linspace(0.6, 0.9, len(w["time"]))
    with pytest.raises(WaveError, match="steady"):
        sae.margin_from_waves(w)


def test_margin_from_a_wrdata_file(tmp_path):
    w = waves()
    write(tmp_path / "r.txt", w)
    got = sae.margin_from_waves(read_wrdata(str(tmp_path / "r.txt")))
    assert got.m == pytest.approx(0.6, abs=1e-6)
    text = (tmp_path / "r.txt").read_text().splitlines()
    nan_row = text[50].replace(text[50].split()[2], "nan")
    (tmp_path / "bad.txt").write_text("\n".join(text[:50] + [nan_row] + text[51:]) + "\n")
    with pytest.raises(WaveError, match="non-finite"):
        read_wrdata(str(tmp_path / "bad.txt"))
    short_row = " ".join(text[50].split()[:3])
    (tmp_path / "short.txt").write_text("\n".join(text[:50] + [short_row]) + "\n")
    with pytest.raises(WaveError, match="columns"):
        read_wrdata(str(tmp_path / "short.txt"))


# ---- the devices, the sigmas and the decks ----------------------------------------------------

def netlist_text(drop=None, sense_name="dactyl_sense"):
    """The three cells' subcircuits with made-up sizes (the tests do not follow the cells' own)."""
    out = []
    for cell in ("dactyl_bitcell", "dactyl_sense", "dactyl_replica"):
        name = sense_name if cell == "dactyl_sense" else cell
        out.append(f".subckt {name} A B C")
        for i, (inst, c, dev, _, _) in enumerate(sae.DIMS):
            if c != cell or dev == drop:
                continue
            typ = "pmos" if dev in ("XSP", "XKP", "XOP1", "XKP1", "XKP2", "XNP1", "XEP", "XFP") \
                else "nmos"
            out.append(f"{dev} a b c d sg13_lv_{typ} w={0.15 * (1 + i % 4):.2f}u l=0.13u")
        out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def test_model_devices_read_from_the_netlist(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(netlist_text())
    devs = sae.model_devices(str(p))
    assert len(devs) == D
    assert devs[K["xsa.XSP"]] == {"type": "pmos", "w": pytest.approx(0.45e-6),
                                  "l": pytest.approx(0.13e-6)}
    assert devs[K["xc15.XRD"]]["type"] == "nmos"
    assert sae.delvto_path(K["xsa.XSP"], devs) == "@n.xsa.xsp.nsg13_lv_pmos[delvto]"
    assert sae.delvto_path(K["xrep.XRA1"], devs) == "@n.xrep.xra1.nsg13_lv_nmos[delvto]"


def test_model_devices_in_the_project_cells(tmp_path):
    # every device the model names is in the cells as they stand (sizes are the cells' own)
    p = tmp_path / "cells.spice"
    p.write_text("".join(open(os.path.join(ROOT, "cells", f"{c}.sp")).read()
                         for c in ("dactyl_bitcell", "dactyl_sense", "dactyl_replica")))
    devs = sae.model_devices(str(p))
    assert all(d["w"] > 0 and d["l"] > 0 for d in devs)


def test_model_devices_refuses_missing(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(netlist_text(drop="XNN1"))
    with pytest.raises(sae.SaeError, match="dactyl_replica has no device XNN1"):
        sae.model_devices(str(p))
    p.write_text(netlist_text(sense_name="dactyl_sense2"))
    with pytest.raises(sae.SaeError, match="no subcircuit dactyl_sense"):
        sae.model_devices(str(p))
    with pytest.raises(sae.SaeError, match="cannot read the netlist"):
        sae.model_devices(str(tmp_path / "none.spice"))
    p.write_text(netlist_text().replace("l=0.13u", "l=130n", 1))
    with pytest.raises(sae.SaeError, match="cannot read w and l"):
        sae.model_devices(str(p))


def test_sens_devices_bias():
    devs = [{"type": "nmos", "w": 0.6e-6, "l": 0.13e-6}] * D
    devs = list(devs)
    devs[K["xsa.XSP"]] = {"type": "pmos", "w": 1.5e-6, "l": 0.13e-6}
    devs[K["xsa.XKP"]] = {"type": "pmos", "w": 0.15e-6, "l": 2e-6}
    lines = sae.sens_devices(devs).splitlines()
    k = K["xc15.XRD"]                                    # nmos, on
    assert lines[2 * k] == f"XK{k} dk{k} vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u"
    assert lines[2 * k + 1] == f"VK{k} dk{k} 0 {{vdd}}"
    k = K["xsa.XSN1"]                                    # nmos, at the trip
    assert lines[2 * k].startswith(f"XK{k} dk{k} half 0 0 sg13_lv_nmos")
    assert lines[2 * k + 1] == f"VK{k} dk{k} 0 {{vdd/2}}"
    k = K["xsa.XSP"]                                     # pmos, at the trip
    assert lines[2 * k] == f"XK{k} dk{k} half vdd vdd sg13_lv_pmos w=1.5u l=0.13u"
    assert lines[2 * k + 1] == f"VK{k} dk{k} 0 {{vdd/2}}"
    k = K["xsa.XKP"]                                     # pmos, on
    assert lines[2 * k] == f"XK{k} dk{k} 0 vdd vdd sg13_lv_pmos w=0.15u l=2u"
    assert lines[2 * k + 1] == f"VK{k} dk{k} 0 0"


MM = {"nmos": {"delvto": 0.0039, "factuo": 0.005, "w": 4e-9, "l": 2e-9},
      "pmos": {"delvto": 0.0022, "factuo": 0.0033, "w": 4e-9, "l": 2e-9}}


def fake_sens(devs, slopes, i0):
    """A stand-in for ngspice on the sigma deck: each copy's current linear in its four terms,
    dI = sum_t slopes[k][t] (t - t_nominal), from the deck's own alter, op, echo and print lines."""
    def run_deck(text, name, workdir):
        assert "@DEVICES@" not in text and "XK0 dk0" in text
        state = [{"delvto": 0.0, "factuo": 1.0, "w": d["w"], "l": d["l"]} for d in devs]
        nominal = [dict(s) for s in state]
        out = []
        for line in text.splitlines():
            m = re.match(r"alter @n\.xk(\d+)\.nsg13_lv_(?:n|p)mos\[(\w+)\] = (\S+)", line)
            if m:
                state[int(m.group(1))][m.group(2)] = float(m.group(3))
            elif line.startswith("echo @@"):
                out.append(line[5:])
            elif line.startswith("print "):
                for v in re.findall(r"i\(vk(\d+)\)", line):
                    k = int(v)
                    cur = i0[k] + sum(slopes[k][t] * (state[k][t] - nominal[k][t])
                                      for t in fit.TERMS)
                    out.append(f"i(vk{k}) = {cur:.12e}")
        return "\n".join(out)
    return run_deck


def test_sigmas_known_answer(monkeypatch):
    devs = [{"type": "nmos", "w": 0.6e-6, "l": 0.13e-6} for _ in range(D)]
    devs[K["xsa.XSP"]] = {"type": "pmos", "w": 1.5e-6, "l": 0.13e-6}
    # every copy: 100 uA, drawn out of its source (negative), -0.5 mA/V of threshold; RD's
    # factuo term worth as much as its delvto (slope x sigma equal): s = sqrt(2) sigma_vt
    i0 = [-1e-4] * D
    slopes = [{"delvto": 5e-4, "factuo": 0.0, "w": 0.0, "l": 0.0} for _ in range(D)]
    k_rd, k_sp = K["xc15.XRD"], K["xsa.XSP"]
    s_vt = 0.0039 / math.sqrt(0.6 * 0.13)
    s_u = 0.005 / math.sqrt(0.6 * 0.13)
    slopes[k_rd]["factuo"] = -5e-4 * s_vt / s_u
    # XSP: a current that grows with delvto (its weaker side is -delvto), and a w term of 0.4 sigma
    i0[k_sp] = 2e-4
    s_sp = 0.0022 / math.sqrt(1.5 * 0.13)
    slopes[k_sp] = {"delvto": 1e-3, "factuo": 0.0, "w": 1e-3 * 0.4 * s_sp / 4e-9, "l": 0.0}
    monkeypatch.setattr(fit, "run_deck", fake_sens(devs, slopes, i0))
    c = type("C", (), {"header": "h", "netlist": "n", "workdir": "w"})()
    monkeypatch.setattr(fit, "render", lambda tpl, h, n, ctl: "@DEVICES@\n" + "\n".join(ctl))
    sigma, direction = sae.measure_sigmas(c, devs, MM)
    assert sigma[k_rd] == pytest.approx(math.sqrt(2) * s_vt, rel=1e-6)
    assert sigma[K["xc15.XRA"]] == pytest.approx(s_vt, rel=1e-6)
    assert sigma[k_sp] == pytest.approx(math.sqrt(1 + 0.16) * s_sp, rel=1e-6)
    assert direction[k_rd] == 1 and direction[k_sp] == -1


def test_sigmas_refuse_a_device_that_does_not_move(monkeypatch):
    devs = [{"type": "nmos", "w": 0.6e-6, "l": 0.13e-6} for _ in range(D)]
    slopes = [{"delvto": 5e-4, "factuo": 0.0, "w": 0.0, "l": 0.0} for _ in range(D)]
    slopes[K["xrep.XFN"]]["delvto"] = 0.0
    monkeypatch.setattr(fit, "run_deck", fake_sens(devs, slopes, [-1e-4] * D))
    monkeypatch.setattr(fit, "render", lambda tpl, h, n, ctl: "@DEVICES@\n" + "\n".join(ctl))
    c = type("C", (), {"header": "h", "netlist": "n", "workdir": "w"})()
    with pytest.raises(sae.SaeError, match="xrep.XFN's current does not move"):
        sae.measure_sigmas(c, devs, MM)


def test_sigmas_refuse_missing_output(monkeypatch):
    devs = [{"type": "nmos", "w": 0.6e-6, "l": 0.13e-6} for _ in range(D)]
    monkeypatch.setattr(fit, "run_deck", lambda text, name, workdir: "@@ nominal\n")
    monkeypatch.setattr(fit, "render", lambda tpl, h, n, ctl: "@DEVICES@\n" + "\n".join(ctl))
    c = type("C", (), {"header": "h", "netlist": "n", "workdir": "w"})()
    with pytest.raises(fit.FitError, match="no value of i\\(vk0\\)"):
        sae.measure_sigmas(c, devs, MM)


def test_run_control_shifts_every_device():
    devs = [{"type": "nmos", "w": 0.6e-6, "l": 0.13e-6} for _ in range(D)]
    sigma, direction = np.full(D, 0.01), np.ones(D)
    direction[K["xsa.XSP"]] = -1
    x = np.zeros((2, D))
    x[1, K["xsa.XSP"]] = 2.0
    ctl = sae.run_control(x, sigma, direction, devs, "p")
    assert sum(line.startswith("alter ") for line in ctl) == 2 * D
    assert "alter @n.xsa.xsp.nsg13_lv_nmos[delvto] = -2.000000000e-02" in ctl
    assert ctl.count("tran 50p $&tend") == 2
    assert "wrdata p_1.txt " + " ".join(sae.WAVES) in ctl


def test_template_decks_hold_their_keys():
    for name, keys in ((sae.DECK, ("@HEADER@", "@NETLIST@", "@CONTROL@", "@ROOT@")),
                       (sae.SENS_DECK, ("@HEADER@", "@NETLIST@", "@CONTROL@", "@DEVICES@"))):
        text = open(os.path.join(ROOT, "benches", name)).read()
        for key in keys:
            assert text.count(key) == 1, (name, key)
    assert "column_circuit.inc" in open(os.path.join(ROOT, "benches", sae.DECK)).read()


def test_simulate_refuses_a_run_without_waves(tmp_path, monkeypatch):
    c = type("C", (), {"header": "h", "netlist": "n", "workdir": str(tmp_path)})()
    monkeypatch.setattr(fit, "render", lambda tpl, h, n, ctl: "@ROOT@\n" + "\n".join(ctl))
    monkeypatch.setattr(fit, "run_deck", lambda text, name, workdir: "")
    devs = [{"type": "nmos", "w": 0.6e-6, "l": 0.13e-6} for _ in range(D)]
    with pytest.raises(sae.SaeError, match="sae_x: point 0 \\(nominal\\): no waveform file"):
        sae.simulate(c, np.zeros((1, D)), np.full(D, 0.01), np.ones(D), devs, "sae_x")


def test_simulate_reads_each_point(tmp_path, monkeypatch):
    c = type("C", (), {"header": "h", "netlist": "n", "workdir": str(tmp_path)})()
    monkeypatch.setattr(fit, "render", lambda tpl, h, n, ctl: "@ROOT@\n" + "\n".join(ctl))

    def run_deck(text, name, workdir):
        assert sae.ROOT in text
        write(os.path.join(workdir, f"{name}_0.txt"), waves(t_so=1.9))
        write(os.path.join(workdir, f"{name}_1.txt"), waves(t_so=2.5))
        return ""
    monkeypatch.setattr(fit, "run_deck", run_deck)
    devs = [{"type": "nmos", "w": 0.6e-6, "l": 0.13e-6} for _ in range(D)]
    got = sae.simulate(c, np.zeros((2, D)), np.full(D, 0.01), np.ones(D), devs, "s")
    assert [t.m for t in got] == [pytest.approx(0.55, abs=1e-6), pytest.approx(-0.05, abs=1e-6)]


# ---- the model and its fit ------------------------------------------------------------------

def known_model():
    """A made-up column: t_SO steepest in xc15.XRA, then XRD (exponential), t_QLEN in the
    replica's RA0 and RA1; the other devices linear."""
    rng = np.random.default_rng(4)
    b_s = rng.normal(0.0, 0.002, len(sae.S_DIMS))
    b_q = rng.normal(0.0, 0.002, len(sae.Q_DIMS))
    for name, v in (("xc15.XRA", 0.045), ("xc15.XRD", 0.022)):
        b_s[sae.S_DIMS.index(K[name])] = v
    for name, v in (("xrep.XRA0", 0.026), ("xrep.XRA1", 0.025)):
        b_q[sae.Q_DIMS.index(K[name])] = v
    so = sae.Side(sae.S_DIMS, (K["xc15.XRA"], K["xc15.XRD"]), 1.86, b_s, np.array([0.15, 0.16]))
    q = sae.Side(sae.Q_DIMS, (K["xrep.XRA0"], K["xrep.XRA1"]), 2.45, b_q, np.array([0.064, 0.06]))
    return sae.Model(so, q)


def timings_of(model, xs):
    out = []
    for x in np.asarray(xs, float).reshape(-1, D):
        so, q = float(model.so(x[None])[0]), float(model.qlen(x[None])[0])
        out.append(sae.Timing(q - so, so, q, True, 6.0))
    return out


def test_stretched_shape():
    assert sae.stretched(np.array([0.0, 2.0]), 0.0).tolist() == [0.0, 2.0]
    assert sae.stretched(np.array([3.0]), 0.1)[0] == pytest.approx((math.exp(0.3) - 1) / 0.1)
    assert sae.stretched(np.array([-3.0]), 0.1)[0] == pytest.approx((math.exp(-0.3) - 1) / 0.1)


def test_side_equation():
    m = known_model()
    x = np.zeros((1, D))
    x[0, K["xc15.XRA"]], x[0, K["xsa.XSP"]] = 4.0, 1.0
    b = m.so.b[sae.S_DIMS.index(K["xsa.XSP"])]
    want = 1.86 + 0.045 * (math.exp(0.6) - 1) / 0.15 + b
    assert m.so(x)[0] == pytest.approx(want, abs=1e-12)
    assert m.margin(x)[0] == pytest.approx(2.45 - want, abs=1e-12)
    with pytest.raises(ValueError, match="finite"):
        m.margin(np.full((1, D), np.nan))


def test_paired_points():
    pts = sae.paired([[(0, 1.0)], [(1, 2.0)]], [[(8, 3.0)], [(9, 4.0)], [(10, 5.0)]])
    assert pts.shape == (3, D)
    assert np.flatnonzero(pts[0]).tolist() == [8]
    assert pts[1, 0] == 1.0 and pts[1, 9] == 4.0 and np.count_nonzero(pts[1]) == 2
    assert pts[2, 1] == 2.0 and pts[2, 10] == 5.0 and np.count_nonzero(pts[2]) == 2


def test_screen_points_each_dimension_once():
    xs = sae.screen_points()
    assert np.all(xs[0] == 0)
    assert len(xs) == 1 + max(len(sae.S_DIMS), len(sae.Q_DIMS))
    assert sorted(np.flatnonzero(xs[1:].any(axis=0))) == list(range(D))
    assert np.all(xs[1:].sum(axis=0) == sae.STEP)


def test_slopes_known_answer():
    m = known_model()
    g = sae.slopes(timings_of(m, sae.screen_points()))
    # the margin's slope: minus t_SO's, plus t_QLEN's, secant over STEP sigma
    assert g[K["xc15.XRA"]] == pytest.approx(-0.045 * math.expm1(0.45) / 0.15 / 3.0, rel=1e-9)
    assert g[K["xrep.XRA0"]] == pytest.approx(0.026 * math.expm1(3 * 0.064) / 0.064 / 3.0, rel=1e-9)
    k = K["xsa.XKP"]
    assert g[k] == pytest.approx(-m.so.b[sae.S_DIMS.index(k)], rel=1e-9)


def test_slopes_refuse_so_that_never_rose():
    xs = sae.screen_points()
    tims = timings_of(known_model(), xs)
    i = int(np.flatnonzero(xs[:, K["xc15.XRA"]])[0])
    tims[i] = sae.Timing(-1.0, float("nan"), 2.45, False, 6.0)
    with pytest.raises(sae.SaeError, match="SO never rose with"):
        sae.slopes(tims)
    with pytest.raises(sae.SaeError, match="timings for"):
        sae.slopes(tims[:-1])


@pytest.mark.parametrize("swap", [False, True])
def test_dominant_picks_the_steepest_either_order(swap):
    g = np.zeros(D)
    a, b = (K["xc15.XRA"], K["xc15.XRD"]) if not swap else (K["xc15.XRD"], K["xc15.XRA"])
    g[a], g[b] = -0.05, -0.02
    g[K["xrep.XRA0"]], g[K["xrep.XRA1"]] = 0.027, 0.026
    g[K["xsa.XKP"]] = 0.002
    dom, direction = sae.dominant(g)
    assert dom == ((a, b), (K["xrep.XRA0"], K["xrep.XRA1"]))
    assert direction[a] == 1 and direction[K["xrep.XRA0"]] == -1 and direction[K["xsa.XKP"]] == -1


def test_dominant_at_most_four_a_side():
    g = np.zeros(D)
    for i, k in enumerate(sae.Q_DIMS):
        g[k] = 0.01 + 0.001 * i
    dom, _ = sae.dominant(g)
    assert dom[0] == () and len(dom[1]) == sae.DOM_MAX
    assert dom[1] == tuple(sae.Q_DIMS[::-1][:sae.DOM_MAX])
    with pytest.raises(sae.SaeError, match="does not move"):
        sae.dominant(np.zeros(D))


def test_fit_recovers_a_known_model():
    truth = known_model()
    g = sae.slopes(timings_of(truth, sae.screen_points()))
    dom, direction = sae.dominant(g)
    assert dom == ((K["xc15.XRA"], K["xc15.XRD"]), (K["xrep.XRA0"], K["xrep.XRA1"]))
    xs = np.vstack([sae.screen_points(), sae.dominant_points(dom, direction)])
    xs = np.vstack([xs, sae.ray_points(sae.failure_point(truth))])
    t = timings_of(truth, xs)
    model, res = sae.fit_model(xs, np.array([v.t_so for v in t]), np.array([v.t_qlen for v in t]),
                               dom)
    assert model.so.c == pytest.approx(truth.so.c, abs=1e-5)
    assert model.qlen.c == pytest.approx(truth.qlen.c, abs=1e-5)
    assert model.so.b == pytest.approx(truth.so.b, abs=1e-7)
    assert model.qlen.a == pytest.approx(2.45, abs=1e-8)
    assert np.nanmax(np.abs(res["m"])) < 1e-7
    x = np.random.default_rng(9).standard_normal((200, D)) * 3
    assert np.max(np.abs(model.margin(x) - truth.margin(x))) < 1e-5


def test_fit_leaves_out_so_that_never_rose():
    truth = known_model()
    g = sae.slopes(timings_of(truth, sae.screen_points()))
    dom, direction = sae.dominant(g)
    xs = np.vstack([sae.screen_points(), sae.dominant_points(dom, direction),
                    sae.ray_points(sae.failure_point(truth))])
    t = timings_of(truth, xs)
    t_so = np.array([v.t_so for v in t])
    t_so[-1] = np.nan
    model, res = sae.fit_model(xs, t_so, np.array([v.t_qlen for v in t]), dom)
    assert math.isnan(res["so"][-1]) and math.isnan(res["m"][-1])
    assert np.isfinite(res["qlen"][-1])
    assert model.so.c == pytest.approx(truth.so.c, abs=1e-5)


def test_fit_refuses_an_undetermined_design():
    truth = known_model()
    xs = sae.screen_points()[:10]
    t = timings_of(truth, xs)
    with pytest.raises(sae.SaeError, match="do not determine"):
        sae.fit_model(xs, np.array([v.t_so for v in t]), np.array([v.t_qlen for v in t]),
                      ((K["xc15.XRA"],), ()))
    xs = sae.screen_points()
    t = timings_of(truth, xs)
    # XRA shifted at one place only: its exponent is not determined
    with pytest.raises(sae.SaeError, match="two shifts of its own"):
        sae.fit_model(xs, np.array([v.t_so for v in t]), np.array([v.t_qlen for v in t]),
                      ((K["xc15.XRA"],), ()))
    with pytest.raises(sae.SaeError, match="one positive finite weight"):
        sae.fit_model(xs, np.array([v.t_so for v in t]), np.array([v.t_qlen for v in t]),
                      ((), ()), weights=np.zeros(len(xs)))


# ---- the distance at x* and the check ----------------------------------------------------------

def linear_model(slope=0.05, m0=0.3):
    """m = m0 - slope x_XRA: the boundary at m0 / slope sigma on xc15.XRA."""
    b_s = np.zeros(len(sae.S_DIMS))
    b_s[sae.S_DIMS.index(K["xc15.XRA"])] = slope
    so = sae.Side(sae.S_DIMS, (), 1.8, b_s, np.zeros(0))
    q = sae.Side(sae.Q_DIMS, (), 1.8 + m0, np.zeros(len(sae.Q_DIMS)), np.zeros(0))
    return sae.Model(so, q)


def test_distance_at_x_known_case():
    model = linear_model()
    start = np.zeros(D)
    start[K["xc15.XRA"]] = 7.0
    x = check.boundary_point(model.margin, D, start)
    assert x[K["xc15.XRA"]] == pytest.approx(6.0, abs=1e-6)
    assert np.linalg.norm(np.delete(x, K["xc15.XRA"])) < 1e-6
    # the transistors still read right at x* with 10 ps to spare: +0.2 sigma (0.01 / 0.05)
    chk = sae.check_at(model, x, sae.Timing(0.010, 1.5, 1.51, True, 6.0))
    assert chk.dist == pytest.approx(0.2, abs=1e-6)
    assert chk.grad_norm == pytest.approx(0.05, rel=1e-6)
    assert chk.beta == pytest.approx(6.0, abs=1e-6)
    # failed already, SO never rising: the margin's bound, -1.0 ns, is -20 sigma
    chk = sae.check_at(model, x, sae.Timing(-1.0, float("nan"), 1.5, False, 2.5))
    assert chk.dist == pytest.approx(-20.0, abs=1e-4) and not chk.so_rose


class StandIn(sae.Runs):
    """Runs whose transistors are a known model."""

    def __init__(self, truth):
        super().__init__(None, np.full(D, 0.01), np.ones(D), None)
        self.truth = truth

    def add(self, xs, name, weight=1.0):
        xs = np.asarray(xs, float).reshape(-1, D)
        tims = timings_of(self.truth, xs)
        self.x = np.vstack([self.x, xs])
        self.timings += tims
        self.w += [float(weight)] * len(xs)
        self.names += [f"{name}_{i}" for i in range(len(xs))]
        return tims


def test_checked_refits_along_x_star():
    # the transistors' XRA 4% steeper than the model's: the first check misses at x* (XRA at
    # 6 sigma, 12 ps early: -0.24 sigma), a refit along x* takes it in
    truth = linear_model(slope=0.052)
    runs = StandIn(truth)
    runs.add(sae.screen_points(), "screen")
    runs.add(np.eye(D)[K["xc15.XRA"]][None, :] * 5.0, "far")
    model = linear_model(slope=0.05)
    model2, est, attempts = sae.checked(runs, model, ((), ()), refits=2, seed=3)
    first = attempts[0]
    assert first.x[K["xc15.XRA"]] == pytest.approx(6.0, abs=1e-3)
    assert first.m_tr == pytest.approx(0.3 - 0.052 * first.x[K["xc15.XRA"]], abs=1e-9)
    assert first.dist == pytest.approx(first.m_tr / 0.05, rel=1e-5)
    assert first.dist == pytest.approx(-0.24, abs=2e-3)
    assert len(attempts) == 2 and abs(attempts[-1].dist) <= check.REFIT_AT
    assert runs.names.count("sae_check0_0") == 1 and "sae_near0_0" in runs.names
    assert runs.w[runs.names.index("sae_near0_0")] == sae.RAY_WEIGHT
    # the rate of the checked model: P(x > 0.3 / 0.052)
    assert est.rate == pytest.approx(0.5 * math.erfc(0.3 / 0.052 / math.sqrt(2)), rel=0.2)


def test_checked_stops_at_its_count():
    truth = linear_model(slope=0.052)
    runs = StandIn(truth)
    runs.add(sae.screen_points(), "screen")
    _, _, attempts = sae.checked(runs, linear_model(slope=0.05), ((), ()), refits=0, seed=3)
    assert len(attempts) == 1 and abs(attempts[0].dist) > check.TOL


def test_checked_refuses_a_model_that_never_fails():
    runs = StandIn(linear_model())
    never = linear_model(slope=0.0)
    with pytest.raises(RuntimeError, match="no failure"):
        sae.checked(runs, never, ((), ()), seed=3)
    with pytest.raises(sae.SaeError, match="failure point"):
        sae.failure_point(never)


# ---- the bench -----------------------------------------------------------------------------------

def env_for(tmp_path, netlist=None):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=0.9\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist if netlist is not None else "".join(
        open(os.path.join(ROOT, "cells", f"{c}.sp")).read()
        for c in ("dactyl_bitcell", "dactyl_sense", "dactyl_replica")))
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.9",
            "SIGNOFF_TEMP": "-40"}


def test_bench_refuses_missing_environment(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert sae.main(["sae"]) == 1
    out = capsys.readouterr()
    assert "not run by signoff" in out.err and out.out == ""


def test_bench_refuses_missing_files(tmp_path, monkeypatch, capsys):
    env = env_for(tmp_path)
    env["SIGNOFF_NETLIST"] = str(tmp_path / "none.spice")
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    assert sae.main(["sae"]) == 1
    out = capsys.readouterr()
    assert "no netlist" in out.err and out.out == ""


def test_bench_refuses_a_netlist_without_the_replica(tmp_path, monkeypatch, capsys):
    env = env_for(tmp_path, netlist="".join(open(os.path.join(ROOT, "cells", f"{c}.sp")).read()
                                            for c in ("dactyl_bitcell", "dactyl_sense")))
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    assert sae.main(["sae"]) == 1
    out = capsys.readouterr()
    assert "no subcircuit dactyl_replica" in out.err and out.out == ""


def test_bench_fails_with_ngspice(tmp_path, monkeypatch, capsys):
    for k, v in env_for(tmp_path).items():
        monkeypatch.setenv(k, v)

    def broken(text, name, workdir):
        raise fit.FitError(f"{name}: ngspice failed (exit 1) in {workdir}: Error: no such model")
    monkeypatch.setattr(fit, "run_deck", broken)
    assert sae.main(["sae"]) == 1
    out = capsys.readouterr()
    assert "model_sae_sens: ngspice failed" in out.err and out.out == ""


def test_bench_refuses_a_nominal_read_that_fails(tmp_path, monkeypatch, capsys):
    for k, v in env_for(tmp_path).items():
        monkeypatch.setenv(k, v)
    monkeypatch.setattr(sae, "measure_sigmas", lambda c, devs: (np.full(D, 0.01), np.ones(D)))
    monkeypatch.setattr(sae, "simulate", lambda c, xs, *a: [
        sae.Timing(-0.1, 2.5, 2.4, True, 6.0) for _ in np.asarray(xs).reshape(-1, D)])
    assert sae.main(["sae"]) == 1
    out = capsys.readouterr()
    assert "nominal read already fails" in out.err and out.out == ""


def test_bench_on_a_stand_in(tmp_path, monkeypatch, capsys):
    # the whole bench on the known model as its transistors: every figure printed, the model at
    # x* within the row's 0.1 sigma, the rate the known model's
    truth = known_model()
    for k, v in env_for(tmp_path).items():
        monkeypatch.setenv(k, v)
    monkeypatch.setattr(sae, "measure_sigmas", lambda c, devs: (np.full(D, 0.01), np.ones(D)))
    monkeypatch.setattr(sae, "simulate", lambda c, xs, *a: timings_of(truth, xs))
    assert sae.main(["sae"]) == 0
    figs = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figs = {k: float(v) for k, v in figs.items()}
    for key in ("fail_rate", "ci_low", "ci_high", "evals", "model_at_x", "margin_nom_ns",
                "fit_rms_ps", "tr_runs", "xstar_beta"):
        assert key in figs
    assert figs["margin_nom_ns"] == pytest.approx(2.45 - 1.86, abs=1e-9)
    assert figs["model_at_x"] < 1e-3 and figs["refits"] == 0
    assert figs["check0_dist"] == figs["model_dist"] and "check1_dist" not in figs
    assert figs["tr_runs"] == 1 + 21 + 2 + 2 + 1
    assert figs["ci_low"] <= figs["fail_rate"] <= figs["ci_high"]
    rows = (tmp_path / "sae_points.csv").read_text().splitlines()
    assert len(rows) == 1 + figs["tr_runs"]
    assert rows[0].split(",")[:3] == ["run", "in_fit", "weight"]
    assert rows[1].startswith("sae_screen_0,1,1,") and rows[-1].startswith("sae_check0_0,0,20,")
    assert (tmp_path / "sae_model.json").exists()
