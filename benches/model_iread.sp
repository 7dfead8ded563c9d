* model_iread: read current of dactyl_bitcell against RD's and RA's threshold shifts. A template:
* model/fit.py fills in the header, the cells and the control lines (one `alter` pair and one
* operating point a shift), and runs it in $SIGNOFF_DIR.
* The cell storing 0 (Q = 0, QB = VDD, so RD is on), RWL at VDD, RBL held at VDD by VRBL, whose
* current is the read current at the start of a read. The sources are the measurement (the
* stored state and the precharged bit-line held), not a stand-in for a block.
.include "@HEADER@"
.include "@NETLIST@"
.option reltol=1e-6 abstol=1e-16 vntol=1e-9

VDD vdd 0 {vdd}
VRBL rbl 0 {vdd}
XR vdd vdd rbl 0 vdd 0 vdd vdd 0 dactyl_bitcell

.control
@CONTROL@
.endc
.end
