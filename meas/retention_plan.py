"""The retention bench's plan: the seeded preload and the accesses after exit."""
import numpy as np

# word r holds words()[r], from numpy's default_rng(SEED)
SEED = 20261226
# after exit: cycle 0 under reset, SLP falls in its low phase, cycle 1 idle, then reads of READS (the
# far row among them), a write of the complement of word WRITE's preload, its read
READS = (15, 0, 9)
WRITE = 6
N_EXIT = 7
FIRST_ACCESS = 2


def words():
    """The 16 preloaded words, word r at index r."""
    return [int(v) for v in np.random.default_rng(SEED).integers(0, 1 << 16, 16)]


def exit_cycles():
    """The cycles after exit, in order: dicts with op (idle, read, write), addr, data, rst (0 low)."""
    w = words()
    idle = dict(op="idle", addr=0, data=0)
    out = [dict(idle, rst=0), dict(idle, rst=1)]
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
