# dactyl_array: the 16 x 16 8T bit-cell array, drawn by hand on IHP SG13G2 in Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/dactyl_array.tcl           (from the project's root; `make layout` runs it)
# Writes build/layout/dactyl_array.gds and prints the array's area. Layers are painted by hand
# (no generator, router or netlist writer): the bit cell dactyl_bitcell once, a tie column
# dactyl_tie once, and the array of both, rows mirrored so that neighbouring rows share rails.
# Devices as cells/dactyl_bitcell.sp, all sg13_lv: PU 0.15/0.30 pmos x2, PD 0.20/0.13 x2,
# PG 0.20/0.13 x2, RD 0.60/0.13, RA 0.50/0.13. Units: um (Magic's grid is 5 nm).
# No dummy poly: the kit's deck asks for none. Its one poly density rule (GFil.g, 15%) is global,
# for a whole chip with its GatPoly filler; the array alone is 11.5%.

# Tie spacing. A tie column (substrate tie on VSS, N-well tie on VDD, in every row) stands left
# of column 0 and after every tie_every bit columns. Rule LU.b: every N+ area outside a well
# within 20 um of a substrate tie. Every 4 columns of 5.64 um, the tie columns (1.00 um wide)
# stand 23.56 um apart, so no N+ area is more than about 11.5 um from a tie.
set tie_every 4

set W  5.64   ;# bit cell width: six M2 tracks (WBL, WWL pad, WBLB, WWL pad, RWL pad, RBL) and
              ;# thirteen gate and contact columns at contacted pitch
set H  2.24   ;# bit cell height: N row, two M1 tracks for the cross-couple, P row, half rails
set WT 1.00   ;# tie column width: two M2 supply straps 0.21 apart, 0.39 from the bit-lines
set ROWS 16
set COLS 16

units microns
snap internal
proc r {layer x1 y1 x2 y2} { box values $x1 $y1 $x2 $y2; paint $layer }
# a contact cut (0.16 square) or a via (drawn 0.20; Magic writes the 0.19 cut) centred on x y
proc ct {layer x y} { r $layer [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}] }
proc via {layer x y} { r $layer [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}] }

# ---- the bit cell -----------------------------------------------------------------------------
# x: contact columns c*, gate columns g*. Gate to contact 0.34 um for L = 0.13 and 0.37 for the
# PU's 0.30 (Cnt.f 0.11 plus the dogbone step 0.07 from the gate, Gat.d); 0.40 where an M1 line
# ends in a poly contact beside a contact column (M1.b 0.18); 0.41 to 0.43 where a via pad stands
# (M1 0.21 wide; M2 tracks 0.43 apart, M2.b 0.21).
#   N row:  c0 WBL | g0 PGL (WWL) | c1 Q | g1 PDL (QB) | c2 VSS | g2 PDR (Q) | c3 QB | g3 PGR (WWL) | c4 WBLB
#   P row:           c1 Q | g1 PUL (QB) | c2 VDD | g2 PUR (Q) | c3 QB
#   read:   c5 VSS | g4 RD (QB) | RDN | g5 RA (RWL) | c6 RBL
set c0 0.30; set g0 0.73; set c1 1.14; set g1 1.54; set c2 1.91; set g2 2.28; set c3 2.68
set g3 3.09; set c4 3.52; set c5 4.05; set g4 4.39; set g5 4.91; set c6 5.34
# y: VSS rail at the bottom edge, VDD rail at the top edge (each half in this cell, 0.17 wide so
# that the array's outer rails stand alone); N contacts at 0.52, M1 track y1 (Q, and the write
# word line poly contacts) at 0.93, track y2 (QB) at 1.35, P contacts at 1.75; RA's poly contact
# at ya 1.05, above RA's diffusion.
set yn 0.52; set y1 0.93; set y2 1.35; set yp 1.75; set ya 1.05

load dactyl_bitcell
# N row of the 6T part: 0.20 wide at the gates, 0.30 at the contacts (contact enclosure 0.07,
# Cnt.c), each widening 0.07 from the gate poly (Gat.d)
r ndiff 0.15 0.42 3.67 0.62
foreach {a b} [list 0.15 [expr {$g0-0.135}] [expr {$g0+0.135}] [expr {$g1-0.135}] \
      [expr {$g1+0.135}] [expr {$g2-0.135}] [expr {$g2+0.135}] [expr {$g3-0.135}] \
      [expr {$g3+0.135}] 3.67] { r ndiff $a 0.37 $b 0.67 }
