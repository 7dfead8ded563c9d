* column: one column of dactyl (16 cells, precharge, write driver, sense) at the corner's supply
* Writes the far cell (row 15) through dactyl_wdrv and reads it back through dactyl_sense, twice:
* run A with the 15 other cells storing 1, run B with them storing 0 (states by .ic), each run
*   c0 write X, c1 read X, c2 write not X, c3 read not X      (run A: X = 0, run B: X = 1)
* so every read changes Q, and each polarity is read once against 15 cells storing the opposite.
* The control is built as the macro builds it, from kit cells: CLK from a 50 ohm source with 100 ps
* edges through a clock buffer; RCLK/WCLK = CLK and the latched enable; the row's NOR3 and a
* 2-inverter driver for RWL15/WWL15; a dummy row DWL from NOR2(WCLK, RCLK) on the WWL load plus
* margin; PCHB = CLK or DWL; WDEN = WSEL and (WCLK or DWL). The latched enables and DL change in the
* low phase, after DWL has fallen, as the macro's input latches pass them (LOPEN). Rows 0..14 are
* held low by kit inverters. Each signal that spans 16 columns carries the other 15 columns' gate
* load and its wire as a named capacitor (gate about 2 fF per um of width, wire 0.2 fF per um,
* cell 2.8 um tall and taken 5 um wide). Figures by meas/column.py from col_a.txt, col_b.txt,
* including each supply's idle current at the end of each run (CLK low, precharge on, no word line).

.include benches/column_circuit.inc

.save v(clki) v(renl) v(wenl) v(dl) v(RWL15) v(WWL15) v(RBL) v(Q) v(S15) v(SB15) v(VDD) v(xsa.so) v(rclk) v(dwl) v(PCHB) v(WDEN) v(WBL) v(WBLB) v(qle) v(RWLR) v(xrep.rblr) v(xrep.sobr) v(qlen) i(VDDA) i(VDD)

.control
set wr_singlescale
set wr_vecnames
tran 50p $&tstop
wrdata col_a.txt v(clki) v(renl) v(wenl) v(dl) v(RWL15) v(WWL15) v(RBL) v(Q) v(S15) v(SB15) v(VDD) v(xsa.so) v(rclk) v(dwl) v(PCHB) v(WDEN) v(WBL) v(WBLB) v(qle) v(RWLR) v(xrep.rblr) v(xrep.sobr) v(qlen) i(VDDA) i(VDD)
alterparam dfirst = 1
reset
tran 50p $&tstop
wrdata col_b.txt v(clki) v(renl) v(wenl) v(dl) v(RWL15) v(WWL15) v(RBL) v(Q) v(S15) v(SB15) v(VDD) v(xsa.so) v(rclk) v(dwl) v(PCHB) v(WDEN) v(WBL) v(WBLB) v(qle) v(RWLR) v(xrep.rblr) v(xrep.sobr) v(qlen) i(VDDA) i(VDD)
.endc
.end
