* model_leak: idle leakage of dactyl_bitcell storing 0 against each device's threshold shift. A
* template: model/fit.py fills in the header, the cells and the control lines (one `alter` and
* one operating point a shift), and runs it in $SIGNOFF_DIR.
* The cell as it idles in the array: word lines low, WBL, WBLB and RBL at VDD, Q = 0 and QB = VDD
* held by the cell itself (set by .nodeset and checked at every point); the leakage is the current
* into VSS, through its own source.
.include "@HEADER@"
.include "@NETLIST@"
.option reltol=1e-6 abstol=1e-18 vntol=1e-9

VDD  vdd  0 {vdd}
VSS  vss  0 0
VWWL wwl  0 0
VRWL rwl  0 0
VWBL wbl  0 {vdd}
VWBB wblb 0 {vdd}
VRBL rbl  0 {vdd}
XL wbl wblb rbl wwl rwl lq lqb vdd vss dactyl_bitcell
.nodeset v(lq)=0 v(lqb)={vdd}

.control
@CONTROL@
.endc
.end
