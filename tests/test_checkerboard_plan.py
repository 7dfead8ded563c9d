"""Tests of meas/checkerboard_plan.py: the properties the checkerboard's scoring relies on."""
from meas import checkerboard_plan as plan


def test_every_scored_read_changes_all_outputs():
    cyc = plan.cycles()
    last = None
    for c in cyc:
        if c["op"] != "read":
            continue
        if c["scored"]:
            assert last is not None and (last ^ c["data"]) == 0xFFFF
        last = c["data"]


def test_ten_scored_reads_each_word_in_each_pattern():
    cyc = plan.cycles()
    scored = [(c["addr"], c["data"]) for c in cyc if c["scored"]]
    assert len(scored) == 10 and plan.scored_bits() == 160
    for w in plan.WORDS:
        assert {d for a, d in scored if a == w} == {plan.pattern(False)[w], plan.pattern(True)[w]}


def test_reset_cycle_follows_the_pulsed_write():
    cyc = plan.cycles()
    k = [i for i, c in enumerate(cyc) if c["rst"] == "pulse"]
    assert len(k) == 1 and cyc[k[0]]["op"] == "write" and cyc[k[0] + 1]["rst"] == "low"
    assert cyc[k[0] + 1]["op"] == "idle"


def test_reads_return_the_last_write():
    cyc = plan.cycles()
    for k, c in enumerate(cyc):
        if c["op"] == "read":
            w = [x for x in cyc[:k] if x["op"] == "write" and x["addr"] == c["addr"]]
            assert w and w[-1]["data"] == c["data"]
