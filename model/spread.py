"""The model's read-current spread against a transistor mismatch run (design review R7).

    python3 -m model.spread SAMPLES PARAMS OUT_CSV

SAMPLES: the folder of a mismatch run of the bench iread (signoff sim signoff/dactyl.toml iread
--corner ss --samples 100), holding one folder a sample (CORNER_sample_N/run.log, each printing
"iread_ua = X"). PARAMS: the model's parameters at the same corner (model_params.json, written by
the model bench in its run folder). OUT_CSV: the transistor samples, one line a sample
(sample,iread_ua), for the datasheet's plot.

Prints, as name = number: the transistor samples' count, mean and sigma (uA), the model's mean and
sigma over N_DRAWS draws of x ~ N(0, I_2) with the fixed seed SEED, and the ratio of the sigmas with
the transistor sigma's own relative standard error, 1 / sqrt(2 (n - 1)).
"""
import math
import os
import re
import sys

import numpy as np

from model import cell

N_DRAWS = 10 ** 6
SEED = 20261225
LINE = re.compile(r"^\s*iread_ua\s*=\s*(\S+)\s*$")


def read_samples(folder):
    """{sample number: read current in uA} from folder/*_sample_N/run.log; fails on a missing,
    repeated or non-finite value, or on fewer than 2 samples."""
    if not os.path.isdir(folder):
        raise ValueError(f"spread: no folder {folder}")
    out = {}
    for name in sorted(os.listdir(folder)):
        m = re.match(r"^\w+_sample_(\d+)$", name)
        if not m:
            continue
        log = os.path.join(folder, name, "run.log")
        if not os.path.isfile(log):
            raise ValueError(f"spread: {log} is missing")
        vals = []
        for line in open(log):
            lm = LINE.match(line)
            if lm:
                try:
                    vals.append(float(lm.group(1)))
                except ValueError:
                    raise ValueError(f"spread: {log}: not a number: {line.strip()!r}")
        if len(vals) != 1:
            raise ValueError(f"spread: {log} prints iread_ua {len(vals)} times, not once")
        if not (math.isfinite(vals[0]) and vals[0] > 0):
            raise ValueError(f"spread: {log}: iread_ua = {vals[0]} is not a positive number")
        out[int(m.group(1))] = vals[0]
    if len(out) < 2:
        raise ValueError(f"spread: {folder} holds {len(out)} samples; need at least 2")
    return out


def model_spread(p, n=N_DRAWS, seed=SEED):
    """Mean and sigma (A) of the model's read current over n draws (fixed seed)."""
    i = cell.read_current(np.random.default_rng(seed).standard_normal((n, 2)), p)
    return float(np.mean(i)), float(np.std(i, ddof=1))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m model.spread SAMPLES PARAMS OUT_CSV", file=sys.stderr)
        return 2
    try:
        samples = read_samples(argv[0])
        p = cell.Params.load(argv[1])
        mean_m, sigma_m = model_spread(p)
    except ValueError as e:
        print(f"model.spread: {e}", file=sys.stderr)
        return 1
    v = np.array([samples[k] for k in sorted(samples)])
    with open(argv[2], "w") as f:
        f.write(f"# read current of dactyl_bitcell under the kit's mismatch, {len(v)} samples, "
                f"corner {p.corner}, {p.vdd:g} V, {p.temp:g} C (signoff sim ... iread --samples)\n")
        f.write("sample,iread_ua\n")
        for k in sorted(samples):
            f.write(f"{k},{samples[k]:.6f}\n")
    n = len(v)
    mean_t, sigma_t = float(np.mean(v)), float(np.std(v, ddof=1))
    for name, val in (("samples", n), ("tran_mean_ua", mean_t), ("tran_sigma_ua", sigma_t),
                      ("model_mean_ua", mean_m * 1e6), ("model_sigma_ua", sigma_m * 1e6),
                      ("mean_err_pct", 100 * (mean_m * 1e6 / mean_t - 1)),
                      ("sigma_ratio", sigma_m * 1e6 / sigma_t),
                      ("tran_sigma_rel_se", 1 / math.sqrt(2 * (n - 1)))):
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
