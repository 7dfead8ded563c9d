* model_sens: each device's current sensitivity to the kit's four mismatch terms (delvto, factuo,
* w, l), for its threshold equivalent (architecture section 6, design review R7). A template:
* model/fit.py fills in the header, the cells and the control lines, and runs it in $SIGNOFF_DIR.
* Three copies of dactyl_bitcell, each at the bias where its devices matter, with the figure's
* current on a source of its own (a device altered in one copy moves only that copy's currents):
*   XH hold: Q and QB forced to VDD/2, the butterfly's trip region; word lines low, bit-lines at
*      VDD. PUL, PUR: the current of VDDH; PDL, PDR: the current of VSSH.
*   XR read: Q = 0, QB = RWL = RBL = VDD. RD, RA: the current of VRBLR.
*   XW write: WWL = Q = QB = VDD, WBL and WBLB at 0. PGL: the current of VWBLW; PGR: of VWBBW.
* The forcing sources are the measurement (each device's terminals held at its bias), not a
* stand-in for a block.
.include "@HEADER@"
.include "@NETLIST@"
.option reltol=1e-6 abstol=1e-16 vntol=1e-9

VDDH vdh 0 {vdd}
VSSH vsh 0 0
VQH qh 0 {vdd/2}
VQBH qbh 0 {vdd/2}
VBLH blh 0 {vdd}
XH blh blh blh 0 0 qh qbh vdh vsh dactyl_bitcell

VDDR vdr 0 {vdd}
VRBLR rblr 0 {vdd}
XR vdr vdr rblr 0 vdr 0 vdr vdr 0 dactyl_bitcell

VDDW vdw 0 {vdd}
VWBLW wblw 0 0
VWBBW wbbw 0 0
XW wblw wbbw vdw vdw 0 vdw vdw vdw 0 dactyl_bitcell

.control
@CONTROL@
.endc
.end
