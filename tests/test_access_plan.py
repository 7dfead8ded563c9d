"""Tests of meas/access_plan.py: four cycles, reads of 0, 0 after 0 and 1, all three scored."""
from meas import access_plan


def test_plan():
    cyc = access_plan.cycles()
    assert [c["op"] for c in cyc] == ["read", "read", "write", "read"]
    assert [c["addr"] for c in cyc] == [15, 0, 15, 15]
    assert [c["data"] for c in cyc] == [0x0000, 0x0000, 0xFFFF, 0xFFFF]
    assert [c["scored"] for c in cyc] == [True, True, False, True]
    # timed: the reads that move Q, 0 falling and 3 rising; cycle 1 must not move it
    assert [c["timed"] for c in cyc] == [True, False, False, True]
    assert [c["we"] for c in cyc] == [0, 0, 1, 0]
    assert all(c["ce"] == 1 and c["rst"] == "high" for c in cyc)


def test_read_of_0_after_0_needs_no_change_of_q():
    # the word read in cycle 1 is not the one written in cycle 2, and holds the .ic preload 0x0000
    cyc = access_plan.cycles()
    assert cyc[1]["addr"] != cyc[2]["addr"] and cyc[1]["data"] == cyc[0]["data"] == 0x0000
