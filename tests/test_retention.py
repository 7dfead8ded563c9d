"""Tests of meas/retention.py and its plan on synthetic waveforms with known answers."""
import os

import numpy as np
import pytest

from meas import retention_plan as plan
from waveio import run

V = 1.2
VRET = 0.35
EXIT0 = 2900.0          # ns: exit cycle k's CLK rises at EXIT0 + (k + 1) * TPER
TPER = 20.0


def pwl(t, pts):
    tp, vp = zip(*pts)
    return np.interp(t, tp, vp)


def ret_file(folder, i_vdda_pa=2560.0, i_vdd_pa=1.0, flip=None, bad_read=None, drop=None,
             garble=False, vdd_stays=False, so=(0.0, 0.0), n_exit=plan.N_EXIT, late_pa=None,
             slpc_stuck=False):
    rises = [20.0] + [EXIT0 + (k + 1) * TPER for k in range(n_exit)]
    slp_fall = EXIT0 + 1.75 * TPER
    edges = [r + d for r in rises for d in (-0.05, 0.05)] + [slp_fall, slp_fall + 0.1, 3079.9,
                                                               60.0, 60.1, 64.05, slp_fall + 1.55]
    t = np.union1d(np.arange(0.0, 3080.0, 2.5), edges)
    vdd = pwl(t, [(0, V), (500, V), (600, 0.0), (2700, 0.0), (2800, V), (4000, V)])
    if vdd_stays:
        vdd = np.full_like(t, V)
    vdda = pwl(t, [(0, V), (600, V), (700, VRET), (2500, VRET), (2600, V), (4000, V)])
    clk = np.zeros_like(t)
    for r in rises:
        clk = np.maximum(clk, pwl(t, [(0, 0), (r - 0.05, 0), (r + 0.05, V), (r + 9.95, V),
                                      (r + 10.05, 0), (4000, 0)]))
    slp = vdda * pwl(t, [(0, 0), (60, 0), (60.1, 1), (slp_fall, 1), (slp_fall + 0.1, 0), (4000, 0)])
    cols = {"time": t * 1e-9, "clk": clk, "vdd": vdd, "vdda": vdda, "slp": slp}
    # SLPC: 4 ns after SLP to its rail on entry, 1.5 ns back to VSS on exit (linear edges)
    cols["xm.slpc"] = vdda * pwl(t, [(0, 0), (60.05, 0), (64.05, 1), (slp_fall + 0.05, 1),
                                     (slp_fall + 1.55, 0), (4000, 0)])
    if slpc_stuck:
        cols["xm.slpc"] = np.zeros_like(t)
    i_a = np.where((t > 750) & (t < 2550), -i_vdda_pa * 1e-12, -1e-3)
    if late_pa is not None:
        # the hold is 700 to 2500 ns: the window's second half from 2275 ns
        i_a = np.where((t > 2275) & (t < 2550), -late_pa * 1e-12, i_a)
    cols["vvdda#branch"] = i_a
    cols["vvdd#branch"] = np.where((t > 750) & (t < 2550), -i_vdd_pa * 1e-12, -1e-3)
    words = plan.words()
    write_k = [c["op"] for c in plan.exit_cycles()].index("write")
    write_rise = EXIT0 + (write_k + 1) * TPER
    final = plan.final_words()
    for r in range(16):
        for c in range(16):
            b0, b1 = (words[r] >> c) & 1, (final[r] >> c) & 1
            bit = np.where(t < write_rise + 2, b0, b1).astype(float)
            if flip == (r, c):
                bit = np.where((t > 1500) & (t < 2800), 1 - bit, bit)
            cols[f"xm.xarr.q{r}_{c}"] = vdda * bit
            cols[f"xm.xarr.qb{r}_{c}"] = vdda * (1 - bit)
    q = np.zeros((16, len(t)))
    for k, addr, word in plan.expected_reads():
        if bad_read == k:
            word ^= 0x0010
        if 1 + k >= len(rises):
            continue
        at = t >= rises[1 + k] + 3
        for b in range(16):
            q[b, at] = V * ((word >> b) & 1)
    for b in range(16):
        cols[f"q{b}"] = q[b]
    for n in ("wwl", "rwl"):
        for r in range(16):
            cols[f"xm.{n}{r}"] = np.zeros_like(t)
    # PCHB coupled up while VDDA ramps back with VDD still off, not in the hold
    cols["xm.pchb"] = np.where((t > 2540) & (t < 2560), 0.3, 0.0)
    for c in range(16):
        cols[f"xm.xsa{c}.so"] = np.zeros_like(t)
    cols["xm.xsa3.so"] = np.where((t > 1000) & (t < 1100), so[0], 0.0)
    cols["xm.xsa12.so"] = np.where((t > 1200) & (t < 1300), so[1], 0.0)
    if drop:
        del cols[drop]
    names = list(cols)
    mat = np.column_stack([cols[n] for n in names])
    path = os.path.join(folder, "ret.txt")
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in mat:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    if garble:
        lines = open(path).read().splitlines()
        lines[40] = lines[40][:30]
        open(path, "w").write("\n".join(lines) + "\n")