# read stack: RD 0.60 wide from its VSS contact, RDN at RD's width for 0.23 past RD's gate (Act.c),
# then RA 0.50 wide (y 0.32..0.82) to RBL; 0.23 from the 6T row (Act.b 0.21). RA's poly pad stands
# 0.075 clear of RD's drain beside it and 0.08 above RA's diffusion (Gat.d 0.07), its contact 0.145
# and 0.15 (Cnt.e 0.14): RA's gate 0.52 from RD's, its contact at ya
r ndiff 3.90 0.32 [expr {$g4+0.295}] 0.92
r ndiff [expr {$g4+0.295}] 0.32 5.49 0.82
# N-well over the P row, the full cell width so that it reaches the tie columns: 0.315 from RD's
# top (NW.c 0.31) and from the P row (NW.e enclosure 0.31); it meets the next row's well
r nwell 0 1.285 $W $H
# P row: 0.15 wide at the gates, 0.30 at the contacts
r pdiff 0.99 1.675 2.83 1.825
foreach {a b} [list 0.99 [expr {$g1-0.22}] [expr {$g1+0.22}] [expr {$g2-0.22}] \
      [expr {$g2+0.22}] 2.83] { r pdiff $a 1.60 $b 1.90 }
# gates: L = 0.13 (0.30 for PU), end caps 0.18 (Gat.c); poly contact pads 0.30 (Cnt.d 0.07)
r poly [expr {$g0-0.065}] 0.24 [expr {$g0+0.065}] 0.78               ;# PGL
r poly [expr {$g0-0.15}] 0.78 [expr {$g0+0.15}] 1.08
r poly [expr {$g1-0.065}] 0.24 [expr {$g1+0.065}] 1.20               ;# PDL, then PUL above
r poly [expr {$g1-0.15}] 1.20 [expr {$g1+0.15}] 2.01
r poly [expr {$g2-0.065}] 0.24 [expr {$g2+0.065}] 0.78               ;# PDR, then PUR above
r poly [expr {$g2-0.15}] 0.78 [expr {$g2+0.15}] 2.01
r poly [expr {$g3-0.065}] 0.24 [expr {$g3+0.065}] 0.78               ;# PGR
r poly [expr {$g3-0.15}] 0.78 [expr {$g3+0.15}] 1.08
r poly [expr {$g4-0.065}] 0.14 [expr {$g4+0.065}] 1.20               ;# RD
r poly [expr {$g4-0.15}] 1.20 [expr {$g4+0.15}] 1.50
r poly [expr {$g5-0.065}] 0.14 [expr {$g5+0.065}] 0.90               ;# RA, end cap 0.38
r poly [expr {$g5-0.15}] [expr {$ya-0.15}] [expr {$g5+0.15}] [expr {$ya+0.15}]
# contacts
foreach x [list $c0 $c1 $c2 $c3 $c4 $c5 $c6] { ct ndc $x $yn }
foreach x [list $c1 $c2 $c3] { ct pdc $x $yp }
foreach x [list $g0 $g2 $g3] { ct pc $x $y1 }
ct pc $g5 $ya
foreach x [list $g1 $g4] { ct pc $x $y2 }
# metal 1: half rails; VSS and VDD straps; Q and QB each a vertical (N to P contact) and a line
# to the other inverter's gate (Q on y1, QB on y2, which also reaches RD); via pads 0.21 x 0.44
# (V1.c1 end caps, M1.d area 0.09)
r m1 0 0 $W 0.17
r m1 0 [expr {$H-0.17}] $W $H
foreach x [list $c2 $c5] { r m1 [expr {$x-0.08}] 0 [expr {$x+0.08}] 0.65 }
r m1 [expr {$c2-0.08}] 1.62 [expr {$c2+0.08}] $H
foreach x [list $c1 $c3] { r m1 [expr {$x-0.08}] 0.39 [expr {$x+0.08}] 1.88 }
r m1 $c1 0.85 [expr {$g2+0.13}] 1.01
r m1 [expr {$g1-0.13}] 1.27 [expr {$g4+0.13}] 1.43
foreach x [list $c0 $c4 $c6] { r m1 [expr {$x-0.105}] 0.37 [expr {$x+0.105}] 0.81 }
foreach x [list $g0 $g3] { r m1 [expr {$x-0.105}] 0.64 [expr {$x+0.105}] 1.08 }
# RA's pad centred on ya: 0.22 from RBL's pad at c6 (M1.b 0.18), 0.285 from the QB line's end
r m1 [expr {$g5-0.105}] [expr {$ya-0.22}] [expr {$g5+0.105}] [expr {$ya+0.22}]
# via1 on the bit-line contacts and on the word-line poly contacts
foreach x [list $c0 $c4 $c6] { via via1 $x $yn }
foreach x [list $g0 $g3] { via via1 $x $y1 }
via via1 $g5 $ya
# metal 2: bit-lines WBL, WBLB, RBL over their contacts, 0.20 wide; pads 0.21 x 0.70 (M2.d area
# 0.144) carry the word-line poly contacts to metal 3 (RWL's from via1 at ya to via2 at 1.70)
foreach x [list $c0 $c4 $c6] { r m2 [expr {$x-0.10}] 0 [expr {$x+0.10}] $H }
foreach x [list $g0 $g3] { r m2 [expr {$x-0.105}] 0.58 [expr {$x+0.105}] 1.28 }
r m2 [expr {$g5-0.105}] 0.78 [expr {$g5+0.105}] 1.85
# metal 3: WWL on y1 over both PG contacts, RWL at 1.70 over RA's pad; 0.30 wide, 0.47 apart
# and 0.78 from the mirrored row's RWL
via via2 $g0 $y1
via via2 $g3 $y1
via via2 $g5 1.70
r m3 0 0.78 $W 1.08
r m3 0 1.55 $W 1.85

