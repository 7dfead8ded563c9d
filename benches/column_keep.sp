* column_keep: a read 1 held with CLK high for 2 us, against 15 leaking cells storing 0
* The column of benches/column.sp (16 cells, precharge, write driver, sense, the same kit-cell
* control and loads) reads the far cell (row 15), storing 1, while rows 0..14 store 0 (their read
* stacks leak onto RBL with RWL low). CLK rises once and stays high for thold, so RCLK, RWL15 and
* PCHB stay high and RBL floats but for the sense's keeper. Run at fs (0.9 V, 85 C) and ff (1.32 V,
* 85 C). Q starts at 0 so that the read changes it. Figures by meas/column.py from keep.txt:
* keep_ok (Q still 1 and RBL above the sense trip at the end of the hold), rbl_end_v_frac, and
* t_decay_us if Q fell back during the hold.

.param thold = 2u
.param t0 = 2n
.csparam tstop = {t0+thold+5n}

* ---- supplies: the array's (VDDA) apart from the periphery's (VDD)
VDDA VDDA 0 {vdd}
VDD  VDD  0 {vdd}

* ---- stimulus: 50 ohm sources, 100 ps edges
* CLK: one rise at t0, high for thold
VCLK clk_s 0 PWL(0 0 {t0} 0 {t0+100p} {vdd} {t0+thold} {vdd} {t0+thold+100p} 0)
RCLK clk_s clk_p 50
* latched enables: a read; no write; data 0
VREN ren_s 0 {vdd}
RREN ren_s ren_p 50
VWEN wen_s 0 0
RWEN wen_s wen_p 50
VD d_s 0 0
RD d_s d_p 50

