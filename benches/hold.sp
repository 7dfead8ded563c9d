* hold: static noise margin of dactyl_bitcell in hold, from its butterfly curves
* The cell as it idles in the array: both word lines low, WBL, WBLB and RBL left at VDD by the
* precharge and restore devices. Two instances, one inverter curve each:
*   XA: Q forced by VFA and swept, QB free: the curve QB(Q) of the right inverter (PUR, PDR);
*   XB: QB forced by VFB and swept, Q free: the curve Q(QB) of the left inverter (PUL, PDL).
* Under mismatch every device draws alone, so XA's right inverter beside XB's left inverter is a
* cell from the same spread as one instance would give. The forcing sources are the measurement
* (the butterfly's swept node), not a stand-in for a block.
* Writes hold_q.txt (Q, QB) and hold_qb.txt (QB, Q) to the run folder; meas/snm.py turns them
* into snm_mv, the side of the largest square in the smaller lobe.

VDD  VDD  0 {vdd}
* word lines held low by their drivers
VWWL WWL  0 0
VRWL RWL  0 0
* bit-lines at VDD, each from its own source
VWBL WBL  0 {vdd}
VWBB WBLB 0 {vdd}
VRBL RBL  0 {vdd}

XA WBL WBLB RBL WWL RWL AQ AQB VDD 0 dactyl_bitcell
XB WBL WBLB RBL WWL RWL BQ BQB VDD 0 dactyl_bitcell
* forcing sources: XA's Q, XB's QB
VFA AQ  0 0
VFB BQB 0 0

.save v(aq) v(aqb) v(bq) v(bqb) v(vdd)
.control
op
let vtop = v(vdd)
set vtop = "$&vtop"
* Q swept 0..VDD in 5 mV steps, QB free
dc VFA 0 $vtop 5m
wrdata hold_q.txt v(aqb)
* QB swept 0..VDD in 5 mV steps, Q free
dc VFB 0 $vtop 5m
wrdata hold_qb.txt v(bq)
.endc
.end
