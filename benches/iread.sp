* iread: read current of one dactyl_bitcell at the start of a read, for the mismatch run that checks
* the cell model's spread (architecture section 6, design review R7): signoff sim with --samples
* draws the kit's four mismatch terms on every device of the cell.
* The cell storing 0 (Q = 0, QB = VDD, so RD is on), RWL at VDD, RBL held at VDD by VRBL, whose
* current is the read current, as benches/model_iread.sp measures it for the model's fit. The
* sources are the measurement (the stored state and the precharged bit-line held), not a stand-in
* for a block.

VDD vdd 0 {vdd}
VRBL rbl 0 {vdd}
XR vdd vdd rbl 0 vdd 0 vdd vdd 0 dactyl_bitcell

.control
op
let iread_ua = -i(vrbl) * 1e6
print iread_ua
.endc
.end