# ---- the tie column -----------------------------------------------------------------------------
# A substrate tie by the VSS rail and an N-well tie on the VDD rail. The substrate tie stands 0.105
# inside the cell's edge (Act.b 0.21 to the mirrored one), so that its implant (drawn 0.03 larger)
# stays inside the array at the top and bottom edges; 0.70 x 0.34 (pSD.k area 0.25 with the
# implant). The N-well tie lies on the edge and merges with the mirrored row's, its contact 0.19
# from the edge (Cnt.b 0.18), and 0.24 inside the well's ends at the array's sides (NW.e). Two M2
# straps, VSS and VDD, join every row's rails (via1 0.25 from the edge: V1.b 0.22 to the mirror).
load dactyl_tie
r psd 0.15 0.105 0.85 0.445
ct psc 0.60 0.275
r nwell 0 1.285 $WT $H
r nsd 0.24 [expr {$H-0.34}] 0.76 $H
ct nsc 0.40 [expr {$H-0.19}]
r m1 0 0 $WT 0.17
r m1 0 [expr {$H-0.17}] $WT $H
r m1 0.185 0 0.73 0.40
r m1 0.27 [expr {$H-0.40}] 0.815 $H
via via1 0.29 0.25
via via1 0.71 [expr {$H-0.25}]
r m2 0.19 0 0.39 $H
r m2 0.61 0 0.81 $H
r m3 0 0.78 $WT 1.08
r m3 0 1.55 $WT 1.85

# ---- the array ----------------------------------------------------------------------------------
# Row 0 at the bottom (nearest the sense), column 0 at the left (nearest the decoder). Odd rows
# are mirrored about x so that rows 2k and 2k+1 share VDD and rows 2k+1 and 2k+2 share VSS.
load dactyl_array
set x 0
set colx {}
for {set c 0} {$c < $COLS} {incr c} {
    if {$c % $tie_every == 0} { lappend colx tie $x; set x [expr {$x + $WT}] }
    lappend colx $c $x
    set x [expr {$x + $W}]
}
lappend colx tie $x
set AW [expr {$x + $WT}]
set AH [expr {$ROWS * $H}]
foreach {c x} $colx {
    for {set row 0} {$row < $ROWS} {incr row} {
        box values $x [expr {$row * $H}] $x [expr {$row * $H}]
        set cell [expr {$c eq "tie" ? "dactyl_tie" : "dactyl_bitcell"}]
        if {$row % 2} { getcell $cell v } else { getcell $cell }
    }
}
# ports, labelled on metal in this cell over the lines they name, in the schematic's order:
# bit-lines at the bottom edge (M2), word lines at the left edge (M3), rails at the left edge (M1)
set n 0
proc pin {name layer x1 y1 x2 y2} {
    global n
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr n]
}
foreach {bl cx} [list WBL $c0 WBLB $c4 RBL $c6] {
    foreach {c x} $colx {
        if {$c ne "tie"} {
            set xc [expr {$x + $cx}]
            pin $bl$c m2 [expr {$xc-0.10}] 0 [expr {$xc+0.10}] 0.40
        }
    }
}
foreach {wl yc} [list WWL $y1 RWL 1.70] {
    for {set row 0} {$row < $ROWS} {incr row} {
        set y [expr {$row % 2 ? ($row+1) * $H - $yc : $row * $H + $yc}]
        pin $wl$row m3 0 [expr {$y-0.15}] 0.40 [expr {$y+0.15}]
    }
}
pin VDD m1 0 [expr {$H-0.17}] 0.40 [expr {$H+0.17}]
pin VSS m1 0 0 0.40 0.17

file mkdir build/layout
gds write build/layout/dactyl_array.gds
puts [format "dactyl_array: %.2f x %.2f um = %.1f um2, %.2f um2 a bit (%d x %d bits; bit cell %.2f x %.2f um = %.2f um2)" \
    $AW $AH [expr {$AW*$AH}] [expr {$AW*$AH/($ROWS*$COLS)}] $ROWS $COLS $W $H [expr {$W*$H}]]
quit -noprompt
