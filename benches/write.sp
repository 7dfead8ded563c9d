* write: one dactyl cell written through the macro's write driver, both polarities, under mismatch
* (architecture section 5, "Mismatch where matching matters": the write, at sf and ss, cold, 0.9 V).
* One column as the macro has it: 16 cells on WBL/WBLB/RBL with their wires as the drawn array's
* extraction gives them (10.8, 8.8 and 11.5 fF), the restore and precharge slice dactyl_precharge and the write
* driver dactyl_wdrv. The far cell (row 15) holds 1 (.ic) and is written twice:
*   c0 write 0 (0 into a 1), c1 write 1 (1 into a 0)
* Its word line WWL15 comes from the decoder's own 2-inverter driver, dactyl_rowdec_drv, behind the
* row's load (the 15 other columns' write access gates and the word line's wire), so its edges are
* real; it is high for about the CLK high phase, as in the macro: the period is the datasheet's, 20 ns
* below 1.075 V and 10 ns from there up. The control is built as benches/column.sp builds it, from
* kit cells: CLK from a 50 ohm source with 100 ps edges through a clock buffer; WCLK = CLK and the
* latched write enable; the row's NOR3 on the inverted WCLK; a dummy row DWL; PCHB = CLK or DWL or
* WDEN; WDEN = WSEL and (CLK or DWL), as the decoder has them (R12); DL from a kit buffer behind 50 ohm, changed in the low phase after
* DWL has fallen. WDEN, PCHB, the inverted WCLK and DWL carry the other 15 columns' loads and their
* wires as named capacitors (as in benches/column.sp), WWL15 its row's access gates as the kit's
* devices. The other 15 cells hold data (.ic), their word lines held low by kit cells:
* rows 0..7 store 1 and rows 8..14 store 0, so each write's floating bit-line carries 7 or 8 cells
* that leak it down through their access devices. Figures by meas/write.py from write.txt.

.param T = {vdd < 1.075 ? 20n : 10n}
.param t0 = 2n
.csparam tstop = {t0+1.5*T+4n}

* ---- supplies: the array's (VDDA) apart from the periphery's (VDD)
VDDA VDDA 0 {vdd}
VDD  VDD  0 {vdd}

* ---- stimulus: 50 ohm sources, 100 ps edges
* CLK: high in the first half of each cycle, first rise at t0
VCLK clk_s 0 PULSE(0 {vdd} {t0} 100p 100p {T/2-100p} {T})
RCLK clk_s clk_p 50
* latched write enable: high for both cycles
VWEN wen_s 0 PWL(0 {vdd} 1u {vdd})
RWEN wen_s wen_p 50
* data: 0 for c0, 1 for c1, changed at 0.75 T in c0's low phase (after DWL has fallen)
VD d_s 0 PWL(0 0 {t0+0.75*T} 0 {t0+0.75*T+100p} {vdd})
RD d_s d_p 50

