* column_circuit: the one-column circuit of the column bench (benches/column.sp) and its stimulus:
* 16 cells, bit-line wires, precharge, write driver, sense, and the control from kit cells, with
* the states set by .ic. Included by column.sp and by the rare_access bench's column runs
* (meas/access_req.py), which read the far cell with its RD weakened.

.param T = {vdd < 1.075 ? 20n : 10n}
.param t0 = 2n
.param dfirst = 0
* rfirst = 1: c0 reads the far cell, which then holds dfirst from the start (a read alone, without
* the write before it; the sense-enable model's runs)
.param rfirst = 0
.csparam tstop = {t0+4*T-0.5n}

* ---- supplies: the array's (VDDA) apart from the periphery's (VDD); dva sets VDDA - VDD (the
* datasheet allows 50 mV either way; design review R11)
.param dva = 0
VDDA VDDA 0 {vdd+dva}
VDD  VDD  0 {vdd}

* ---- stimulus: 50 ohm sources, 100 ps edges
* CLK: high in the first half of each cycle, first rise at t0
VCLK clk_s 0 PULSE(0 {vdd} {t0} 100p 100p {T/2-100p} {T})
RCLK clk_s clk_p 50
* latched read/write enables (c0 W, c1 R, c2 W, c3 R, then idle; c0 R with rfirst), changed at
* 0.75 T (low phase)
VREN ren_s 0 PWL(0 {rfirst*vdd} {t0+0.75*T} {rfirst*vdd} {t0+0.75*T+100p} {vdd} {t0+1.75*T} {vdd} {t0+1.75*T+100p} 0
+ {t0+2.75*T} 0 {t0+2.75*T+100p} {vdd} {t0+3.75*T} {vdd} {t0+3.75*T+100p} 0)
RREN ren_s ren_p 50
VWEN wen_s 0 PWL(0 {(1-rfirst)*vdd} {t0+0.75*T} {(1-rfirst)*vdd} {t0+0.75*T+100p} 0 {t0+1.75*T} 0 {t0+1.75*T+100p} {vdd}
+ {t0+2.75*T} {vdd} {t0+2.75*T+100p} 0)
RWEN wen_s wen_p 50
* data: dfirst for c0, its inverse for c2, changed after c1
VD d_s 0 PWL(0 {dfirst*vdd} {t0+1.75*T} {dfirst*vdd} {t0+1.75*T+100p} {(1-dfirst)*vdd})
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
* the replica read word line: a row's NOR3 and driver, always selected, on a word line's wire (the
* replica column holds its 16 RA gates)
XRNR rnr lo lo rclk_b VDD 0 sg13g2_nor3_1
XRDRa rdr rnr VDD 0 sg13g2_inv_1
XRDRb RWLR rdr VDD 0 sg13g2_inv_4
CRWLR RWLR 0 24.1f
* the replica column and the output enables QLE and QLEN; their other 15 output stages (1.05 and
* 1.65 um of gate each, 31 and 50 fF) and their wires across the columns (19 fF each)
Xrep RWLR PCHB rclk qle qlen VDDA VDD 0 dactyl_replica
CQLE qle 0 50f
CQLEN qlen 0 69f
* Q's load: a kit inverter and about 25 um of wire
XQL ql Q VDD 0 sg13g2_inv_1
CQ Q 0 5f

* ---- states: far cell the inverse of the first write (with rfirst, the value read), the others the
* inverse of the first read, Q the inverse of the first read; bit-lines precharged
.param sfar = {rfirst*dfirst + (1-rfirst)*(1-dfirst)}
.param soth = {1-dfirst}
.ic v(S15)={sfar*vdd} v(SB15)={(1-sfar)*vdd}
.ic v(S0)={soth*vdd} v(SB0)={(1-soth)*vdd} v(S1)={soth*vdd} v(SB1)={(1-soth)*vdd}
.ic v(S2)={soth*vdd} v(SB2)={(1-soth)*vdd} v(S3)={soth*vdd} v(SB3)={(1-soth)*vdd}
.ic v(S4)={soth*vdd} v(SB4)={(1-soth)*vdd} v(S5)={soth*vdd} v(SB5)={(1-soth)*vdd}
.ic v(S6)={soth*vdd} v(SB6)={(1-soth)*vdd} v(S7)={soth*vdd} v(SB7)={(1-soth)*vdd}
.ic v(S8)={soth*vdd} v(SB8)={(1-soth)*vdd} v(S9)={soth*vdd} v(SB9)={(1-soth)*vdd}
.ic v(S10)={soth*vdd} v(SB10)={(1-soth)*vdd} v(S11)={soth*vdd} v(SB11)={(1-soth)*vdd}
.ic v(S12)={soth*vdd} v(SB12)={(1-soth)*vdd} v(S13)={soth*vdd} v(SB13)={(1-soth)*vdd}
.ic v(S14)={soth*vdd} v(SB14)={(1-soth)*vdd}
.ic v(Q)={(1-dfirst)*vdd} v(xsa.qb)={dfirst*vdd} v(RBL)={vdd} v(WBL)={vdd} v(WBLB)={vdd}
.ic v(xrep.rblr)={vdd}

.options method=gear reltol=1e-4
