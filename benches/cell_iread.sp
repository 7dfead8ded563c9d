* cell_iread: read current of one dactyl_bitcell storing 0
* The cell holds Q = 0, QB = VDD on its own (set by .ic). RBL is held at VDD, where the precharge
* leaves it, by a source whose current is the read current; RWL rises in 100 ps from a 50 ohm source
* onto the row's load. Prints iread_ua: RBL's current 2.4 ns after RWL rose (settled), in uA.

VDD  VDD  0 {vdd}
* write side idle: word line low, bit-lines at VDD
VWWL WWL  0 0
VWBL WBL  0 {vdd}
VWBB WBLB 0 {vdd}
* read bit-line held at VDD
VRB0 RBL0 0 {vdd}
* read word line: 50 ohm source, 100 ps edge; the row's other 15 read gates and its wire as 30 fF
VRWL RWLS 0 PULSE(0 {vdd} 0.5n 100p 100p 10n 20n)
RRWL RWLS RWL 50
CRWL RWL 0 30f

* the cell, storing 0: RD on, so RBL discharges through RD and RA
X0 WBL WBLB RBL0 WWL RWL Q0 QB0 VDD 0 dactyl_bitcell
.ic v(q0)=0 v(qb0)={vdd}

.save v(rwl) i(VRB0) v(q0) v(qb0)
.control
tran 50p 3n
* last point, 2.4 ns after RWL rose: settled
let n = length(time) - 1
let iread = -i(VRB0)[n] * 1e6
let qb0 = v(qb0)[n]
let vtop = v(rwl)[n]
* the read must leave the stored node where it was (8T: QB drives RD's gate only)
if qb0 lt 0.95 * vtop
  echo "cell_iread: error: QB fell to $&qb0 V while reading"
  quit 1
end
echo "iread_ua = $&iread"
.endc
.end