* ---- control from kit cells (as benches/column.sp)
XTL lo VDD 0 sg13g2_tielo
XTH hi VDD 0 sg13g2_tiehi
* clock buffer
XCB1 clkb  clk_p VDD 0 sg13g2_inv_1
XCB2 clki  clkb  VDD 0 sg13g2_inv_4
* latched enable and data as the control's latch outputs drive them
XBW wenl wen_p VDD 0 sg13g2_buf_1
XBD dl   d_p   VDD 0 sg13g2_buf_1
* DL wire from the control to the column's driver (about 25 um)
CDL dl 0 5f
* WCLK = CLK and the write enable (the control's clock gate), a 16-column net; no read here, so
* the read clock stays low (tie cell)
XGW wclkn clki wenl VDD 0 sg13g2_nand2_1
XGW2 wclk wclkn VDD 0 sg13g2_inv_4
* inverted WCLK for the row NOR3s (one inverter serves the 16 rows: 16 NOR3 inputs, about 30 fF)
XIW wclk_b wclk VDD 0 sg13g2_inv_2
CWCB wclk_b 0 28f
* row 15 selected: predecode lines low (tie cell), NOR3, then the decoder's own word-line driver
XWN15 wn15 lo lo wclk_b VDD 0 sg13g2_nor3_1
* (the decoder's file brings its inner subcircuits; signoff supplies the listed dactyl_rowdec itself)
.include cells/dactyl_rowdec.sp
* (its header rail VH tied to VDD: one row alone, the header's small drop left out)
XWD15 wn15 WWL15 VDD VDD 0 dactyl_rowdec_drv
* row 15's load in the other 15 columns: each cell's two write access gates (0.20/0.13), one on
* its low storage node and one on its high one, drains on bit-lines restored to VDDA (kit devices
* with m=15: the kit scales their mismatch as 15 devices'), and the word line's wire (16 columns,
* the drawn array's extracted 28.4 fF)
XPGLO VDDA WWL15 0    0 sg13_lv_nmos w=0.20u l=0.13u m=15
XPGHI VDDA WWL15 VDDA 0 sg13_lv_nmos w=0.20u l=0.13u m=15
Cw_wwl15 WWL15 0 28.4f
* dummy row: enable NOR2(WCLK, RCLK), a row's NOR3 and driver, on a whole WWL's load (32 PG gates
* 0.20 um and the wire) plus 25%, as the decoder's dummy row has it
XDE dwe wclk lo VDD 0 sg13g2_nor2_1
XDN dwn lo lo dwe VDD 0 sg13g2_nor3_1
XDDa dwd dwn VDD 0 sg13g2_inv_1
XDDb dwl dwd VDD 0 sg13g2_inv_4
CDWL dwl 0 52f
* PCHB = CLK or DWL or WDEN, buffered for 48 precharge gates: 15 other columns 1.6 um each (48 fF)
* + 16 fF
XPN pch clki dwl WDEN VDD 0 sg13g2_nor3_1
XPB PCHB pch VDD 0 sg13g2_inv_4
CPCHB PCHB 0 64f
* WDEN = WSEL and (CLK or DWL), ahead of WWL: 15 other drivers 2.4 um each (72 fF) + 16 fF
XWO wor clki dwl VDD 0 sg13g2_nor2_1
XWS wenb wenl VDD 0 sg13g2_inv_1
XWE wdn wor wenb VDD 0 sg13g2_nor2_1
XWEa wdb wdn VDD 0 sg13g2_inv_1
XWEb WDEN wdb VDD 0 sg13g2_inv_4
CWDEN WDEN 0 88f

* ---- rows 0..14 and every read word line held low by kit inverters
XWOFF woff hi VDD 0 sg13g2_inv_1
XROFF roff hi VDD 0 sg13g2_inv_1

* ---- the column: 16 cells (row 0 nearest the periphery), bit-line wires, restore, driver
Xc0  WBL WBLB RBL woff roff S0  SB0  VDDA 0 dactyl_bitcell
Xc1  WBL WBLB RBL woff roff S1  SB1  VDDA 0 dactyl_bitcell
Xc2  WBL WBLB RBL woff roff S2  SB2  VDDA 0 dactyl_bitcell
Xc3  WBL WBLB RBL woff roff S3  SB3  VDDA 0 dactyl_bitcell
Xc4  WBL WBLB RBL woff roff S4  SB4  VDDA 0 dactyl_bitcell
Xc5  WBL WBLB RBL woff roff S5  SB5  VDDA 0 dactyl_bitcell
Xc6  WBL WBLB RBL woff roff S6  SB6  VDDA 0 dactyl_bitcell
Xc7  WBL WBLB RBL woff roff S7  SB7  VDDA 0 dactyl_bitcell
Xc8  WBL WBLB RBL woff roff S8  SB8  VDDA 0 dactyl_bitcell
Xc9  WBL WBLB RBL woff roff S9  SB9  VDDA 0 dactyl_bitcell
Xc10 WBL WBLB RBL woff roff S10 SB10 VDDA 0 dactyl_bitcell
Xc11 WBL WBLB RBL woff roff S11 SB11 VDDA 0 dactyl_bitcell
Xc12 WBL WBLB RBL woff roff S12 SB12 VDDA 0 dactyl_bitcell
Xc13 WBL WBLB RBL woff roff S13 SB13 VDDA 0 dactyl_bitcell
Xc14 WBL WBLB RBL woff roff S14 SB14 VDDA 0 dactyl_bitcell
Xc15 WBL WBLB RBL WWL15 roff S15 SB15 VDDA 0 dactyl_bitcell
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

* ---- states: the far cell holds 1; rows 0..7 store 1, rows 8..14 store 0; bit-lines precharged
.ic v(S15)={vdd} v(SB15)=0
.ic v(S0)={vdd} v(SB0)=0 v(S1)={vdd} v(SB1)=0 v(S2)={vdd} v(SB2)=0 v(S3)={vdd} v(SB3)=0
.ic v(S4)={vdd} v(SB4)=0 v(S5)={vdd} v(SB5)=0 v(S6)={vdd} v(SB6)=0 v(S7)={vdd} v(SB7)=0
.ic v(S8)=0 v(SB8)={vdd} v(S9)=0 v(SB9)={vdd} v(S10)=0 v(SB10)={vdd} v(S11)=0 v(SB11)={vdd}
.ic v(S12)=0 v(SB12)={vdd} v(S13)=0 v(SB13)={vdd} v(S14)=0 v(SB14)={vdd}
.ic v(RBL)={vdd} v(WBL)={vdd} v(WBLB)={vdd}

.options method=gear reltol=1e-4
.save v(VDD) v(WWL15) v(S15) v(SB15) v(dl) v(WDEN) v(WBL) v(WBLB)

.control
set wr_singlescale
set wr_vecnames
tran 50p $&tstop
wrdata write.txt all
.endc
.end
