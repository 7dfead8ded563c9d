"""Synthetic waveforms for the tests of the macro benches' measurements: ngspice wrdata files
(a header of vector names, one row a time point) and piecewise-linear edges, and a runner that
starts a measurement as signoff does (`python3 -m meas.NAME` in the run folder SIGNOFF_DIR)."""
import os
import subprocess
import sys

import numpy as np

VDD = 1.2


def run(module, folder):
    """Run meas.MODULE on FOLDER; return (exit code, {figure: value}, stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, "-m", "meas." + module], env=env,
                       capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split(" = ")
        figs[k] = float(v)
    return p.returncode, figs, p.stderr


def write(path, cols):
    names = list(cols)
    mat = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in mat:
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def ramp_wave(t, events, v0):
    """events: list of (t_start_ns, level); 0.1 ns ramps."""
    tp, vp = [0.0], [v0]
    for ts, lv in events:
        tp += [ts, ts + 0.1]
        vp += [vp[-1], lv]
    tp.append(t[-1] * 1e9 + 1)
    vp.append(vp[-1])
    return np.interp(t * 1e9, tp, vp)
