* array_leak: idle leakage of dactyl_array alone, per bit, read port included (architecture
* section 9; the row array_leakage of signoff/dactyl_array.toml). The array sits as in the macro's
* idle: every WWL and RWL held low by its driver, every bit-line held at the supply by its
* precharge or restore device, here a source through 1 kohm per read bit-line (a precharge PMOS's on
* resistance; nA through it drop microvolts) and 500 ohm per write bit-line, which the bench also
* drives low to write (a driver's). VDD (the macro's VDDA) comes through 1 ohm.
*
* All 1s, written at the operating point: at t = 0 every WWL is high and WBLB low, so the operating
*   point is the written array with every other node settled, the read stacks' middles too (between
*   two off devices they would take microseconds to settle in a transient: kit notes). WWL falls at
*   1 ns, WBLB returns to the supply at 2 ns. Window 1: 20 to 50 ns.
* All 0s, written in the transient: WBL driven low through 500 ohm (a write driver's order) from 60
*   to 66 ns, every WWL high from 61 to 65 ns through 500 ohm, 100 ps edges. Window 2: 100 to 140 ns.
* The supply current is what the VDD and bit-line sources deliver, averaged over each window (Gear
* integration), over 256 bits. Eight cells (the corners and four inside) must hold each pattern, or
* the run fails; so does a failed measurement. Prints ileak1_na_per_bit and ileak0_na_per_bit (each
* pattern) and ileak_na_per_bit, the worse, in nA.
.param rhold = 1k
.param rdrv = 500
.param tedge = 100p

Vvdd vdd_s 0 {vdd}
Rvdd vdd_s VDD 1
* RBL: at the supply (read precharge)
Vrbl rbl_s 0 {vdd}
* the 80 line holders (each kind's source to its 16 lines): GENERATED, benches/gen_array_leak.py
.include benches/array_leak_lines.inc
* WBL: at the supply; driven low from 60 to 66 ns (writes all 0s)
Vwbl wbl_s 0 PWL(0 {vdd} 60n {vdd} {60n+tedge} 0 66n 0 {66n+tedge} {vdd})
* WBLB: driven low until 2 ns (writes all 1s at the operating point), then at the supply
Vwblb wblb_s 0 PWL(0 0 2n 0 {2n+tedge} {vdd})
* WWL: high until 1 ns and from 61 to 65 ns, otherwise low; RWL low throughout (word-line drivers)
Vwwl wwl_s 0 PWL(0 {vdd} 1n {vdd} {1n+tedge} 0 61n 0 {61n+tedge} {vdd} 65n {vdd} {65n+tedge} 0)
Vrwl rwl_s 0 0

Xdut
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD 0
+ dactyl_array

* Gear integration: trapezoidal integration rings on idle supply currents (kit notes)
.options method=gear
* the array's storage nets are Q<r>_<c> (row r, column c), in the schematic and the extracted netlist
.save v(vdd_s) i(Vvdd) i(Vrbl) i(Vwbl) i(Vwblb) v(xdut.q0_0) v(xdut.q0_15) v(xdut.q15_0) v(xdut.q15_15) v(xdut.q7_8) v(xdut.q8_7) v(xdut.q3_12) v(xdut.q12_3)
.control
tran 0.1n 140n
* a source delivers current when its branch current is negative
let isup = -(i(Vvdd) + i(Vrbl) + i(Vwbl) + i(Vwblb))
meas tran i1_a avg isup from=20n to=50n
meas tran i0_a avg isup from=100n to=140n
meas tran q1_0 find v(xdut.q0_0) at=50n
meas tran q0_0 find v(xdut.q0_0) at=140n
meas tran q1_1 find v(xdut.q0_15) at=50n
meas tran q0_1 find v(xdut.q0_15) at=140n
meas tran q1_2 find v(xdut.q15_0) at=50n
meas tran q0_2 find v(xdut.q15_0) at=140n
meas tran q1_3 find v(xdut.q15_15) at=50n
meas tran q0_3 find v(xdut.q15_15) at=140n
meas tran q1_4 find v(xdut.q7_8) at=50n
meas tran q0_4 find v(xdut.q7_8) at=140n
meas tran q1_5 find v(xdut.q8_7) at=50n
meas tran q0_5 find v(xdut.q8_7) at=140n
meas tran q1_6 find v(xdut.q3_12) at=50n
meas tran q0_6 find v(xdut.q3_12) at=140n
meas tran q1_7 find v(xdut.q12_3) at=50n
meas tran q0_7 find v(xdut.q12_3) at=140n
* each pattern must have been written and held: Q high in window 1, low in window 2
let vtop = v(vdd_s)[0]
if (q1_0 lt 0.9 * vtop) or (q0_0 gt 0.1 * vtop)
  echo "array_leak: error: cell row 0 column 0 did not hold its pattern"
  quit 1
end
if (q1_1 lt 0.9 * vtop) or (q0_1 gt 0.1 * vtop)
  echo "array_leak: error: cell row 0 column 15 did not hold its pattern"
  quit 1
end
if (q1_2 lt 0.9 * vtop) or (q0_2 gt 0.1 * vtop)
  echo "array_leak: error: cell row 15 column 0 did not hold its pattern"
  quit 1
end
if (q1_3 lt 0.9 * vtop) or (q0_3 gt 0.1 * vtop)
  echo "array_leak: error: cell row 15 column 15 did not hold its pattern"
  quit 1
end
if (q1_4 lt 0.9 * vtop) or (q0_4 gt 0.1 * vtop)
  echo "array_leak: error: cell row 7 column 8 did not hold its pattern"
  quit 1
end
if (q1_5 lt 0.9 * vtop) or (q0_5 gt 0.1 * vtop)
  echo "array_leak: error: cell row 8 column 7 did not hold its pattern"
  quit 1
end
if (q1_6 lt 0.9 * vtop) or (q0_6 gt 0.1 * vtop)
  echo "array_leak: error: cell row 3 column 12 did not hold its pattern"
  quit 1
end
if (q1_7 lt 0.9 * vtop) or (q0_7 gt 0.1 * vtop)
  echo "array_leak: error: cell row 12 column 3 did not hold its pattern"
  quit 1
end
if (i1_a le 0) or (i0_a le 0)
  echo "array_leak: error: the supplies sink current on average"
  quit 1
end
let ileak1 = i1_a * 1e9 / 256
let ileak0 = i0_a * 1e9 / 256
let ileak = ileak0
if ileak1 gt ileak0
  let ileak = ileak1
end
echo "ileak1_na_per_bit = $&ileak1"
echo "ileak0_na_per_bit = $&ileak0"
echo "ileak_na_per_bit = $&ileak"
.endc
.end
