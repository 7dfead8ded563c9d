#!/usr/bin/env python3
"""Writes the small GDS cases of tests/test_rules.py (layout/rules.py) into a folder:

    $PYTHON_EXE tests/cases/rules_make.py OUTDIR

Each case is a few rectangles in a top cell named "top" (dbu 1 nm), drawn on the SG13G2 layers that
layout/rules.py reads; the known answers are in the tests. Every case but the failing ones holds an
N+ area, a substrate tie and a narrow Metal1 strip, so that both rules can be measured.
Also writes garbled.gds: 4 kB of random bytes (fixed seed).
"""
import os
import random
import sys

import klayout.db as db

ACTIV, NSD_BLOCK, PSD, NWELL = (1, 0), (7, 21), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


class Case:
    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, ld, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, x, y, w=1.0, h=1.0, cell=None):
        """N+ active outside a well: Activ without pSD."""
        self.box(ACTIV, x, y, x + w, y + h, cell)

    def tie(self, x, y, w=1.0, h=1.0, cell=None):
        """A substrate tie: Activ under pSD, outside NWell."""
        self.box(ACTIV, x, y, x + w, y + h, cell)
        self.box(PSD, x - 0.2, y - 0.2, x + w + 0.2, y + h + 0.2, cell)

    def strip(self):
        """A narrow Metal1 strip, far from everything: no wide-metal rule applies to it."""
        self.box(M1, 0, -10, 0.16, -9)

    def base(self):
        """An N+ area 4 um from its tie, below the metal of the wide-space cases, and the strip."""
        self.nplus(0, -5)
        self.tie(5, -5)
        self.strip()

    def pair(self, ld, x, space, w1, w2, length, y=10.0, run=None):
        """A line w1 wide at x, and beside it, space away, a line w2 wide; both length long, or the
        second run long, centred on the first."""
        self.box(ld, x, y, x + w1, y + length)
        run = length if run is None else run
        y2 = y + (length - run) / 2
        self.box(ld, x + w1 + space, y2, x + w1 + space + w2, y2 + run)

    def write(self, path):
        self.layout.write(path)


def lu_tie(dx, dy=0.0):
    """An N+ area 1 x 1 um at the origin; a tie 1 x 1 um whose nearest corner is dx, dy from the
    N+ area's far corner (dy = 0: edge to edge, the farthest N+ point dx from the tie)."""
    c = Case()
    c.nplus(0, 0)
    c.tie(dx, dy)
    c.strip()
    return c


def lu_wells():
    """One N+ area (worst 29 um from the one tie) among what LU.b must not count: an n-tap in NWell
    far away (N+ inside a well), a p+ area inside NWell 2 um from the N+ (no substrate tie), an
    active area under nSD:block far away (neither N+ nor tie)."""
    c = Case()
    c.nplus(0, 0)
    c.tie(30, 0)
    c.box(NWELL, 2.5, -0.5, 4.5, 1.5)
    c.tie(3, 0)                        # pSD active, but in NWell: a p+ source/drain, not a tie
    c.box(NWELL, 99, -1, 102, 2)
    c.nplus(100, 0)                    # an n-tap: inside NWell
    c.box(ACTIV, 60, 0, 61, 1)
    c.box(NSD_BLOCK, 59.8, -0.2, 61.2, 1.2)
    c.strip()
    return c


def lu_order(first_far):
    """Two N+ areas 100 um apart, one with its tie 21 um away, one 23 um; the 23 um one drawn
    first and lower, or last and upper."""
    c = Case()
    gaps = [23.0, 21.0] if first_far else [21.0, 23.0]
    for k, gap in enumerate(gaps):
        c.nplus(0, 100 * k)
        c.tie(gap, 100 * k)
    c.strip()
    return c


def lu_hier(dx):
    """The tie in a child cell placed dx from the N+ area's far corner (the layout is flattened)."""
    c = Case()
    child = c.layout.create_cell("tie_cell")
    c.tie(0, 0, cell=child)
    c.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, 0))))
    c.nplus(0, 0)
    c.strip()
    return c


def only(*what):
    c = Case()
    if "nplus" in what:
        c.nplus(0, 0)
    if "tie" in what:
        c.tie(5, 0)
    if "m1" in what:
        c.strip()
    return c


def two_tops():
    c = lu_tie(5.0)
    other = c.layout.create_cell("other")
    c.box(M1, 0, 0, 1, 1, cell=other)
    return c


def wide(ld, space, w1=0.5, w2=0.2, length=5.0, run=None):
    c = Case()
    c.base()
    c.pair(ld, 0, space, w1, w2, length, run=run)
    return c


def wide_layers(space):
    """A 0.5 um line and a 0.2 um line space apart, on Metal3, Metal4 and Metal5 alike."""
    c = Case()
    c.base()
    for k, ld in enumerate((M3, M4, M5)):
        c.pair(ld, 10 * k, space, 0.5, 0.2, 5.0)
    return c


