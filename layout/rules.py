#!/usr/bin/env python3
"""Two of the kit's layout rules, measured on a GDS by the project's own script (KLayout).

    $PYTHON_EXE layout/rules.py build/layout/dactyl_array.gds [--top dactyl_array]

Reads the GDS, takes its top cell (the only one, or --top) with everything under it flattened,
and measures:

LU.b   every part of an N+ area outside a well lies within 20 um of a substrate tie.
       lu_b_violations: the separate pieces of such N+ that lie farther than 20 um from every tie.
       lu_b_worst_um: the worst distance, the largest distance from any point of that N+ to its
       nearest tie (the one-sided Hausdorff distance), found to 1 nm. At most 20 means LU.b holds.
       Distances are Euclidean: the ties are swept by a polygon inscribed in the circle, which
       misses it by at most half a database unit, so a point is never counted nearer than it is.

Wide-metal space   the space beside a line wider than a width, over a parallel run longer than a
       length, is at least a space (Metal1: 0.22 um beside lines over 0.3 um wide; Metal2 to
       Metal5: 0.24 um beside lines over 0.39 um; both over a run above 1 um; 0.6 um where the
       width and the run both pass 10 um; TopMetal2: 5 um beside lines over 5 um, run above 50 um).
       wide_space_violations: the places where a space falls short of its rule, summed over the
       rules (one place short of two rules counts twice).
       wide_space_worst_um: of every space beside a wide line over a long-enough run and closer
       than twice its rule's space, the one that falls furthest short of its rule (the smallest
       space / required space); the line after it names its layer, rule and place. When no such
       space exists, the script says so in words and prints no wide_space_worst_um.

Where this is stricter than the kit's own deck (7_2_latchup.drc, 5_16_metal1.drc, 5_17_metaln.drc,
5_25_topmetal2.drc): the deck passes an N+ area when any part of it comes within 20 um of a tie,
and sizes the ties in steps with octagonal corners (reaching up to 8% farther off the axes); here
every part must, on a circle. The deck's wide-metal checks were seen to miss a space between two
lines that are both wide; here either line's wide side counts. TM2.bR is checked inside inductor
regions too.

Each figure is printed as "name = number". A missing or unreadable GDS, a missing or ambiguous top
cell, a layout with no N+ outside a well, no substrate tie or no Metal1 (a wrong file or layer
map) is an error: a message on stderr and exit status 2, with no figure printed.
"""
import argparse
import math
import os
import sys

import klayout.db as db

# ---- Layers (GDS layer, datatype) of SG13G2, as the kit's layer map (sg13g2.map) and its KLayout
# DRC deck (layers_def.drc, derivations in ihp-sg13g2.drc) define them.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)      # nSD:block keeps the n+ implant out of an active area
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)        # the deck cuts the 1 nm ring along a DigiSub edge out of the p-well
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0           # LU.b (the deck's latch-up table, 7_2_latchup.drc)

