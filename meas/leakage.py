#!/usr/bin/env python3
"""Idle leakage of the leakage bench (architecture section 5).

Reads $SIGNOFF_DIR/lk.txt: the branch currents of VDDA and VDD of two idle macros (all 0s, all 1s).
Over the last 5 ns of the run (CLK low since its last fall, at least one period before), each
supply's mean delivered current. Prints ileak_na_per_bit (the worse VDDA current / 256 bits, in nA)
and ivdd_idle_na (the worse VDD current, the periphery, in nA). A supply that sinks current on
average, or a run too short, is an error (exit 1).
"""
import os
import sys

import numpy as np

from meas.waves import WaveError, crossings, fmt, integrate, need, read_wrdata, run_dir

BITS = 256
WINDOW = 5e-9


def mean_delivered(t, i_branch, start, stop):
    # ngspice's branch current flows into the source's + node: a supply delivers negative current
    return -integrate(t, i_branch, start, stop) / (stop - start)


def leakage(w):
    t = need(w, "time")
    vdd = float(np.median(need(w, "vdd0")))
    falls = crossings(t, need(w, "clk"), 0.5 * vdd, "fall")
    if len(falls) == 0:
        raise WaveError("CLK never fell")
    stop = float(t[-1])
    start = stop - WINDOW
    if start < falls[-1] + 5e-9:
        raise WaveError("run ends less than 10 ns after CLK's last fall")
    res = {}
    for name in ("vvdda0#branch", "vvdda1#branch", "vvdd0#branch", "vvdd1#branch"):
        i = mean_delivered(t, need(w, name), start, stop)
        if not i > 0:
            raise WaveError(f"{name} delivers {i:.3g} A on average: not a leakage")
        res[name] = i
    per_bit = max(res["vvdda0#branch"], res["vvdda1#branch"]) / BITS
    vdd_idle = max(res["vvdd0#branch"], res["vvdd1#branch"])
    return per_bit * 1e9, vdd_idle * 1e9


def main():
    try:
        w = read_wrdata(os.path.join(run_dir(), "lk.txt"))
        per_bit, vdd_idle = leakage(w)
        out = [fmt("ileak_na_per_bit", per_bit), fmt("ivdd_idle_na", vdd_idle)]
    except WaveError as e:
        sys.stderr.write(f"leakage_meas: {e}\n")
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
