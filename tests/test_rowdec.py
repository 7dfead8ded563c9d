"""Tests of meas/rowdec.py on synthetic waveforms (tests/cases/rowdec_synth.py) with known
answers: every crossing it measures is placed at a known time."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import rowdec_synth as synth  # noqa: E402

SCRIPT = ["-m", "meas.rowdec"]


def run(tmp_path, spec, **kw):
    synth.write(tmp_path / "rowdec.txt", spec, **kw)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, *SCRIPT], capture_output=True, text=True, env=env, cwd=ROOT)
    figs = {}
    for line in r.stdout.splitlines():
        name, value = line.split("=")
        figs[name.strip()] = float(value)
    return r, figs


def ok(tmp_path, spec):
    r, figs = run(tmp_path, spec)
    assert r.returncode == 0, r.stderr
    return figs


def test_clean_run(tmp_path):
    spec = synth.default_spec()
    spec["rise"][5] = 0.7      # worst write
    spec["rise"][20] = 0.9     # worst read, and worst overall
    spec["m1"][7] = 0.12
    spec["m2"][25] = 0.05
    spec["m3"][9] = 0.1
    spec["m4"][18] = 0.15
    spec["m6"][14] = 0.3
    f = ok(tmp_path, spec)
    assert f["wl_ok"] == 32
    assert f["wl_rise_ns"] == pytest.approx(0.9, abs=2e-3)
    assert f["wwl_rise_ns"] == pytest.approx(0.7, abs=2e-3)
    assert f["rwl_rise_ns"] == pytest.approx(0.9, abs=2e-3)
    assert f["order1_pchb_wl_ns"] == pytest.approx(0.12, abs=2e-3)
    assert f["order2_wl_pchb_ns"] == pytest.approx(0.05, abs=2e-3)
    assert f["order3_wwl_wden_ns"] == pytest.approx(0.1, abs=2e-3)
    assert f["order4_wl_lopen_ns"] == pytest.approx(0.15, abs=2e-3)
    assert f["order6_pre_en_ns"] == pytest.approx(0.3, abs=2e-3)
    # 1.2 V x 1 mA x 10 ns per write cycle, 0.5 mA per read cycle
    assert f["e_write_pj"] == pytest.approx(12.0, rel=1e-3)
    assert f["e_read_pj"] == pytest.approx(6.0, rel=1e-3)


def test_worst_in_the_other_order(tmp_path):
    # worst write late and above the reads; worst margins early, read margins on read cycles
    spec = synth.default_spec()
    spec["rise"][3] = 0.6
    spec["rise"][12] = 1.1
    spec["rise"][30] = 0.5
    spec["m1"][29] = 0.2
    spec["m2"][2] = 0.1
    spec["m3"][15] = 0.2
    spec["m4"][31] = 0.22
    spec["m6"][27] = 0.7
    spec["m6"][4] = 0.9
    f = ok(tmp_path, spec)
    assert f["wl_rise_ns"] == pytest.approx(1.1, abs=2e-3)
    assert f["wwl_rise_ns"] == pytest.approx(1.1, abs=2e-3)
    assert f["rwl_rise_ns"] == pytest.approx(0.5, abs=2e-3)
    assert f["order1_pchb_wl_ns"] == pytest.approx(0.2, abs=2e-3)
    assert f["order2_wl_pchb_ns"] == pytest.approx(0.1, abs=2e-3)
    assert f["order3_wwl_wden_ns"] == pytest.approx(0.2, abs=2e-3)
    assert f["order4_wl_lopen_ns"] == pytest.approx(0.22, abs=2e-3)
    assert f["order6_pre_en_ns"] == pytest.approx(0.7, abs=2e-3)


def test_negative_margins(tmp_path):
    # PCHB reaching 90% after the word line passes 10%, and falling before it is down
    spec = synth.default_spec()
    spec["m1"][10] = -0.15
    spec["m2"][11] = -0.2
    spec["m6"][21] = -0.25      # a predecode line still moving after the enable starts to fall
    f = ok(tmp_path, spec)
    assert f["order1_pchb_wl_ns"] == pytest.approx(-0.15, abs=2e-3)
    assert f["order2_wl_pchb_ns"] == pytest.approx(-0.2, abs=2e-3)
    assert f["order6_pre_en_ns"] == pytest.approx(-0.25, abs=2e-3)


def test_each_fault_costs_one_cycle(tmp_path):
    spec = synth.default_spec()
    spec["lines"][3] = ["wwl4"]                 # wrong line
    spec["lines"][10] = ["wwl10", "wwl11"]      # double select
    spec["lines"][20] = []                      # missing pulse
    spec["runts"].append((27, "rwl3", 0.3 * synth.VDD))   # runt at 30% on another line
    f = ok(tmp_path, spec)
    assert f["wl_ok"] == 28


@pytest.mark.parametrize("level, count", [(0.08, 32), (0.12, 31)])
def test_runt_threshold_is_ten_percent(tmp_path, level, count):
    spec = synth.default_spec()
    spec["runts"].append((6, "rwl9", level * synth.VDD))
    assert ok(tmp_path, spec)["wl_ok"] == count


@pytest.mark.parametrize("level, count", [(0.45, 31), (0.55, 32)])
def test_select_threshold_is_half(tmp_path, level, count):
    spec = synth.default_spec()
    spec["level"][17] = level * synth.VDD
    assert ok(tmp_path, spec)["wl_ok"] == count


def fails(tmp_path, spec=None, **kw):
    r, figs = run(tmp_path, spec or synth.default_spec(), **kw)
    assert r.returncode != 0
    assert figs == {}
    assert r.stderr.strip()
    return r


def test_missing_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, *SCRIPT], capture_output=True, text=True, env=env)
    assert r.returncode != 0 and "no waveform file" in r.stderr and r.stdout == ""


def test_no_signoff_dir(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, *SCRIPT], capture_output=True, text=True, env=env)
    assert r.returncode != 0 and r.stdout == ""


def test_garbled_file(tmp_path):
    fails(tmp_path, garble=True)


def test_missing_vector(tmp_path):
    assert "rwl7" in fails(tmp_path, drop="rwl7").stderr
    assert "vvdec#branch" in fails(tmp_path, drop="vvdec#branch").stderr
    assert "xdut.pbn2" in fails(tmp_path, drop="xdut.pbn2").stderr


def test_truncated_run(tmp_path):
    spec = synth.default_spec()
    spec["ncyc"] = 20
    assert "CLK rises" in fails(tmp_path, spec).stderr


def test_no_cycle_selected(tmp_path):
    spec = synth.default_spec()
    spec["lines"] = [[] for _ in spec["lines"]]
    fails(tmp_path, spec)


# ---- the stimulus generator, benches/gen_rowdec_stim.py ------------------------------------------

GEN = os.path.join(ROOT, "benches", "gen_rowdec_stim.py")


def test_committed_stimulus_is_fresh(tmp_path):
    out = tmp_path / "fresh.inc"
    r = subprocess.run([sys.executable, GEN, str(out)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    with open(os.path.join(ROOT, "benches", "rowdec_stim.inc")) as f:
        assert out.read_text() == f.read(), "benches/rowdec_stim.inc is stale: rerun the generator"


@pytest.mark.parametrize("args", [[], ["x.txt"], ["a.inc", "b.inc"], ["no/such/dir/x.inc"], ["sub.inc"]])
def test_generator_refuses_bad_arguments(tmp_path, args):
    (tmp_path / "sub.inc").mkdir()
    before = sorted(os.listdir(tmp_path))
    r = subprocess.run([sys.executable, GEN] + args, capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode != 0 and r.stderr.strip()
    assert sorted(os.listdir(tmp_path)) == before


def test_stimulus_follows_the_plan():
    # cycle k's value is set up tsetup before rise k+1; A0 of cycle 1 (row 1) is 1, WE swaps at 16
    text = open(os.path.join(ROOT, "benches", "rowdec_stim.inc")).read().replace("\n+", "")
    a0 = next(ln for ln in text.splitlines() if ln.startswith("Va0"))
    assert "{1*tper+thold} 0 {1*tper+thold+tedge} {vdd}" in a0       # distractor of row 0
    enw = next(ln for ln in text.splitlines() if ln.startswith("Venw"))
    assert "{16*tper-tsetup} 0 {16*tper-tsetup+tedge} {vdd}" in enw  # row 15 write set up
    assert "{17*tper-tsetup}" not in enw                             # cycle 16 reads: no write
    # every row (the cell's devices with m=16, benches/wl_loads.inc) starts holding 0, on storage
    # nets that the loads file does have
    assert text.count(".ic ") == 2
    assert all(f"v(wlq{r})=0 v(wlqb{r})={{vdd}}" in text for r in range(16))
    loads = open(os.path.join(ROOT, "benches", "wl_loads.inc")).read().split()
    assert all(f"wlq{r}" in loads and f"wlqb{r}" in loads for r in range(16))
