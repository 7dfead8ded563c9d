"""Tests of meas/flow.py, the figures of the control logic's OpenROAD flow. Each test writes its
small logs into its own temporary folder."""
import os
import subprocess
import sys

import pytest

from meas import flow

ROUTE_OK = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 10.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""

ROUTE_TWO = ROUTE_OK.replace("= 0.", "= 2.")

DRC_TWO = """violation type: Short
	srcs: net1 net2
	bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2
violation type: Metal2.b
	srcs: net3
	bbox = ( 3.0, 2.0 ) - ( 3.2, 2.1 ) on Layer Metal2
"""


def sta_log(corner, setup, hold, untimed=("RCLK", "WCLK"), done=True):
    """A flow/sta.tcl output: setup and hold as [(slack, pin, kind)]."""
    lines = ["OpenROAD 26Q2", "Startpoint: ..."]
    for check, rows in (("setup", setup), ("hold", hold)):
        for slack, pin, kind in rows:
            lines.append(f"dactyl_sta_end corner={corner} check={check} kind={kind} "
                         f"slack_ns={slack} pin={pin}")
    lines += [f"dactyl_sta_unconstrained pin={p}" for p in untimed]
    if done:
        lines.append(f"dactyl_sta_done corner={corner}")
    return "\n".join(lines) + "\n"


SLOW = sta_log("slow", [(0.0633, "AL[3]", "output"), (0.8850, "we_l/D", "latch_borrow")],
               [(0.1455, "DL[1]/D", "check")])
FAST = sta_log("fast", [(0.3895, "AL[3]", "output")],
               [(0.2322, "DL[1]/D", "check"), (-0.0100, "DL[0]/D", "check")])


def write(tmp_path, **files):
    paths = {}
    for name, text in files.items():
        p = tmp_path / name
        p.write_text(text)
        paths[name] = str(p)
    return paths


def run(*args):
    p = subprocess.run([sys.executable, "-m", "meas.flow", *args], capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            figs[k] = float(v)
    return p.returncode, figs, p.stderr


def test_known_answer(tmp_path):
    f = write(tmp_path, route="" + ROUTE_OK, drc="", slow=SLOW, fast=FAST)
    rc, figs, err = run(f["route"], f["drc"], f["slow"], f["fast"])
    assert rc == 0, err
    # the setup's worst is the slow corner's output, the hold's the fast corner's negative one
    assert figs == {"route_violations": 0, "setup_slack_ns": 0.0633,
                    "hold_slack_ns": -0.0100}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(tmp_path, order):
    f = write(tmp_path, route=ROUTE_OK, drc="", slow=SLOW, fast=FAST)
    rc, figs, err = run(f["route"], f["drc"], f[order[0]], f[order[1]])
    assert rc == 0, err
    assert figs["setup_slack_ns"] == 0.0633
    assert figs["hold_slack_ns"] == -0.0100


def test_worst_within_a_corner_either_order():
    rows = [(0.5, "a", "output"), (0.2, "b", "output")]
    for r in (rows, rows[::-1]):
        w = flow.worst({"slow": {"setup": r, "hold": r}})
        assert w["setup"][:2] == (0.2, "b")


def test_route_count_matches_report(tmp_path):
    f = write(tmp_path, route=ROUTE_TWO, drc=DRC_TWO, slow=SLOW, fast=FAST)
    rc, figs, err = run(f["route"], f["drc"], f["slow"], f["fast"])
    assert rc == 0, err
    assert figs["route_violations"] == 2


def test_route_report_disagrees(tmp_path):
    f = write(tmp_path, route=ROUTE_OK, drc=DRC_TWO, slow=SLOW, fast=FAST)
    rc, figs, err = run(f["route"], f["drc"], f["slow"], f["fast"])
    assert rc == 1 and not figs and "report lists 2" in err


def test_route_log_without_count(tmp_path):
    f = write(tmp_path, route="[INFO DRT-0195] Start 0th optimization iteration.\n", drc="",
              slow=SLOW, fast=FAST)
    rc, figs, err = run(f["route"], f["drc"], f["slow"], f["fast"])
    assert rc == 1 and not figs and "Number of violations" in err


def test_missing_files(tmp_path):
    f = write(tmp_path, route=ROUTE_OK, slow=SLOW)
    rc, figs, err = run(f["route"], str(tmp_path / "none.rpt"), f["slow"])
    assert rc == 1 and not figs and "no file" in err
    rc, figs, err = run(f["route"], f["route"], str(tmp_path / "none.log"))
    assert rc == 1 and not figs


def test_no_sta_log(tmp_path):
    f = write(tmp_path, route=ROUTE_OK, drc="")
    rc, figs, err = run(f["route"], f["drc"])
    assert rc != 0 and not figs


@pytest.mark.parametrize("bad, message", [
    (SLOW.replace("slack_ns=0.0633", "slack_ns=abc"), "not a number"),
    (SLOW.replace("slack_ns=0.0633", "slack_ns=nan"), "not finite"),
    (SLOW.replace("dactyl_sta_done corner=slow\n", ""), "did not finish"),
    (SLOW + "dactyl_sta_end corner=slow check=setup slack_ns=0.1\n", "unreadable"),
    (SLOW.replace("pin=WCLK", "pin=AL[0]"), "not timed"),
    (sta_log("slow", [(0.1, "a", "output")], []), "no hold endpoints"),
    (sta_log("slow", [], [(0.1, "a", "check")]), "no setup endpoints"),
    (SLOW.replace("corner=slow check=hold", "corner=fast check=hold"), "corner fast"),
    ("", "did not finish"),
])
def test_garbled_sta_log(tmp_path, bad, message):
    f = write(tmp_path, route=ROUTE_OK, drc="", slow=bad, fast=FAST)
    rc, figs, err = run(f["route"], f["drc"], f["slow"], f["fast"])
    assert rc == 1 and not figs, err
    assert message in err


def test_corner_given_twice(tmp_path):
    f = write(tmp_path, route=ROUTE_OK, drc="", slow=SLOW)
    rc, figs, err = run(f["route"], f["drc"], f["slow"], f["slow"])
    assert rc == 1 and not figs and "given twice" in err
