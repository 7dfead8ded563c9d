"""The access bench's cycle plan (architecture section 5; design review R9).

Word 15 (the far row; bit 15 is the far column) is preloaded with 0x0000 by .ic on its storage
nets, every other word with 0x0000 too (each column's 15 other cells then leak onto RBL, the worst
case for a read of 1), and every output latch with 1. Four cycles:
  0  read word 15, 0x0000: all 16 outputs fall; timed
  1  read word 0, 0x0000, right after a read of 0: every output must stay at 0 (an early output
     enable would lift it to 1 and let it fall back); scored, not timed
  2  write 0xFFFF into word 15
  3  read word 15, 0xFFFF: all 16 outputs rise; timed
"""


def cycles():
    return [
        dict(op="read", addr=15, data=0x0000, scored=True, timed=True, rst="high", ce=1, we=0),
        dict(op="read", addr=0, data=0x0000, scored=True, timed=False, rst="high", ce=1, we=0),
        dict(op="write", addr=15, data=0xFFFF, scored=False, timed=False, rst="high", ce=1, we=1),
        dict(op="read", addr=15, data=0xFFFF, scored=True, timed=True, rst="high", ce=1, we=0),
    ]
