"""Tests of meas/column.py on the known-answer cases of tests/cases/column_gen.py."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = ["-m", "meas.column"]
GEN = os.path.join(CASES, "column_gen.py")
from meas import column as column_meas


def run(mode, *names, folder=CASES):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    p = subprocess.run([sys.executable, *SCRIPT, mode, *names], env=env, capture_output=True,
                       text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split(" = ")
        figs[k] = float(v)
    return p.returncode, figs, p.stderr


def test_cases_match_generator(tmp_path):
    """The committed cases are the generator's output."""
    p = subprocess.run([sys.executable, GEN, str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for name in os.listdir(tmp_path):
        with open(tmp_path / name) as a, open(os.path.join(CASES, name)) as b:
            assert a.read() == b.read(), name


def test_generator_refuses_bad_folder(tmp_path):
    p = subprocess.run([sys.executable, GEN, str(tmp_path / "none")], capture_output=True,
                       text=True)
    assert p.returncode != 0 and "nothing written" in p.stderr
    assert not os.path.exists(tmp_path / "none")


def test_known_answers_read0_worst():
    rc, f, err = run("column", "column_ok_a.txt")
    assert rc == 0, err
    assert f["read_ok"] == 2 and f["reads"] == 2
    assert f["write_ok"] == 2 and f["writes"] == 2
    assert f["t_rwl_q0_ns"] == pytest.approx(0.8, abs=1e-3)
    assert f["t_rwl_q1_ns"] == pytest.approx(0.3, abs=1e-3)
    assert f["t_rwl_q_ns"] == pytest.approx(0.8, abs=1e-3)
    assert f["t_wwl_flip_ns"] == pytest.approx(0.5, abs=1e-3)


def test_idle_current_known_answer():
    rc, f, err = run("column", "column_ok_a.txt")
    assert rc == 0, err
    assert f["i_idle_vdda_na"] == pytest.approx(3.0, rel=1e-3)
    assert f["i_idle_vdd_na"] == pytest.approx(7.0, rel=1e-3)


@pytest.mark.parametrize("order", [("column_ok_a.txt", "column_ok_b.txt"),
                                   ("column_ok_b.txt", "column_ok_a.txt")])
def test_idle_current_larger_of_runs_either_order(order):
    rc, f, err = run("column", *order)
    assert rc == 0, err
    assert f["i_idle_vdda_na"] == pytest.approx(5.0, rel=1e-3)
    assert f["i_idle_vdd_na"] == pytest.approx(7.0, rel=1e-3)


def test_idle_current_missing_supply_fails(tmp_path):
    text = open(os.path.join(CASES, "column_ok_a.txt")).read().replace("i(VDD) ", "i(VSS) ", 1)
    (tmp_path / "x.txt").write_text(text)
    rc, f, err = run("column", "x.txt", folder=str(tmp_path))
    assert rc != 0 and "i(vdd)" in err


def test_known_answers_read1_worst():
    """The same bench with the unequal delays the other way round: the worst follows."""
    rc, f, err = run("column", "column_ok_b.txt")
    assert rc == 0, err
    assert f["t_rwl_q0_ns"] == pytest.approx(0.4, abs=1e-3)
    assert f["t_rwl_q1_ns"] == pytest.approx(1.1, abs=1e-3)
    assert f["t_rwl_q_ns"] == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("order", [("column_ok_a.txt", "column_ok_b.txt"),
                                   ("column_ok_b.txt", "column_ok_a.txt")])
def test_worst_over_files_both_orders(order):
    rc, f, err = run("column", *order)
    assert rc == 0, err
    assert f["reads"] == 4 and f["read_ok"] == 4
    assert f["t_rwl_q0_ns"] == pytest.approx(0.8, abs=1e-3)
    assert f["t_rwl_q1_ns"] == pytest.approx(1.1, abs=1e-3)
    assert f["t_rwl_q_ns"] == pytest.approx(1.1, abs=1e-3)


def test_wrong_read_counts_and_fails():
    rc, f, err = run("column", "column_badread.txt")
    assert rc == 1
    assert f["read_ok"] == 1 and f["reads"] == 2
    assert "t_rwl_q_ns" not in f
    assert "failed" in err


def test_read_that_does_not_change_q_fails():
    rc, f, err = run("column", "column_nochange.txt")
    assert rc == 1 and "does not change Q" in err
    assert "t_rwl_q_ns" not in f


@pytest.mark.parametrize("name", ["column_short.txt", "column_garbled.txt", "column_nohead.txt",
                                  "column_nocol.txt", "column_missing.txt"])
def test_bad_data_fails(name):
    rc, f, err = run("column", name)
    assert rc == 2 and "bad data" in err
    assert f == {}


def test_bad_arguments_fail():
    assert run("colum", "column_ok_a.txt")[0] == 2
    assert run("column")[0] == 2
    assert run("keep", "column_keep_ok.txt", "column_keep_ok.txt")[0] == 2


def test_keep_holds():
    rc, f, err = run("keep", "column_keep_ok.txt")
    assert rc == 0, err
    assert f["keep_ok"] == 1
    assert f["rbl_end_v_frac"] == pytest.approx(0.97, abs=1e-3)
    assert f["t_hold_us"] == pytest.approx(1.9999, abs=1e-3)
    assert "t_decay_us" not in f


def test_keep_decay():
    rc, f, err = run("keep", "column_keep_decay.txt")
    assert rc == 0, err
    assert f["keep_ok"] == 0
    assert f["t_decay_us"] == pytest.approx(1.297, abs=1e-3)
    assert f["rbl_end_v_frac"] == pytest.approx(0.2005, abs=2e-4)


def test_keep_wrong_file_fails():
    rc, f, err = run("keep", "column_ok_a.txt")
    assert rc == 2 and f == {}


def test_crossings_direction_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(column_meas.crossings(t, v, 0.25, +1)) == pytest.approx([0.25])
    assert list(column_meas.crossings(t, v, 0.25, -1)) == pytest.approx([2.75])
    assert list(column_meas.crossings(t, v, 0.25, 0)) == pytest.approx([0.25, 2.75])


def test_worst_picks_largest_either_order():
    assert column_meas.worst([0.3e-9, 1.1e-9]) == 1.1e-9
    assert column_meas.worst([1.1e-9, 0.3e-9]) == 1.1e-9
    assert column_meas.worst([-0.4e-9, -0.1e-9]) == -0.1e-9
    with pytest.raises(column_meas.BenchError):
        column_meas.worst([])
