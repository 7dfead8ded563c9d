"""The checkerboard's cycle plan (architecture section 5; design review R3 and R5).

Words 15, 14, 13 and 11 and 7 (the far row and its four one-bit neighbours, so every address line
joins two words of opposite data), data by the parity of the address's ones: 15 (four ones, even)
takes 0x5555 and the others (three ones, odd) take 0xAAAA; then the inverse. Reads put 15 between
the others so every scored read changes all 16 outputs; the first read of each pattern sets Q to the
opposite of the next read and is not scored. RST_N is asserted in the high phase of the last write of
the second pattern and held through the next cycle, which presents a write of 0x0000 to word 15: that
cycle must stay idle (no word line), and the write before it must stand (R3).

Used by benches/gen_stim.py (the stimulus) and benches/checkerboard_meas.py (the
scoring), so both read the same plan.
"""

WORDS = (15, 14, 13, 11, 7)
READ_ORDER = (15, 14, 15, 13, 15, 11, 15, 7)   # first read sets Q; later reads of 15 are spacers


def pattern(inverse):
    a, b = (0xAAAA, 0x5555) if inverse else (0x5555, 0xAAAA)
    return {w: (a if w == 15 else b) for w in WORDS}


def cycles():
    """List of cycles: dict(op, addr, data, scored, rst); op is idle, write or read.

    rst is the RST_N level through the cycle's scheduled input window: 'low' holds RST_N low,
    'pulse' drives it low at the hold time after this cycle's CLK rise (in the high phase).
    """
    out = [dict(op="idle", addr=15, data=0x0000, scored=False, rst="low", ce=1, we=1)]
    for inverse in (False, True):
        data = pattern(inverse)
        for i, w in enumerate(WORDS):
            last = inverse and i == len(WORDS) - 1
            out.append(dict(op="write", addr=w, data=data[w], scored=False,
                            rst="pulse" if last else "high", ce=1, we=1))
        if inverse:
            # reset cycle: a write of 0x0000 to word 15 is presented while RST_N is low
            out.append(dict(op="idle", addr=15, data=0x0000, scored=False, rst="low", ce=1, we=1))
        seen = set()
        for i, w in enumerate(READ_ORDER):
            scored = i > 0 and w not in seen     # each word scored once a pattern; spacers are not
            if scored:
                seen.add(w)
            out.append(dict(op="read", addr=w, data=data[w], scored=scored, rst="high", ce=1, we=0))
    return out


def scored_bits():
    return 16 * sum(1 for c in cycles() if c["scored"])
