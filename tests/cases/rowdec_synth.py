"""Synthetic waveforms for tests/test_rowdec_meas.py, in the wrdata layout of benches/rowdec.sp.

A waveform is a set of linear ramps on a 10 ps grid. Every crossing that meas/rowdec.py
measures is placed at a known time, so each figure has an exact answer:

  CLK 50% rise of cycle k at (k+1)*PER; the cycle's word line rises through 50% at CLK + rise[k]
  (ramp of 0.2 ns) and falls through 10% at CLK + PER/2 + 0.98 ns; PCHB passes 90% m1[k] before the
  word line's 10% rise and falls through 90% m2[k] after its 10% fall; WDEN falls through 50% m3[k]
  after it (write cycles), LOPEN rises through 50% m4[k] after it. The cycle's enable (WENB or RENB)
  falls through 90% at CLK + 0.3 ns; the predecode lines take the cycle's address with ramps that
  end (10% or 90%) m6[k] before it. The decoder's supply current is -1 mA over the write cycles and
  -0.5 mA from the first read on.
"""
import numpy as np

VDD = 1.2
PER = 10e-9
NCYC = 32
STEP = 10e-12
NS = 1e-9
ROWS = 16


def plan():
    return [("write", r) for r in range(ROWS)] + [("read", r) for r in range(ROWS)]


def line_name(op, row):
    return f"{'w' if op == 'write' else 'r'}wl{row}"


class Wave:
    def __init__(self, ncyc=NCYC):
        self.t = np.arange(0.0, (ncyc + 1) * PER + STEP / 2, STEP)

    def ramp(self, v, start, dur, v0, v1):
        """From v0 to v1 linearly over [start, start+dur]; v1 held after, until the next ramp."""
        m = self.t >= start
        frac = np.clip((self.t[m] - start) / dur, 0.0, 1.0)
        v[m] = v0 + (v1 - v0) * frac

    def trapezoid(self, v, rise_start, fall_start, dur, level):
        """Adds (as a maximum) a trapezoid: 0 to level over [rise_start, +dur], back over
        [fall_start, +dur]; other pulses on the same line are kept."""
        up = np.clip((self.t - rise_start) / dur, 0.0, 1.0)
        down = np.clip((self.t - fall_start) / dur, 0.0, 1.0)
        np.maximum(v, level * (up - down), out=v)

    def pulse(self, v, t_rise50, t_fall50, dur=0.2 * NS, level=VDD):
        """A pulse to level, its 50% (of level) crossings at the given times."""
        self.ramp(v, t_rise50 - dur / 2, dur, 0.0, level)
        self.ramp(v, t_fall50 - dur / 2, dur, level, 0.0)


def default_spec():
    """Per-cycle timing and the selected lines; tests edit it before calling build()."""
    spec = {"rise": [0.4] * NCYC, "m1": [0.3] * NCYC, "m2": [0.25] * NCYC, "m3": [0.35] * NCYC,
            "m4": [0.4] * NCYC, "m6": [1.2] * NCYC, "lines": [[line_name(op, r)] for op, r in plan()],
            "level": [VDD] * NCYC, "runts": [], "ncyc": NCYC}
    return spec


def build(spec):
    """{name: array} with the vector names of the bench's wrdata header."""
    ncyc = spec["ncyc"]
    w = Wave(ncyc)
    t = w.t
    names = ["clk", "vdec", "vvdec#branch", "pchb", "wden", "lopen"]
    names += [f"wwl{r}" for r in range(ROWS)] + [f"rwl{r}" for r in range(ROWS)]
    pre = [f"xdut.pan{i}" for i in range(4)] + [f"xdut.pbn{i}" for i in range(4)]
    names += pre + ["xdut.wenb", "xdut.renb"]
    v = {n: np.zeros_like(t) for n in names}
    v["xdut.wenb"][:] = VDD
    v["xdut.renb"][:] = VDD
    v["vdec"][:] = VDD
    v["vvdec#branch"][:] = np.where(t < (16 + 1) * PER, -1e-3, -0.5e-3)
    v["lopen"][:] = VDD
    v["pchb"][:] = 0.0
    ops = plan()

    def predecode(row):
        return [0.0 if i == row % 4 else VDD for i in range(4)] + \
               [0.0 if i == row // 4 else VDD for i in range(4)]
    for name, level in zip(pre, predecode(ops[0][1])):
        v[name][:] = level
    for k in range(ncyc):
        c = (k + 1) * PER
        # predecode: 0.2 ns ramps ending (10% or 90%) m6 before the enable's 90% fall at c + 0.3 ns
        en = "xdut.wenb" if ops[k][0] == "write" else "xdut.renb"
        w.ramp(v[en], c + 0.28 * NS, 0.2 * NS, VDD, 0.0)
        w.ramp(v[en], c + PER / 2 + 0.5 * NS, 0.2 * NS, 0.0, VDD)
        start = c + 0.3 * NS - spec["m6"][k] * NS - 0.18 * NS
        prev = predecode(ops[k - 1][1]) if k else predecode(ops[0][1])
        for name, a, b in zip(pre, prev, predecode(ops[k][1])):
            if a != b:
                w.ramp(v[name], start, 0.2 * NS, a, b)
        w.pulse(v["clk"], c, c + PER / 2, dur=0.1 * NS)
        r50 = c + spec["rise"][k] * NS
        # word line: 0.2 ns ramps; 10% of the rise 0.08 ns before its 50%, fall 10% at f10
        f10 = c + PER / 2 + 0.98 * NS
        t10r = r50 - 0.08 * NS
        for name in spec["lines"][k]:
            w.trapezoid(v[name], r50 - 0.1 * NS, f10 - 0.18 * NS, 0.2 * NS, spec["level"][k])
        # PCHB: 90% rise m1 before t10r (0.1 ns ramp), 90% fall m2 after f10
        p90 = t10r - spec["m1"][k] * NS
        w.ramp(v["pchb"], p90 - 0.09 * NS, 0.1 * NS, 0.0, VDD)
        pf90 = f10 + spec["m2"][k] * NS
        w.ramp(v["pchb"], pf90 - 0.01 * NS, 0.1 * NS, VDD, 0.0)
        # WDEN on write cycles: up at CLK + 0.3 ns, 50% fall m3 after f10
        if ops[k][0] == "write":
            w.pulse(v["wden"], c + 0.3 * NS, f10 + spec["m3"][k] * NS)
        # LOPEN: down at CLK + 0.2 ns, 50% rise m4 after f10
        lo = f10 + spec["m4"][k] * NS
        w.ramp(v["lopen"], c + 0.1 * NS, 0.2 * NS, VDD, 0.0)
        w.ramp(v["lopen"], lo - 0.1 * NS, 0.2 * NS, 0.0, VDD)
    for k, name, level in spec["runts"]:
        c = (k + 1) * PER
        w.trapezoid(v[name], c + 2 * NS, c + 2.3 * NS, 0.3 * NS, level)
    return t, v


def write(path, spec, drop=None, garble=False):
    """The wrdata file: header of vector names, one row a time point. drop leaves a vector out;
    garble puts a non-number in a row halfway down."""
    t, v = build(spec)
    names = [n for n in v if n != drop]
    cols = np.column_stack([t] + [v[n] for n in names])
    np.savetxt(path, cols, fmt="%.9e", header=" ".join(["time"] + names), comments="")
    if garble:
        with open(path) as f:
            lines = f.readlines()
        mid = len(lines) // 2
        lines[mid] = lines[mid].replace("e", "x", 3)
        with open(path, "w") as f:
            f.writelines(lines)
