"""Tests of meas/access_plan.py: three cycles, reads of 0 and of 1 at the far word, both scored."""
from meas import access_plan


def test_plan():
    cyc = access_plan.cycles()
    assert [c["op"] for c in cyc] == ["read", "write", "read"]
    assert all(c["addr"] == 15 for c in cyc)
    assert cyc[0]["data"] == 0x0000 and cyc[2]["data"] == 0xFFFF and cyc[1]["data"] == 0xFFFF
    assert cyc[0]["scored"] and cyc[2]["scored"] and not cyc[1]["scored"]
