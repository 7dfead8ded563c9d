* model_hold: butterfly curves of dactyl_bitcell against its pull-ups' and pull-downs' threshold
* shifts, as benches/hold.sp measures them (both word lines low, WBL, WBLB and RBL at VDD). A
* template: model/fit.py fills in the header, the cells and the control lines (the shifts, two DC
* sweeps and two wrdata files a point), and runs it in $SIGNOFF_DIR; meas/snm.py's snm_lobes
* gives each point's two lobes.
*   XA: Q forced by VFA and swept, QB free: the right inverter's curve QB(Q) (PUR, PDR);
*   XB: QB forced by VFB and swept, Q free: the left inverter's curve Q(QB) (PUL, PDL).
* The forcing sources are the measurement (the butterfly's swept node), not a stand-in for a block.
.include "@HEADER@"
.include "@NETLIST@"

VDD  vdd  0 {vdd}
VWWL wwl  0 0
VRWL rwl  0 0
VWBL wbl  0 {vdd}
VWBB wblb 0 {vdd}
VRBL rbl  0 {vdd}
XA wbl wblb rbl wwl rwl aq aqb vdd 0 dactyl_bitcell
XB wbl wblb rbl wwl rwl bq bqb vdd 0 dactyl_bitcell
VFA aq  0 0
VFB bqb 0 0

.save v(aq) v(aqb) v(bq) v(bqb)
.control
@CONTROL@
.endc
.end
