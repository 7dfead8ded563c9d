"""The retention bench's plan: the seeded preload, the timeline and the accesses after exit.

Preload: word r holds WORDS[r], drawn from numpy's default_rng(SEED). Timeline (the deck's
parameters, seconds): one idle cycle with RST_N low at tper, SLP up at 3*tper, VDD down to 0 from
td0 over tramp, then VDDA down to vret over tramp, held for thret, VDDA back over tup, then VDD
over tup; exit cycles from tx: cycle k's CLK rises at tx + (k+1)*tper. Exit cycle 0 keeps RST_N
low over its rising edge, SLP falls a quarter period into cycle 1's low phase, cycles 1 and 2 are
idle, then the accesses: reads of READS, a write of the complement of word WRITE's preload, and its
read.
"""
import numpy as np

SEED = 20261226
READS = (15, 0, 9)
WRITE = 6
N_EXIT = 8
FIRST_ACCESS = 3


def words():
    """The 16 preloaded words, word r at index r."""
    return [int(v) for v in np.random.default_rng(SEED).integers(0, 1 << 16, 16)]


def exit_cycles():
    """The cycles after exit, in order: dicts with op (idle, read, write), addr, data, rst (0 low)."""
    w = words()
    idle = dict(op="idle", addr=0, data=0)
    out = [dict(idle, rst=0), dict(idle, rst=1), dict(idle, rst=1)]
    out += [dict(op="read", addr=a, data=0, rst=1) for a in READS]
    out.append(dict(op="write", addr=WRITE, data=w[WRITE] ^ 0xFFFF, rst=1))
    out.append(dict(op="read", addr=WRITE, data=0, rst=1))
    return out


def expected_reads():
    """(exit cycle, address, word expected on Q) for every read after exit."""
    w = words()
    out = []
    for k, c in enumerate(exit_cycles()):
        if c["op"] == "write":
            w[c["addr"]] = c["data"]
        elif c["op"] == "read":
            out.append((k, c["addr"], w[c["addr"]]))
    return out


def final_words():
    """Every word after the exit's accesses (the written word changed)."""
    w = words()
    for c in exit_cycles():
        if c["op"] == "write":
            w[c["addr"]] = c["data"]
    return w
