* cell_leak: standby leakage of one dactyl_bitcell, read port included
* The cell as it idles in the array: both word lines held low by their drivers, WBL, WBLB and RBL at
* VDD. Two copies, each with supply and bit-line sources of its own: X0 stores 0, X1 stores 1 (set
* by .ic, then left to settle in a transient, not taken from an operating point that might pick a
* state of its own). The leakage of a copy is the current that its VDD, RBL, WBL and WBLB sources
* deliver, averaged over the last 20 ns of 40. Prints ileak0_na and ileak1_na (each state) and
* ileak_na, the worse, in nA.

* storing 0: Q = 0, QB = VDD
VDD0 VDD0 0 {vdd}
VRB0 RBL0 0 {vdd}
VWA0 WBL0 0 {vdd}
VWB0 WBLB0 0 {vdd}
X0 WBL0 WBLB0 RBL0 WL WL Q0 QB0 VDD0 0 dactyl_bitcell

* storing 1: Q = VDD, QB = 0
VDD1 VDD1 0 {vdd}
VRB1 RBL1 0 {vdd}
VWA1 WBL1 0 {vdd}
VWB1 WBLB1 0 {vdd}
X1 WBL1 WBLB1 RBL1 WL WL Q1 QB1 VDD1 0 dactyl_bitcell

* word lines low: the word-line drivers' pull-down
VWL WL 0 0

.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0
.save i(VDD0) i(VRB0) i(VWA0) i(VWB0) i(VDD1) i(VRB1) i(VWA1) i(VWB1) v(q0) v(qb0) v(q1) v(qb1)
.control
tran 1n 40n
* a source delivers current when its branch current is negative
let i0 = -(i(VDD0) + i(VRB0) + i(VWA0) + i(VWB0))
let i1 = -(i(VDD1) + i(VRB1) + i(VWA1) + i(VWB1))
meas tran i0_a avg i0 from=20n to=40n
meas tran i1_a avg i1 from=20n to=40n
meas tran q0_v find v(q0) at=40n
meas tran q1_v find v(q1) at=40n
let vtop = v(qb0)[0]
* the states must have held
if (q0_v gt 0.1 * vtop) or (q1_v lt 0.9 * vtop)
  echo "cell_leak: error: a stored state was lost"
  quit 1
end
let ileak0 = i0_a * 1e9
let ileak1 = i1_a * 1e9
let ileak = ileak0
if ileak1 gt ileak0
  let ileak = ileak1
end
echo "ileak0_na = $&ileak0"
echo "ileak1_na = $&ileak1"
echo "ileak_na = $&ileak"
.endc
.end
