#!/usr/bin/env python3
"""Idle leakage of the leakage bench (architecture sections 4 and 5; design review R10).

Reads $SIGNOFF_DIR/lk.txt: the branch currents of every block supply of two idle macros, one holding
all 0s (suffix 0) and one all 1s (suffix 1), sources vs_<block><state> with the blocks of BLOCKS.
Over the last WINDOW of the run (CLK low since its last fall, at least 5 ns before), each supply's
mean delivered current. Prints, each the worse of the two states:
  ileak_na_per_bit     VDDA (array, precharge, senses' front ends, SLP buffer) / 256 bits, nA: the
                       specification's row
  ileak_array_na_per_bit  the array's own supply / 256 bits, nA
  imacro_na_per_bit    the whole macro, (VDDA + VDD) / 256 bits, nA: the project's row (R10)
  ivdd_idle_na         VDD (the periphery), nA
  i_<block>_na         each block's supply, nA
A supply that sinks current on average, a missing supply or a run too short is an error (exit 1).
"""
import os
import sys

import numpy as np

from meas.waves import WaveError, crossings, fmt, integrate, need, read_wrdata, run_dir

BITS = 256
WINDOW = 5e-9
# block: (supply pin of dactyl_macro_split, the product's pin it belongs to)
BLOCKS = {"arr": "VDDA", "pre": "VDDA", "saa": "VDDA", "slp": "VDDA", "ctrl": "VDD", "dec": "VDD",
          "sa": "VDD", "wd": "VDD"}


def mean_delivered(t, i_branch, start, stop):
    # ngspice's branch current flows into the source's + node: a supply delivers negative current
    return -integrate(t, i_branch, start, stop) / (stop - start)


def leakage(w):
    """{figure: value in nA}."""
    t = need(w, "time")
    vdd = float(np.median(need(w, "vdrv")))
    if not vdd > 0.3:
        raise WaveError(f"supply reads {vdd} V")
    falls = crossings(t, need(w, "clk"), 0.5 * vdd, "fall")
    if len(falls) == 0:
        raise WaveError("CLK never fell")
    stop = float(t[-1])
    start = stop - WINDOW
    if start < falls[-1] + 5e-9:
        raise WaveError("run ends less than 10 ns after CLK's last fall")
    cur = {}
    for state in (0, 1):
        for blk in BLOCKS:
            name = f"vs_{blk}{state}#branch"
            i = mean_delivered(t, need(w, name), start, stop)
            if not i > 0:
                raise WaveError(f"{name} delivers {i:.3g} A on average: not a leakage")
            cur[blk, state] = i

    def worse(blocks):
        return max(sum(cur[b, s] for b in blocks) for s in (0, 1)) * 1e9

    vdda = [b for b, pin in BLOCKS.items() if pin == "VDDA"]
    vddp = [b for b, pin in BLOCKS.items() if pin == "VDD"]
    out = {"ileak_na_per_bit": worse(vdda) / BITS,
           "ileak_array_na_per_bit": worse(["arr"]) / BITS,
           "imacro_na_per_bit": worse(BLOCKS) / BITS,
           "ivdd_idle_na": worse(vddp)}
    for b in BLOCKS:
        out[f"i_{b}_na"] = worse([b])
    return out


def main():
    try:
        w = read_wrdata(os.path.join(run_dir(), "lk.txt"))
        lines = [fmt(k, v) for k, v in leakage(w).items()]
    except WaveError as e:
        sys.stderr.write(f"leakage: {e}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
