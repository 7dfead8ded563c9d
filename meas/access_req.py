"""The read current that just meets the access row, from column runs with RD weakened.

benches/access_req.sp reads a 0 from the column's far cell in the second cycle, once for each
threshold step D of that cell's RD, and takes a lone cell's DC read current at the same step. For
each step:

    t_access(D) = t(Q falls through VDD/2) - t(CLK at the pin rises through VDD/2), second cycle

A step whose Q never falls while CLK is high has no access time (the read failed). The access
time grows with D; the current falls with it. The step that meets the limit t_max is found by
linear interpolation of t_access between the two steps that bracket it, and the read current there
by interpolating ln I at that step:

    D_req = D_a + (t_max - t_a) (D_b - D_a) / (t_b - t_a)
    I_req = exp(ln I_a + (D_req - D_a) (ln I_b - ln I_a) / (D_b - D_a))

Also reported from the nominal step (D = 0): its access time and RBL at the sense output's 50%
crossing (the dynamic trip of design review R15).

    python3 -m meas.access_req DIR     prints the figures of the run folder DIR
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from meas.waves import WaveError, first_crossing, fmt, need, read_wrdata, value_at

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "access_req.sp")
STEP_RE = re.compile(r"^areq\.step\s+(\S+)\s+(\S+)\s*$")


def read_steps(log_text):
    """{D: I_read} from the run's 'areq.step D IREAD' lines; refuses none, a repeat or garbage."""
    steps = {}
    for line in log_text.splitlines():
        if not line.startswith("areq.step"):
            continue
        m = STEP_RE.match(line.strip())
        if not m:
            raise WaveError(f"garbled step line: {line.strip()!r}")
        try:
            d, i = float(m.group(1)), float(m.group(2))
        except ValueError:
            raise WaveError(f"garbled step line: {line.strip()!r}")
        if not (math.isfinite(d) and math.isfinite(i)) or i <= 0:
            raise WaveError(f"step {m.group(1)}: read current {m.group(2)} is not a positive number")
        if d in steps:
            raise WaveError(f"step {m.group(1)} appears twice")
        steps[d] = i
    if len(steps) < 2:
        raise WaveError(f"{len(steps)} step lines in the run log; the bench makes several")
    return steps


def access_time(waves):
    """(t_access, RBL at SO's 50% rise) of the read in the second cycle; t_access is None when Q
    does not fall before CLK falls again (the read failed)."""
    t = need(waves, "time")
    clk, q = need(waves, "v(clk_p)"), need(waves, "v(q)")
    so, rbl = need(waves, "v(xsa.so)"), need(waves, "v(rbl)")
    vdd = float(np.max(clk))
    if not 0.5 < vdd < 2.0:
        raise WaveError(f"CLK's high level {vdd:.3g} V is not a supply of 0.5 to 2 V")
    half = 0.5 * vdd
    r1 = first_crossing(t, clk, half, "rise", t[0])
    r2 = None if r1 is None else first_crossing(t, clk, half, "rise", r1 + 1e-12)
    if r2 is None:
        raise WaveError("fewer than two CLK rises: the read is in the second cycle")
    f2 = first_crossing(t, clk, half, "fall", r2)
    stop = f2 if f2 is not None else float(t[-1])
    tq = first_crossing(t, q, half, "fall", r2, stop)
    ts = first_crossing(t, so, half, "rise", r2, stop)
    v_trip = value_at(t, rbl, ts) if ts is not None else None
    return (None if tq is None else tq - r2), v_trip


def required_current(points, t_max):
    """points: [(D, I, t_access or None)], sorted or not. Return (D_req, I_req) where the access
    time reaches t_max, by interpolation between the bracketing steps. Refuses a nominal step that
    already misses t_max, and a sweep that never reaches it."""
    pts = sorted(points)
    if len(pts) < 2:
        raise WaveError("fewer than two steps")
    d0, _, t0 = pts[0]
    if t0 is None or t0 >= t_max:
        raise WaveError(f"the first step (D = {d0}) already misses {t_max * 1e9:.3g} ns")
    # each pair's ta is the previous pair's tb, which has read within t_max by then
    for (da, ia, ta), (db, ib, tb) in zip(pts, pts[1:]):
        if tb is None:
            raise WaveError(f"access {ta * 1e9:.3g} ns at D = {da} and no read at D = {db}: "
                            "no time to interpolate; refine the sweep")
        if tb >= t_max:
            d_req = da + (t_max - ta) * (db - da) / (tb - ta)
            li = math.log(ia) + (d_req - da) * (math.log(ib) - math.log(ia)) / (db - da)
            return d_req, math.exp(li)
    raise WaveError(f"no step reaches {t_max * 1e9:.3g} ns: extend the sweep")


def run(run_dir, header, netlist):
    """Write and run the deck in run_dir; return the log text. Raises on a failed simulation."""
    top = os.path.join(run_dir, "access_req_top.sp")
    with open(top, "w") as f:
        f.write("* access_req: column reads with RD weakened (benches/access_req.sp)\n")
        f.write(f".include {header}\n.include {netlist}\n.include {DECK}\n.end\n")
    p = subprocess.run(["ngspice", "-b", top], cwd=run_dir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(run_dir, "access_req.log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or re.search(r"^Error", log, re.M):
        raise WaveError(f"ngspice failed on {top} (exit {p.returncode}); see access_req.log")
    return log


def analyse(run_dir, log_text, t_max):
    """The figures of one run folder: {name: value}."""
    steps = read_steps(log_text)
    points = []
    nominal = None
    for d, i in steps.items():
        waves = read_wrdata(os.path.join(run_dir, f"areq_{d:g}"))
        t_acc, v_trip = access_time(waves)
        points.append((d, i, t_acc))
        if d == 0:
            nominal = (i, t_acc, v_trip, float(np.max(need(waves, "v(clk_p)"))))
    if nominal is None or nominal[1] is None or nominal[2] is None:
        raise WaveError("no nominal step (D = 0) that reads")
    d_req, i_req = required_current(points, t_max)
    vdd = nominal[3]
    return {
        "i_nom_ua": nominal[0] * 1e6,
        "t_nom_ns": nominal[1] * 1e9,
        "rbl_trip_vdd": nominal[2] / vdd,
        "d_req_mv": d_req * 1e3,
        "i_req_ua": i_req * 1e6,
    }


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    d = argv[1]
    try:
        with open(os.path.join(d, "access_req.log")) as f:
            figs = analyse(d, f.read(), 6e-9)
        for k, v in figs.items():
            print(fmt(f"access_req.{k}", v))
    except (WaveError, OSError) as e:
        print(f"access_req: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