def wide_order(spaces, lds=(M1, M1)):
    """Pairs of lines side by side, 20 um apart, drawn in the order given. A Metal1..Metal5 pair is
    0.5 um by 0.2 um, 5 um long; a TopMetal2 pair 6 um by 2 um, 60 um long."""
    c = Case()
    c.base()
    for k, (space, ld) in enumerate(zip(spaces, lds)):
        if ld == TM2:
            c.pair(ld, 100 * k, space, 6.0, 2.0, 60.0)
        else:
            c.pair(ld, 100 * k, space, 0.5, 0.2, 5.0)
    return c


def shielded():
    """An 11 um Metal1 line, a 0.16 um line 0.2 um beside it and another 0.18 um beyond that, all
    12 um long: the far line is 0.54 um from the wide one, through the near line."""
    c = Case()
    c.base()
    c.pair(M1, 0, 0.2, 11.0, 0.16, 12.0)
    c.box(M1, 11.54, 10, 11.70, 22)
    return c


def notch(slot):
    """A Metal1 U: two 1 um arms 4 um long, slot apart, joined by a 1 um bar below them."""
    c = Case()
    c.base()
    c.box(M1, 0, 10, 2 + slot, 11)
    c.box(M1, 0, 11, 1, 15)
    c.box(M1, 1 + slot, 11, 2 + slot, 15)
    return c


CASES = {
    "lu_19": lambda: lu_tie(19.0),
    "lu_21": lambda: lu_tie(21.0),
    "lu_diag_19": lambda: lu_tie(13.0, 14.0),      # hypot 19.105 um
    "lu_diag_21": lambda: lu_tie(15.0, 15.0),      # hypot 21.213 um
    "lu_wells": lu_wells,
    "lu_order_far_first": lambda: lu_order(True),
    "lu_order_far_last": lambda: lu_order(False),
    "lu_hier_19": lambda: lu_hier(19.0),
    "lu_hier_21": lambda: lu_hier(21.0),
    "no_nplus": lambda: only("tie", "m1"),
    "no_tie": lambda: only("nplus", "m1"),
    "no_metal1": lambda: only("nplus", "tie"),
    "two_tops": two_tops,
    "m1_021": lambda: wide(M1, 0.21),
    "m1_023": lambda: wide(M1, 0.23),
    "m1_exactly_030": lambda: wide(M1, 0.21, w1=0.30),
    "m1_run_09": lambda: wide(M1, 0.21, run=0.9),
    "m1_run_11": lambda: wide(M1, 0.21, run=1.1),
    "m1_10um_059": lambda: wide(M1, 0.59, w1=11.0, w2=11.0, length=12.0),
    "m1_10um_061": lambda: wide(M1, 0.61, w1=11.0, w2=11.0, length=12.0),
    "m2_023": lambda: wide(M2, 0.23),
    "m2_025": lambda: wide(M2, 0.25),
    "m2_035_wide": lambda: wide(M2, 0.23, w1=0.35),
    "m2_10um_059": lambda: wide(M2, 0.59, w1=11.0, w2=11.0, length=12.0),
    "m2_10um_061": lambda: wide(M2, 0.61, w1=11.0, w2=11.0, length=12.0),
    "m2_10um_run9": lambda: wide(M2, 0.59, w1=11.0, w2=11.0, length=12.0, run=9.0),
    "m345_023": lambda: wide_layers(0.23),
    "tm2_49": lambda: wide(TM2, 4.9, w1=6.0, w2=2.0, length=60.0),
    "tm2_51": lambda: wide(TM2, 5.1, w1=6.0, w2=2.0, length=60.0),
    "tm2_run_40": lambda: wide(TM2, 4.9, w1=6.0, w2=2.0, length=60.0, run=40.0),
    "m1_order_020_first": lambda: wide_order((0.20, 0.21)),
    "m1_order_020_last": lambda: wide_order((0.21, 0.20)),
    "mixed_order_tm2_first": lambda: wide_order((4.0, 0.21), (TM2, M1)),
    "mixed_order_tm2_last": lambda: wide_order((0.21, 4.0), (M1, TM2)),
    "m1_both_wide_021": lambda: wide(M1, 0.21, w1=0.5, w2=0.5),
    "m2_both_wide_023": lambda: wide(M2, 0.23, w1=0.5, w2=0.5),
    "m1_10um_shielded": shielded,
    "m1_notch_021": lambda: notch(0.21),
    "m1_notch_023": lambda: notch(0.23),
}


def main(outdir):
    os.makedirs(outdir, exist_ok=True)
    for name, make in CASES.items():
        make().write(os.path.join(outdir, name + ".gds"))
    rng = random.Random(1)
    with open(os.path.join(outdir, "garbled.gds"), "wb") as f:
        f.write(bytes(rng.randrange(256) for _ in range(4096)))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_make.py OUTDIR")
    main(sys.argv[1])