# The wide-metal rules: (rule, layer, width over, run over, space at least), all in um.
# M1.e/M1.f (5_16_metal1.drc), Mn.e/Mn.f (5_17_metaln.drc), TM2.bR (5_25_topmetal2.drc).
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for _m in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [("Mn.e", _m, 0.39, 1.0, 0.24), ("Mn.f", _m, 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class RulesError(Exception):
    """The layout cannot be measured (missing or garbled file, no top cell, wrong layers)."""


def load(path, top=None):
    """Read the GDS and return (layout, top cell)."""
    if not os.path.isfile(path):
        raise RulesError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise RulesError(f"cannot read {path} as a layout: {str(e).splitlines()[0]}") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RulesError(f"{path} has no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(c.name for c in tops)
        raise RulesError(f"{path} has several top cells ({names}): name one with --top")
    return layout, tops[0]


def shapes(layout, cell, ld):
    """The flattened, merged polygons of one (layer, datatype) under the cell; empty if absent."""
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b_layers(layout, cell):
    """N+ active outside a well, and substrate ties, as the kit's DRC deck derives them:

    pwell    = chip - PWell:block - NWell - (the 1 nm ring along a DigiSub edge)
    nactiv   = Activ - (pSD + nSD:block)          (ihp-sg13g2.drc)
    pactiv   = Activ & pSD
    nact_fet = nactiv & pwell                     (the N+ of LU.b)
    ptap     = pactiv & pwell                     (the substrate tie of LU.b)
    """
    def get(ld):
        return shapes(layout, cell, ld)

    activ, psd = get(ACTIV), get(PSD)
    digisub = get(DIGISUB)
    not_pwell = get(PWELL_BLOCK) + get(NWELL) + (digisub - digisub.sized(-1))
    nactiv = activ - (psd + get(NSD_BLOCK))
    pactiv = activ & psd
    return (nactiv - not_pwell).merged(), (pactiv - not_pwell).merged()


def disc(radius):
    """A regular polygon inscribed in the circle of this radius (dbu), with vertices on both axes
    and enough of them (a multiple of 4) that it misses the circle by at most 0.5 dbu (its corners
    rounded to the grid aside): every point of it lies within the radius."""
    n = 8
    while radius * (1 - math.cos(math.pi / n)) > 0.5:
        n *= 2
    pts = [db.Point(round(radius * math.cos(2 * math.pi * k / n)),
                    round(radius * math.sin(2 * math.pi * k / n))) for k in range(n)]
    return db.Polygon(pts)


def beyond(nplus, ties, radius):
    """The parts of nplus farther than radius (dbu) from every tie, Euclidean.

    Points within radius / sqrt(2) of a tie along both x and y (the tie sized by that, with square
    corners) are within the radius and need no disc; only the rest is tested, against the ties near
    it, each swept by the disc (the Minkowski sum).
    """
    rest = (nplus - ties.sized(int(radius / math.sqrt(2)))).merged()
    if rest.is_empty():
        return rest
    near = ties.interacting(rest.sized(radius + 1))
    return (rest - near.minkowski_sum(disc(radius))).merged()


def lu_b(nplus, ties, dbu):
    """LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.

    Returns (violations, worst_um, where): the separate pieces of N+ farther than 20 um from every
    tie; the largest distance from a point of N+ to its nearest tie, by bisection to 1 dbu (1 nm);
    and the centre (um) of one piece of the N+ left beyond the bisection's lower bound, near a worst
    point (a regular array has many equal ones).
    """
    violations = beyond(nplus, ties, round(LU_B_UM / dbu)).count()
    # bisection: N+ is left beyond lo (rest is that part, where the worst point lies) and none
    # beyond hi; the N+ and the ties are disjoint (n+ and p+ active), so something is left beyond 0
    box = (nplus + ties).bbox()
    lo, hi, rest = 0, math.ceil(math.hypot(box.width(), box.height())) + 1, nplus
    while hi - lo > 1:
        mid = (lo + hi) // 2
        left = beyond(rest, ties, mid)
        if left.is_empty():
            hi = mid
        else:
            lo, rest = mid, left
    centre = next(rest.each()).bbox().center()
    return violations, hi * dbu, (centre.x * dbu, centre.y * dbu)


def wide_parts(metal, width):
    """The parts of the metal wider than width (dbu): an opening by a square of that side, as the
    kit's deck does; a line exactly that wide vanishes."""
    half = width // 2
    return metal.sized(-half).sized(half)


def spaces_beside_wide(metal, width, run, space):
    """Edge pairs where a part of the metal wider than width (dbu) faces other metal (another line,
    or another part of the same one) closer than space (dbu), Euclidean, with a parallel run (the
    edges' projection on each other) above run (dbu).

    The wide part's side is taken only where it is the metal's own edge, so that the edge a wide
    part shares with a narrower part of its own line inside the metal faces nothing. Edges shielded
    by a line between them are not left out: a marker through a line overlaps the marker of the
    nearer space (itself closer) and merges with it when counted.
    """
    wide = wide_parts(metal, width)
    if wide.is_empty():
        return db.EdgePairs()
    sides = wide.edges() & metal.edges()
    return sides.separation_check(metal.edges(), space, False, db.Metrics.Euclidian, None,
                                  run + 1, None)


def wide_space(layout, cell):
    """The space beside a wide line: for each rule of WIDE_RULES, the metal beside a part of a line
    wider than the rule's width, over a parallel run above the rule's run, is at least the rule's
    space.

    Returns (violations, worst): the places where a space falls short (the merged error markers of
    each rule, summed over the rules), and (space_um, rule, layer, required_um, (x, y) um) of the
    space that falls furthest short of its rule, searched out to twice each rule's space, or None.
    """
    dbu = layout.dbu
    violations, worst, worst_ratio = 0, None, None
    for rule, layer, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, METALS[layer])
        w, r, s = (round(v / dbu) for v in (width, run, space))
        short = spaces_beside_wide(metal, w, r, s)
        violations += short.polygons().merged().count()
        for pair in spaces_beside_wide(metal, w, r, 2 * s).each():
            ratio = pair.distance() / s
            if worst_ratio is None or ratio < worst_ratio:
                c = pair.bbox().center()
                worst_ratio = ratio
                worst = (pair.distance() * dbu, rule, layer, space, (c.x * dbu, c.y * dbu))
    return violations, worst


def measure(path, top=None):
    """Both rules on the GDS: a list of output lines; raises RulesError when it cannot measure."""
    layout, cell = load(path, top)
    dbu = layout.dbu
    if shapes(layout, cell, METALS["Metal1"]).is_empty():
        raise RulesError(f"cell {cell.name} of {path} has no Metal1 (8/0): not a drawn block, "
                         "or another layer map")
    nplus, ties = lu_b_layers(layout, cell)
    if nplus.is_empty():
        raise RulesError(f"cell {cell.name} of {path} has no N+ active outside a well (Activ 1/0 "
                         "without pSD 14/0, outside NWell 31/0): LU.b cannot be measured")
    if ties.is_empty():
        raise RulesError(f"cell {cell.name} of {path} has N+ active outside a well but no "
                         "substrate tie (Activ 1/0 under pSD 14/0, outside NWell 31/0): "
                         "no distance to measure")
    lu_n, lu_worst, lu_at = lu_b(nplus, ties, dbu)
    ws_n, ws_worst = wide_space(layout, cell)
    out = [f"lu_b_violations = {lu_n}",
           f"lu_b_worst_um = {lu_worst:.3f}",
           f"LU.b worst near x {lu_at[0]:.3f} um, y {lu_at[1]:.3f} um (limit {LU_B_UM:g} um)",
           f"wide_space_violations = {ws_n}"]
    if ws_worst is None:
        out.append("wide-metal space: no wide line has a neighbour within twice its rule's space "
                   "over a long-enough run, so there is no worst space to print")
    else:
        sp, rule, layer, req, at = ws_worst
        out += [f"wide_space_worst_um = {sp:.3f}",
                f"wide-metal space worst: {layer}, rule {rule} ({req:g} um), "
                f"near x {at[0]:.3f} um, y {at[1]:.3f} um"]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="Measure LU.b and the wide-metal space on a GDS.")
    ap.add_argument("gds")
    ap.add_argument("--top", help="the cell to measure (default: the GDS's only top cell)")
    args = ap.parse_args(argv)
    try:
        lines = measure(args.gds, args.top)
    except RulesError as e:
        print(f"rules.py: error: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