* ---- control from kit cells
* clock buffer
XCB1 clkb  clk_p VDD 0 sg13g2_inv_1
XCB2 clki  clkb  VDD 0 sg13g2_inv_4
* latched enables and data as the control's latch outputs drive them
XBR renl ren_p VDD 0 sg13g2_buf_1
XBW wenl wen_p VDD 0 sg13g2_buf_1
XBD dl   d_p   VDD 0 sg13g2_buf_1
* DL wire from the control to the column's driver (about 25 um)
CDL dl 0 5f
* RCLK, WCLK = CLK and enable (the control's clock gate), each a 16-column net
XGR rclkn clki renl VDD 0 sg13g2_nand2_1
XGR2 rclk rclkn VDD 0 sg13g2_inv_4
XGW wclkn clki wenl VDD 0 sg13g2_nand2_1
XGW2 wclk wclkn VDD 0 sg13g2_inv_4
* RCLK: the replica column's NAND gate at the far end of the column row, over the array's width
* (95 um, 19 fF)
CRCLK rclk 0 19f
* inverted clocks for the row NOR3s (one inverter serves the 16 rows: 16 NOR3 inputs, about 30 fF)
XIR rclk_b rclk VDD 0 sg13g2_inv_2
XIW wclk_b wclk VDD 0 sg13g2_inv_2
CRCB rclk_b 0 28f
CWCB wclk_b 0 28f
* row 15 selected: predecoder lines low (tie cells), NOR3, 2-inverter driver
XTL lo VDD 0 sg13g2_tielo
XTH hi VDD 0 sg13g2_tiehi
XRN15 rn15 lo lo rclk_b VDD 0 sg13g2_nor3_1
XRD15a rd15 rn15 VDD 0 sg13g2_inv_1
XRD15b RWL15 rd15 VDD 0 sg13g2_inv_4
XWN15 wn15 lo lo wclk_b VDD 0 sg13g2_nor3_1
XWD15a wd15 wn15 VDD 0 sg13g2_inv_1
XWD15b WWL15 wd15 VDD 0 sg13g2_inv_4
* row 15's other 15 columns and wire: RWL 15 RA gates 0.50 um (15 fF) + the extracted word line's
* 24.1 fF; WWL 30 PG gates 0.20 um (12 fF) + the extracted 28.4 fF
CRWL15 RWL15 0 39f
CWWL15 WWL15 0 40f
* dummy row: enable NOR2(WCLK, RCLK), a row's NOR3 and driver, on a whole WWL's load (32 PG gates
* 0.20 um, 13 fF, and the extracted 28.4 fF of wire) plus 25%, as the decoder's dummy row has it
XDE dwe wclk rclk VDD 0 sg13g2_nor2_1
XDN dwn lo lo dwe VDD 0 sg13g2_nor3_1
XDDa dwd dwn VDD 0 sg13g2_inv_1
XDDb dwl dwd VDD 0 sg13g2_inv_4
CDWL dwl 0 52f
* PCHB = CLK or DWL or WDEN (restore waits for the write drivers, design review R12), buffered for
* 48 precharge gates: 15 other columns 1.6 um each (48 fF) + 16 fF
XPN pch clki dwl WDEN VDD 0 sg13g2_nor3_1
XPB PCHB pch VDD 0 sg13g2_inv_4
CPCHB PCHB 0 64f
* WDEN = WSEL and (CLK or DWL), ahead of WWL (R12): 15 other drivers 2.4 um each (72 fF) + 16 fF
XWO wor clki dwl VDD 0 sg13g2_nor2_1
XWS wenb wenl VDD 0 sg13g2_inv_1
XWE wdn wor wenb VDD 0 sg13g2_nor2_1
XWEa wdb wdn VDD 0 sg13g2_inv_1
XWEb WDEN wdb VDD 0 sg13g2_inv_4
CWDEN WDEN 0 88f

* ---- rows 0..14 deselected: their word lines held low by kit inverters
XR0  RWL0  hi VDD 0 sg13g2_inv_1
XR1  RWL1  hi VDD 0 sg13g2_inv_1
XR2  RWL2  hi VDD 0 sg13g2_inv_1
XR3  RWL3  hi VDD 0 sg13g2_inv_1
XR4  RWL4  hi VDD 0 sg13g2_inv_1
XR5  RWL5  hi VDD 0 sg13g2_inv_1
XR6  RWL6  hi VDD 0 sg13g2_inv_1
XR7  RWL7  hi VDD 0 sg13g2_inv_1
XR8  RWL8  hi VDD 0 sg13g2_inv_1
XR9  RWL9  hi VDD 0 sg13g2_inv_1
XR10 RWL10 hi VDD 0 sg13g2_inv_1
XR11 RWL11 hi VDD 0 sg13g2_inv_1
XR12 RWL12 hi VDD 0 sg13g2_inv_1
XR13 RWL13 hi VDD 0 sg13g2_inv_1
XR14 RWL14 hi VDD 0 sg13g2_inv_1
XW0  WWL0  hi VDD 0 sg13g2_inv_1
XW1  WWL1  hi VDD 0 sg13g2_inv_1
XW2  WWL2  hi VDD 0 sg13g2_inv_1
XW3  WWL3  hi VDD 0 sg13g2_inv_1
XW4  WWL4  hi VDD 0 sg13g2_inv_1
XW5  WWL5  hi VDD 0 sg13g2_inv_1
XW6  WWL6  hi VDD 0 sg13g2_inv_1
XW7  WWL7  hi VDD 0 sg13g2_inv_1
XW8  WWL8  hi VDD 0 sg13g2_inv_1
XW9  WWL9  hi VDD 0 sg13g2_inv_1
XW10 WWL10 hi VDD 0 sg13g2_inv_1
XW11 WWL11 hi VDD 0 sg13g2_inv_1
XW12 WWL12 hi VDD 0 sg13g2_inv_1
XW13 WWL13 hi VDD 0 sg13g2_inv_1
XW14 WWL14 hi VDD 0 sg13g2_inv_1

* ---- the column: 16 cells (row 0 nearest the sense), bit-line wires, precharge, driver, sense
Xc0  WBL WBLB RBL WWL0  RWL0  S0  SB0  VDDA 0 dactyl_bitcell
Xc1  WBL WBLB RBL WWL1  RWL1  S1  SB1  VDDA 0 dactyl_bitcell
Xc2  WBL WBLB RBL WWL2  RWL2  S2  SB2  VDDA 0 dactyl_bitcell
Xc3  WBL WBLB RBL WWL3  RWL3  S3  SB3  VDDA 0 dactyl_bitcell
Xc4  WBL WBLB RBL WWL4  RWL4  S4  SB4  VDDA 0 dactyl_bitcell
Xc5  WBL WBLB RBL WWL5  RWL5  S5  SB5  VDDA 0 dactyl_bitcell
Xc6  WBL WBLB RBL WWL6  RWL6  S6  SB6  VDDA 0 dactyl_bitcell
Xc7  WBL WBLB RBL WWL7  RWL7  S7  SB7  VDDA 0 dactyl_bitcell
Xc8  WBL WBLB RBL WWL8  RWL8  S8  SB8  VDDA 0 dactyl_bitcell
Xc9  WBL WBLB RBL WWL9  RWL9  S9  SB9  VDDA 0 dactyl_bitcell
Xc10 WBL WBLB RBL WWL10 RWL10 S10 SB10 VDDA 0 dactyl_bitcell
Xc11 WBL WBLB RBL WWL11 RWL11 S11 SB11 VDDA 0 dactyl_bitcell
Xc12 WBL WBLB RBL WWL12 RWL12 S12 SB12 VDDA 0 dactyl_bitcell
Xc13 WBL WBLB RBL WWL13 RWL13 S13 SB13 VDDA 0 dactyl_bitcell
Xc14 WBL WBLB RBL WWL14 RWL14 S14 SB14 VDDA 0 dactyl_bitcell
Xc15 WBL WBLB RBL WWL15 RWL15 S15 SB15 VDDA 0 dactyl_bitcell
* bit-line wires as the drawn array's extraction gives them (signoff extract, capacitance only;
* the first cut's estimate was 9 fF each)
CRBL  RBL  0 11.5f
CWBL  WBL  0 10.8f
CWBLB WBLB 0 8.8f
* SLPC (the decoder's buffered SLP, low in access) from a kit buffer on VDDA behind 50 ohm
Vslpc slpc_s 0 0
Rslpc slpc_s slpc_r 50
Xslpc SLPC slpc_r VDDA 0 sg13g2_buf_1
Xpre PCHB SLPC RBL WBL WBLB VDDA dactyl_precharge
Xwd  dl WDEN WBL WBLB VDD 0 dactyl_wdrv
Xsa  RBL qle qlen Q VDDA VDD 0 dactyl_sense
* the replica read word line and the replica column, as benches/column_circuit.inc has them
XRNR rnr lo lo rclk_b VDD 0 sg13g2_nor3_1
XRDRa rdr rnr VDD 0 sg13g2_inv_1
XRDRb RWLR rdr VDD 0 sg13g2_inv_4
CRWLR RWLR 0 24.1f
Xrep RWLR PCHB rclk qle qlen VDDA VDD 0 dactyl_replica
CQLE qle 0 50f
CQLEN qlen 0 69f
* Q's load: a kit inverter and about 25 um of wire
XQL ql Q VDD 0 sg13g2_inv_1
CQ Q 0 5f

* ---- states: far cell 1, the others 0 (RD on: their stacks leak), Q 0; bit-lines precharged
.ic v(S15)={vdd} v(SB15)=0
.ic v(S0)=0 v(SB0)={vdd} v(S1)=0 v(SB1)={vdd} v(S2)=0 v(SB2)={vdd} v(S3)=0 v(SB3)={vdd}
.ic v(S4)=0 v(SB4)={vdd} v(S5)=0 v(SB5)={vdd} v(S6)=0 v(SB6)={vdd} v(S7)=0 v(SB7)={vdd}
.ic v(S8)=0 v(SB8)={vdd} v(S9)=0 v(SB9)={vdd} v(S10)=0 v(SB10)={vdd} v(S11)=0 v(SB11)={vdd}
.ic v(S12)=0 v(SB12)={vdd} v(S13)=0 v(SB13)={vdd} v(S14)=0 v(SB14)={vdd}
.ic v(Q)=0 v(xsa.qb)={vdd} v(RBL)={vdd} v(WBL)={vdd} v(WBLB)={vdd} v(xrep.rblr)={vdd}

.options method=gear reltol=1e-4
.save v(clki) v(RWL15) v(RBL) v(Q) v(xsa.so) v(VDD)

.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&tstop
wrdata keep.txt v(clki) v(RWL15) v(RBL) v(Q) v(xsa.so) v(VDD)
.endc
.end
