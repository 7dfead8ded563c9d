"""The checkerboard's cycle plan (architecture section 5; design review R3 and R5).

Words 15, 14, 13 and 11 and 7 (the far row and its four one-bit neighbours, so every address line
joins two words of opposite data), data by the parity of the address's ones: in the first pattern
15 (four ones, even) takes 0x5555 and the others (three ones, odd) take 0xAAAA; the second pattern
is the inverse. Every read changes all 16 outputs: reads alternate between 0x5555 and 0xAAAA.

Order (23 cycles):
  idle under reset; the five writes of the first pattern, RST_N asserted in the high phase of the
  last (word 7) and held through the next cycle, which presents a write of 0x0000 to word 15 and
  must stay idle (no word line) while the write before it stands (R3); then every word written
  before the reset is read back. Reads of the first pattern's 0xAAAA words alternate with reads of
  0x5555: word 15 first (that read sets Q and is not scored), then each second-pattern word is
  written just before it is read, after its first-pattern read, so no read is a spacer:
    R15 R14 R15 R13 | W14' R14' | R11 | W13' R13' | R7 | W11' R11' | W15' R15' | W7' R7'
  Ten scored reads: every word once in each pattern.

Used by benches/gen_stim.py (the stimulus) and meas/checkerboard.py (the
scoring), so both read the same plan.
"""

WORDS = (15, 14, 13, 11, 7)


def pattern(inverse):
    a, b = (0xAAAA, 0x5555) if inverse else (0x5555, 0xAAAA)
    return {w: (a if w == 15 else b) for w in WORDS}


# After the first pattern and the reset: (op, word, pattern); pattern 0 is the first, 1 the inverse.
# The first read (word 15) sets Q and is not scored; its second read is.
TAIL = (("read", 15, 0), ("read", 14, 0), ("read", 15, 0), ("read", 13, 0),
        ("write", 14, 1), ("read", 14, 1), ("read", 11, 0),
        ("write", 13, 1), ("read", 13, 1), ("read", 7, 0),
        ("write", 11, 1), ("read", 11, 1), ("write", 15, 1), ("read", 15, 1),
        ("write", 7, 1), ("read", 7, 1))


def cycles():
    """List of cycles: dict(op, addr, data, scored, rst); op is idle, write or read.

    rst is the RST_N level through the cycle's scheduled input window: 'low' holds RST_N low,
    'pulse' drives it low at the hold time after this cycle's CLK rise (in the high phase).
    """
    out = [dict(op="idle", addr=15, data=0x0000, scored=False, rst="low", ce=1, we=1)]
    first = pattern(False)
    for i, w in enumerate(WORDS):
        last = i == len(WORDS) - 1
        out.append(dict(op="write", addr=w, data=first[w], scored=False,
                        rst="pulse" if last else "high", ce=1, we=1))
    # reset cycle: a write of 0x0000 to word 15 is presented while RST_N is low
    out.append(dict(op="idle", addr=15, data=0x0000, scored=False, rst="low", ce=1, we=1))
    data = (first, pattern(True))
    first_read = True
    for op, w, pat in TAIL:
        if op == "write":
            out.append(dict(op="write", addr=w, data=data[pat][w], scored=False, rst="high",
                            ce=1, we=1))
        else:
            out.append(dict(op="read", addr=w, data=data[pat][w], scored=not first_read,
                            rst="high", ce=1, we=0))
            first_read = False
    return out


def scored_bits():
    return 16 * sum(1 for c in cycles() if c["scored"])
