"""The access bench's cycle plan (architecture section 5; design review R9).

Word 15 (the far row; bit 15 is the far column) is preloaded with 0x0000 by .ic on its storage
nets, every other word with 0x0000 too (each column's 15 other cells then leak onto RBL, the worst
case for a read of 1), and every output latch with 1. Cycle 0 reads 0 (all 16 outputs fall), cycle 1
writes 0xFFFF into word 15, cycle 2 reads 1 (all 16 outputs rise): three cycles.
"""


def cycles():
    return [
        dict(op="read", addr=15, data=0x0000, scored=True, rst="high", ce=1, we=0),
        dict(op="write", addr=15, data=0xFFFF, scored=False, rst="high", ce=1, we=1),
        dict(op="read", addr=15, data=0xFFFF, scored=True, rst="high", ce=1, we=0),
    ]
