"""Tests of meas/checkerboard.py on synthetic waveforms with known answers."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import cb_synth  # noqa: E402

SCRIPT = ["-m", "meas.checkerboard"]
NOMINAL = {"order1_pchb_wl_ns": 0.33, "order2_wl_pchb_ns": 0.33, "order3_wwl_wden_ns": 0.13,
           "order4_wl_in_ns": 1.33, "order5_latch_rbl_ns": 0.91, "order6_pre_en_ns": 0.92,
           "order7_wden_pchb_ns": 0.12}
# cycles of the plan (meas/checkerboard_plan.py): writes 1-5, 11, 14, 17, 19, 21; reads 7-10, 12,
# 13, 15, 16, 18, 20, 22; idle 0 and 6 (reset)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, *SCRIPT], env=env, capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split(" = ")
        figs[k] = float(v)
    return p.returncode, figs, p.stderr


def synth(tmp_path, **kw):
    names, mat = cb_synth.build(**kw)
    cb_synth.write(tmp_path, names, mat)
    rc, figs, err = run(tmp_path)
    assert rc == 0, err
    return figs


def test_nominal_known_answers(tmp_path):
    f = synth(tmp_path)
    assert f["bits_ok"] == 160
    assert f["idle_ok"] == 1
    for k, v in NOMINAL.items():
        assert f[k] == pytest.approx(v, abs=2e-3), k
    assert f["t_hold_pin_ns"] == pytest.approx(0.45, abs=2e-3)
    assert f["t_setup_pin_ns"] == pytest.approx(0.95, abs=2e-3)
    # WDEN 50% at r+0.35, the write word line's at r+0.6
    assert f["wden_lead_ns"] == pytest.approx(0.25, abs=2e-3)
    assert f["sec_per_cycle"] == pytest.approx(56.0 / 23, rel=1e-5)


def test_precharge_late_is_negative(tmp_path):
    # PCHB reaches 90% 0.5 ns later in cycle 3: its margin (1) becomes 0.33 - 0.5
    f = synth(tmp_path, shift={("pchb_up", 3): 0.5})
    assert f["order1_pchb_wl_ns"] == pytest.approx(-0.17, abs=2e-3)


@pytest.mark.parametrize("k_small, k_other", [(2, 20), (20, 2)])
def test_worst_margin_either_order(tmp_path, k_small, k_other):
    # two cycles with unequal late word lines: the smaller margin wins wherever it lies
    f = synth(tmp_path, shift={("wl_down", k_small): 0.30, ("wl_down", k_other): 0.10})
    assert f["order2_wl_pchb_ns"] == pytest.approx(0.03, abs=2e-3)


def test_write_driver_released_early(tmp_path):
    # cycle 14 writes word 13 of the second pattern
    f = synth(tmp_path, shift={("wden_down", 14): -0.8})
    assert f["order3_wwl_wden_ns"] == pytest.approx(-0.67, abs=2e-3)


def test_latches_reopen_early(tmp_path):
    f = synth(tmp_path, shift={("latch_move", 9): -2.0})
    assert f["order4_wl_in_ns"] == pytest.approx(-0.67, abs=2e-3)


def test_sense_latch_closes_late(tmp_path):
    f = synth(tmp_path, shift={("rclk_down", 22): 1.2})
    assert f["order5_latch_rbl_ns"] == pytest.approx(-0.29, abs=2e-3)


def test_output_stage_closes_late_on_qlen(tmp_path):
    # QLE falls in time, QLEN rises late: the later of the two closes the output stage
    f = synth(tmp_path, shift={("qlen_up", 22): 1.2})
    assert f["order5_latch_rbl_ns"] == pytest.approx(-0.29, abs=2e-3)


def test_output_stage_enable_missing(tmp_path):
    names, mat = cb_synth.build()
    i = names.index("xm.qlen")
    names = names[:i] + names[i + 1:]
    mat = mat[:, [j for j in range(mat.shape[1]) if j != i]]
    cb_synth.write(tmp_path, names, mat)
    rc, figs, err = run(tmp_path)
    assert rc != 0 and "qlen" in err and not figs


def test_predecode_late(tmp_path):
    # the next address reaches the predecoder 1.5 ns late: after the enable
    f = synth(tmp_path, shift={("predec_set", 9): 1.5})
    assert f["order6_pre_en_ns"] == pytest.approx(0.92 - 1.5, abs=2e-3)


def test_double_select_in_read_loses_word(tmp_path):
    # cycle 8 is the scored read of word 14 of the first pattern
    f = synth(tmp_path, extra_wl={8: "xm.rwl6"})
    assert f["bits_ok"] == 144


def test_wrong_write_line_loses_later_read(tmp_path):
    # the write of word 15 in pattern 1 (cycle 1) also raises WWL5: its scored read is lost
    f = synth(tmp_path, extra_wl={1: "xm.wwl5"})
    assert f["bits_ok"] == 144


def test_write_to_another_word_scores_loss_not_error(tmp_path):
    # a decoder slip: the write of word 15 in cycle 1 raises WWL7 instead of WWL15. The run is
    # scored (the word's later read is lost), and the write-driver margin is taken on WWL7.
    f = synth(tmp_path, skip_wl={1}, extra_wl={1: "xm.wwl7"})
    assert f["bits_ok"] == 144
    assert f["order3_wwl_wden_ns"] == pytest.approx(0.13, abs=2e-3)


def test_missing_word_line_loses_word(tmp_path):
    # cycle 22 is the scored read of word 7 of the second pattern
    f = synth(tmp_path, skip_wl={22})
    assert f["bits_ok"] == 144


def test_output_that_never_moves_scores_nothing(tmp_path):
    # a Q stuck at 1 is right on half the scored reads but never changed: it scores 0 of 10
    f = synth(tmp_path, stuck_q={3: 1})
    assert f["bits_ok"] == 150


def test_reset_cycle_that_is_not_idle(tmp_path):
    # cycle 6 is the cycle under reset
    f = synth(tmp_path, idle_wl={6: "xm.wwl15"})
    assert f["idle_ok"] == 0


def test_missing_file_fails(tmp_path):
    rc, figs, err = run(tmp_path)
    assert rc != 0 and not figs


def test_missing_vector_fails(tmp_path):
    names, mat = cb_synth.build()
    i = names.index("xm.xdec.renb")
    names = names[:i] + names[i + 1:]
    mat = mat[:, [j for j in range(mat.shape[1]) if j != i]]
    cb_synth.write(tmp_path, names, mat)
    rc, figs, err = run(tmp_path)
    assert rc != 0 and "renb" in err and not figs


def test_garbled_number_fails(tmp_path):
    names, mat = cb_synth.build()
    cb_synth.write(tmp_path, names, mat)
    p = tmp_path / "cb.txt"
    lines = p.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    rc, figs, err = run(tmp_path)
    assert rc != 0 and not figs


def test_cut_run_fails(tmp_path):
    # a run that stopped early has too few clock edges
    names, mat = cb_synth.build()
    cb_synth.write(tmp_path, names, mat[: len(mat) // 2])
    rc, figs, err = run(tmp_path)
    assert rc != 0 and "CLK" in err


def test_missing_wall_clock_fails(tmp_path):
    names, mat = cb_synth.build()
    cb_synth.write(tmp_path, names, mat)
    os.remove(tmp_path / "time1.txt")
    rc, figs, err = run(tmp_path)
    assert rc != 0


# Each ordering margin, unequal in two cycles, the smaller placed first and then last: the worst
# (least) is found either way. (figure, shift key, two cycles it applies to, shifts, expected)
ORDER_CASES = [
    ("order1_pchb_wl_ns", "pchb_up", (8, 20), (0.20, 0.10), 0.13),
    ("order2_wl_pchb_ns", "wl_down", (2, 20), (0.30, 0.10), 0.03),
    ("order3_wwl_wden_ns", "wden_down", (1, 14), (-0.10, -0.05), 0.03),
    ("order4_wl_in_ns", "latch_move", (9, 20), (-1.00, -0.50), 0.33),
    ("order5_latch_rbl_ns", "rclk_down", (8, 22), (0.50, 0.20), 0.41),
    ("order6_pre_en_ns", "predec_set", (9, 20), (0.50, 0.20), 0.42),
    ("order7_wden_pchb_ns", "pchb_down", (1, 14), (-0.10, -0.05), 0.02),
]


@pytest.mark.parametrize("fig, key, cycles, shifts, want", ORDER_CASES)
@pytest.mark.parametrize("swap", [False, True])
def test_each_margin_worst_either_order(tmp_path, fig, key, cycles, shifts, want, swap):
    a, b = (cycles[1], cycles[0]) if swap else cycles
    f = synth(tmp_path, shift={(key, a): shifts[0], (key, b): shifts[1]})
    assert f[fig] == pytest.approx(want, abs=2e-3)


def test_restore_before_drivers_off_is_negative(tmp_path):
    # restore (PCHB falling) 0.3 ns early in the write of cycle 17: 0.12 - 0.3
    f = synth(tmp_path, shift={("pchb_down", 17): -0.3})
    assert f["order7_wden_pchb_ns"] == pytest.approx(-0.18, abs=2e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_pin_hold_and_setup_least_either_order(tmp_path, swap):
    # hold 0.45 + shift, setup 0.95 - shift; the least of two unequal cycles either way
    ka, kb = (15, 5) if swap else (5, 15)
    f = synth(tmp_path, shift={("pin_hold", ka): -0.15, ("pin_hold", kb): -0.05,
                               ("pin_setup", ka): 0.35, ("pin_setup", kb): 0.15})
    assert f["t_hold_pin_ns"] == pytest.approx(0.30, abs=2e-3)
    assert f["t_setup_pin_ns"] == pytest.approx(0.60, abs=2e-3)


def test_no_latched_input_moving_fails(tmp_path):
    # ordering (4) cannot be measured when no latched input moves at all: an error, not a margin
    names, mat = cb_synth.build(latch_static=True)
    cb_synth.write(tmp_path, names, mat)
    rc, figs, err = run(tmp_path)
    assert rc != 0 and not figs and "ordering (4)" in err
