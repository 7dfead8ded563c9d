"""Waveform reading and crossing times for the dactyl benches' post scripts.

A bench writes its waveforms with ngspice's wrdata after `set wr_singlescale` and `set wr_vecnames`:
one header line of vector names (node names such as xm.wwl0, currents such as vvdd#branch), then
one row of numbers a time point. Every function here raises
WaveError on missing or garbled input; none returns a default figure.
"""
import math
import os

import numpy as np


class WaveError(Exception):
    """Missing, garbled or unusable waveform data."""


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise WaveError("SIGNOFF_DIR is not set: run this as a bench's post script")
    return d


def read_wrdata(path):
    """Return {name: array}, names lower-cased, with 'time' first. Raises WaveError."""
    if not os.path.isfile(path):
        raise WaveError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for n, line in enumerate(f, start=2):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != len(header):
                raise WaveError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise WaveError(f"{path}:{n}: not a number in {line.strip()[:60]!r}")
    if not header or header[0].lower() != "time":
        raise WaveError(f"{path}: header must start with 'time' (set wr_vecnames, wr_singlescale)")
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise WaveError(f"{path}: time does not increase")
    names = [h.lower() for h in header]
    out = {}
    for i, name in enumerate(names):
        if name in out:
            # `wrdata FILE all` lists the scale again as a vector of its own
            if name == "time" and np.array_equal(out[name], data[:, i]):
                continue
            raise WaveError(f"{path}: vector {name} appears twice")
        out[name] = data[:, i]
    return out


def need(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"vector {name} missing from the waveform file")


def crossings(t, v, level, edge):
    """Times at which v crosses level, edge 'rise' or 'fall', linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t0 + frac * (t1 - t0)


def clock_rises(t, clk, vdd, settle=0.5e-9):
    """CLK's 50% rises after which CLK stands above 90% of vdd `settle` later: a clock edge, not the
    start-up wobble of the clock's driver in a run started from its initial conditions."""
    out = []
    for r in crossings(t, clk, 0.5 * vdd, "rise"):
        if r + settle <= t[-1] and np.interp(r + settle, t, clk) > 0.9 * vdd:
            out.append(float(r))
    return np.array(out)


def first_crossing(t, v, level, edge, start, stop=math.inf):
    """First crossing in [start, stop), or None."""
    c = crossings(t, v, level, edge)
    c = c[(c >= start) & (c < stop)]
    return float(c[0]) if len(c) else None


def last_crossing(t, v, level, edge, start, stop):
    """Last crossing in [start, stop), or None."""
    c = crossings(t, v, level, edge)
    c = c[(c >= start) & (c < stop)]
    return float(c[-1]) if len(c) else None


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise WaveError(f"time {when:.4g} s lies outside the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def peak(t, v, start, stop):
    m = (t >= start) & (t < stop)
    if not np.any(m):
        raise WaveError(f"no time points in [{start:.4g}, {stop:.4g})")
    return float(np.max(v[m]))


def integrate(t, v, start, stop):
    """Trapezoidal integral of v over [start, stop], ends interpolated."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise WaveError(f"interval [{start:.4g}, {stop:.4g}] outside the waveform or empty")
    inner = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inner], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)))


def steady_supply(waves, name):
    """The supply voltage on node NAME; refuses one that is not a steady 0.5 to 2 V."""
    v = need(waves, name)
    vdd = float(np.median(v))
    if not 0.5 < vdd < 2.0 or np.max(np.abs(v - vdd)) > 0.05 * vdd:
        raise WaveError(f"supply {name} is not a steady 0.5 to 2 V (median {vdd:.3g} V)")
    return vdd


def cycle_windows(t, clk, vdd, ncyc):
    """[(start, end)] of each cycle, from one CLK 50% rise to the next (the last to the data's
    end); refuses a count of rises other than ncyc."""
    rises = crossings(t, clk, 0.5 * vdd, "rise")
    if len(rises) != ncyc:
        raise WaveError(f"{len(rises)} CLK rises in the data, the plan has {ncyc} cycles")
    ends = list(rises[1:]) + [float(t[-1])]
    return [(float(a), float(b)) for a, b in zip(rises, ends)]


# Logic levels for counting transitions, fractions of VDD: past them Q has passed VDD/2, near which
# the next gate switches, by a tenth of VDD; noise on a slow edge within that is not counted twice.
LOW, HIGH = 0.4, 0.6


def transitions(t, v, vdd, start, stop):
    """Transitions of v in [start, stop] between logic levels, with hysteresis.

    The level at start is the side of VDD/2 that v stands on there. A transition completes when v
    passes above HIGH*vdd while at level 0, or below LOW*vdd while at level 1; a pulse that passes
    both ways counts two, one that stays inside the band none. v is piecewise linear between the
    samples, so its extremes are samples and none is missed. Raises WaveError on a non-finite
    sample, a supply that is not positive or a window outside the data or empty."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or len(t) < 2:
        raise WaveError("time and vector differ in length or hold fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveError("non-finite samples")
    if not (math.isfinite(vdd) and vdd > 0):
        raise WaveError(f"supply {vdd} V")
    if not (t[0] <= start < stop <= t[-1]):
        raise WaveError(f"window [{start:.4g}, {stop:.4g}] outside the waveform or empty")
    inner = (t > start) & (t < stop)
    w = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    level = 1 if w[0] >= 0.5 * vdd else 0
    # outside the band every sample sets the level; inside it holds the level
    out = w[(w > HIGH * vdd) | (w < LOW * vdd)] > HIGH * vdd
    states = np.concatenate(([level], out.astype(int)))
    return int(np.count_nonzero(np.diff(states)))


def most_transitions(w, vdd, windows, names):
    """(count, name, cycle) of the most transitions of one vector in one window, over the vectors
    `names` of the waveforms w and the windows {cycle: (start, stop)}; the first in cycle order,
    then in the order of names, among equals. Raises WaveError on no windows, no names or a missing
    vector."""
    if not windows or not names:
        raise WaveError("no cycles or no vectors to count transitions in")
    t = need(w, "time")
    best = None
    for cycle in sorted(windows):
        start, stop = windows[cycle]
        for name in names:
            n = transitions(t, need(w, name), vdd, start, stop)
            if best is None or n > best[0]:
                best = (n, name, cycle)
    return best


def fmt(name, value):
    if value is None or not math.isfinite(value):
        raise WaveError(f"figure {name} has no value")
    return f"{name} = {value:.6g}"