def test_known_answer(tmp_path):
    ret_file(tmp_path)
    rc, f, err = run("retention", tmp_path)
    assert rc == 0, err
    assert f["retention_ok"] == 1 and f["cells_kept"] == 256 and f["reads_ok"] == 4
    assert f["iret_pa_per_bit"] == pytest.approx(2561.0 / 256, rel=1e-6)
    assert f["iret_vdda_pa_per_bit"] == pytest.approx(10.0, rel=1e-6)
    assert f["iret_vdd_pa"] == pytest.approx(1.0, rel=1e-6)
    assert f["vret_mv"] == pytest.approx(350.0, abs=0.01)
    assert f["t_wake_ns"] == pytest.approx(1.25 * TPER, abs=0.1)
    assert f["hold_sep_min_mv"] == pytest.approx(350.0, abs=0.01)
    assert f["iret_drift_pct"] == pytest.approx(0.0, abs=1e-6)
    # SLP 50% at 60.05 ns, SLPC 90% at 60.05 + 3.6; SLP 50% at slp_fall + 0.05, SLPC 10% 1.35 later
    assert f["slpc_on_ns"] == pytest.approx(3.6, abs=0.01)
    assert f["slpc_off_ns"] == pytest.approx(1.35, abs=0.01)
    assert f["ret_pchb_max_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["ret_pchb_peak_mv"] == pytest.approx(300.0, abs=0.01)


def test_window_is_the_holds_last_quarter(tmp_path):
    # 2560 pA in the window's first half, 2816 in its second: the mean and the drift
    ret_file(tmp_path, i_vdd_pa=0.0, late_pa=2816.0)
    rc, f, err = run("retention", tmp_path)
    assert rc == 0, err
    assert f["iret_pa_per_bit"] == pytest.approx((2560 + 2816) / 2 / 256, rel=1e-3)
    assert f["iret_drift_pct"] == pytest.approx(100 * 256 / 2816, rel=1e-2)


def test_vdda_returning_charge_stays_negative(tmp_path):
    ret_file(tmp_path, i_vdda_pa=-512.0, i_vdd_pa=0.0)
    rc, f, err = run("retention", tmp_path)
    assert rc == 0, err
    assert f["iret_pa_per_bit"] == pytest.approx(-2.0, rel=1e-6)


def test_vdd_sinking_is_not_added(tmp_path):
    # VDD at 0 V taking current in: that current came from VDDA, already counted
    ret_file(tmp_path, i_vdd_pa=-3.0)
    rc, f, err = run("retention", tmp_path)
    assert rc == 0, err
    assert f["iret_pa_per_bit"] == pytest.approx(10.0, rel=1e-6)
    assert f["iret_vdd_pa"] == pytest.approx(-3.0, rel=1e-6)


@pytest.mark.parametrize("so", [(0.2, 0.1), (0.1, 0.2)])
def test_highest_so_either_column(tmp_path, so):
    ret_file(tmp_path, so=so)
    rc, f, err = run("retention", tmp_path)
    assert rc == 0, err
    assert f["ret_so_max_mv"] == pytest.approx(200.0, abs=0.01)
    assert f["ret_so_peak_mv"] == pytest.approx(200.0, abs=0.01)


def test_lost_cell_fails_the_row(tmp_path):
    ret_file(tmp_path, flip=(3, 5))
    rc, f, err = run("retention", tmp_path)
    assert rc == 0, err
    assert f["cells_kept"] == 255 and f["retention_ok"] == 0


def test_wrong_read_fails_the_row(tmp_path):
    ret_file(tmp_path, bad_read=4)
    rc, f, err = run("retention", tmp_path)
    assert rc == 0, err
    assert f["reads_ok"] == 3 and f["retention_ok"] == 0


@pytest.mark.parametrize("kw, words", [
    (dict(drop="xm.xarr.qb7_9"), "qb7_9"),
    (dict(garble=True), "columns"),
    (dict(vdd_stays=True), "never off"),
    (dict(n_exit=plan.N_EXIT - 1), "CLK rises"),
    (dict(slpc_stuck=True), "SLPC does not follow"),
])
def test_bad_input_fails(tmp_path, kw, words):
    ret_file(tmp_path, **kw)
    rc, f, err = run("retention", tmp_path)
    assert rc != 0 and not f and words in err


def test_missing_file_fails(tmp_path):
    rc, f, err = run("retention", tmp_path)
    assert rc != 0 and not f and "no waveform file" in err


def test_plan_reads_and_write():
    w = plan.words()
    reads = plan.expected_reads()
    assert [a for _, a, _ in reads] == list(plan.READS) + [plan.WRITE]
    assert 15 in plan.READS
    assert reads[-1][2] == w[plan.WRITE] ^ 0xFFFF
    assert plan.final_words()[plan.WRITE] == w[plan.WRITE] ^ 0xFFFF
    # the seed gives words with both values in every lane
    assert all(0 < sum((x >> b) & 1 for x in w) < 16 for b in range(16))


def test_generated_preload_and_supply_order():
    import re
    from benches import gen_retention
    text = gen_retention.text()
    w = plan.words()
    for r in range(16):
        for c in range(16):
            b = (w[r] >> c) & 1
            q = "{vdd}" if b else "0"
            assert f"v(xm.xarr.q{r}_{c})={q} " in text
    # VDD falls first and rises last; VDDA falls after VDD and rises before it
    vdd = text[text.index("Vvdd VDD 0 PWL("):text.index("Vvdda VDDA")]
    vdda = text[text.index("Vvdda VDDA 0 PWL("):text.index("Vvdrv VDRV")]
    assert "{td0+1*tramp/20}" in vdd and "{td0+tramp+1*tramp/20}" in vdda
    assert "{td0+2*tramp+thret+tup+1*tup/40}" in vdd and "{td0+2*tramp+thret+1*tup/40}" in vdda
    # SLP up while CLK is low before the entry, down in exit cycle 0's low phase
    assert re.search(r"^Vslp slp_s 0 PWL\(0 0 \{3\*tper\} 0 .* \{tx\+1\.75\*tper\} \{vdd\}", text, re.M)
