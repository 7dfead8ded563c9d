* ordering: the end-of-access orderings of the row decoder under mismatch (architecture section 5,
* "Mismatch where matching matters": the decoder and its dummy row alone, at ff and ss).
* The decoder dactyl_rowdec with its dummy row, driven and loaded as benches/rowdec.sp has it, for
* four cycles (the plan in meas/ordering.py):
*   c0 write row 15, c1 read row 15, c2 write row 0, c3 read row 0
* so each ordering is seen in two write and two read cycles, and every address bit changes once.
* Inputs from 50 ohm sources with 100 ps edges through kit buffers; as a user's flip-flops drive
* them, each takes the next cycle's value at the hold time after the CLK rise (0.4 ns). They pass kit
* latches open on LOPEN (the control's input latches), and WCLK and RCLK come from kit clock gates on
* CLK, as in dactyl_ctrl. Every word line carries its 16 cells' access gates as the kit's devices
* (bench subcircuit ordering_rowload: per WWL the 32 write access gates, one of each cell on a storage
* node at 0 and one at VDD; per RWL the 16 read stacks of cells storing 0, as benches/rowdec.sp's
* cells hold) and its wire; PCHB and WDEN carry the 16 column slices and their wires, LOPEN the
* control's 22 latch gates, RCLK the replica column (with RWLR). Bit-lines are held at VDD. Figures by
* meas/ordering.py from ordering.txt.

* Datasheet timing: period 20 ns below 1.075 V, 10 ns from there up.
.param tper = {vdd < 1.075 ? 20n : 10n}
.param t1 = 2n
.param thold = 0.4n
.param tedge = 100p
* estimated wires (0.2 fF/um) of the periphery: PCHB, WDEN and RCLK across the drawn array's
* 95.24 um (cells/gen_macro.py derives the same from the layout script); the word lines' wire as the
* drawn array's extraction gives it (capacitance only)
.param cwire = 19.05f
.param cwwl = 28.4f
.param crwl = 24.1f
.csparam tstop = {t1+3.5*tper+4n}

* ---- one row of the array as its word lines see it, bit-lines held (kit devices; m= on the kit's
* own device, whose mismatch the kit scales as m separate devices')
.subckt ordering_rowload WWL RWL BL VDDA VSS
* write access gates 0.20/0.13: in each cell one on the storage node at 0, one on the node at VDD
XPG0 BL WWL VSS  VSS sg13_lv_nmos w=0.20u l=0.13u m=16
XPG1 BL WWL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u m=16
* read stacks RA 0.50/0.13 over RD 0.60/0.13, RD on (the cells store 0: QB at VDD)
XRA BL RWL RDN VSS sg13_lv_nmos w=0.50u l=0.13u m=16
XRD RDN VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u m=16
* the word lines' wires, as the extracted array gives them
CWWL WWL VSS {cwwl}
CRWL RWL VSS {crwl}
.ends ordering_rowload

* ---- supplies: the decoder, the array, the bench's drivers and next stages
Vvdec vdec 0 {vdd}
Vvdda VDDA 0 {vdd}
Vvdrv VDRV 0 {vdd}
* SLP held low (access) by a kit buffer on the array's supply behind 50 ohm, as a user's
* always-on logic drives it
Vslp slp_s 0 0
Rslp slp_s slp_r 50
Xslp SLP slp_r VDDA 0 sg13g2_buf_1
* bit-lines held at VDD: the word lines see their cells' gates and nothing moves on the columns
Vbl BL 0 {vdd}

* ---- stimulus: CLK's 50% rise of cycle k at t1 + k*tper, 50% fall half a period later
Vclk clk_s 0 PULSE(0 {vdd} {t1-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
Rclk clk_s clk_r 50
* address: 15 for c0 and c1, 0 for c2 and c3, changed at the hold time after c1's rise
Va a_s 0 PWL(0 {vdd} {t1+tper+thold} {vdd} {t1+tper+thold+tedge} 0)
Ra a_s a_r 50
* ENW = CE and WE (1, 0, 1, 0), ENR = CE and not WE (0, 1, 0, 1), idle after c3
Venw enw_s 0 PWL(0 {vdd} {t1+thold} {vdd} {t1+thold+tedge} 0
+ {t1+tper+thold} 0 {t1+tper+thold+tedge} {vdd} {t1+2*tper+thold} {vdd} {t1+2*tper+thold+tedge} 0)
Renw enw_s enw_r 50
Venr enr_s 0 PWL(0 0 {t1+thold} 0 {t1+thold+tedge} {vdd}
+ {t1+tper+thold} {vdd} {t1+tper+thold+tedge} 0 {t1+2*tper+thold} 0 {t1+2*tper+thold+tedge} {vdd}
+ {t1+3*tper+thold} {vdd} {t1+3*tper+thold+tedge} 0)
Renr enr_s enr_r 50
* the user's drivers: one kit buffer a pin (the four address pins carry the same value)
Xdrv_a0 A0 a_r VDRV 0 sg13g2_buf_1
Xdrv_a1 A1 a_r VDRV 0 sg13g2_buf_1
Xdrv_a2 A2 a_r VDRV 0 sg13g2_buf_1
Xdrv_a3 A3 a_r VDRV 0 sg13g2_buf_1
Xdrv_enw ENW enw_r VDRV 0 sg13g2_buf_1
Xdrv_enr ENR enr_r VDRV 0 sg13g2_buf_1

* CLK through two kit inverters, as a clock tree delivers it
Xclk1 clk_n clk_r VDRV 0 sg13g2_inv_2
Xclk2 CLK clk_n VDRV 0 sg13g2_inv_4

* ---- the control's input latches (kit latches open while LOPEN is high) and clock gates
Xla0 AL0 A0 LOPEN VDRV 0 sg13g2_dlhq_1
Xla1 AL1 A1 LOPEN VDRV 0 sg13g2_dlhq_1
Xla2 AL2 A2 LOPEN VDRV 0 sg13g2_dlhq_1
Xla3 AL3 A3 LOPEN VDRV 0 sg13g2_dlhq_1
Xlw ENWL ENW LOPEN VDRV 0 sg13g2_dlhq_1
Xlr ENRL ENR LOPEN VDRV 0 sg13g2_dlhq_1
Xgw WCLK CLK ENWL VDRV 0 sg13g2_lgcp_1
Xgr rclk_g CLK ENRL VDRV 0 sg13g2_lgcp_1
* RCLK also enables the output stages through the replica column: the control buffers it (kit
* buffer, as in dactyl_ctrl)
Xbr RCLK rclk_g VDRV 0 sg13g2_buf_4
* the control's other 16 input latches (data, CE, WE: 16 more gate pins on LOPEN): each pin is the
* kit latch's (sg13g2_dlhq_1) input inverter on GATE, pmos 0.84 um and nmos 0.74 um, the sixteen as
* the kit's devices with m=16 (their outputs, which move together, on one node); the rest of these
* latches does not load LOPEN
XlxP lxg LOPEN VDRV VDRV sg13_lv_pmos w=0.84u l=0.13u m=16
XlxN lxg LOPEN 0 0 sg13_lv_nmos w=0.74u l=0.13u m=16
* RCLK's next stage: the replica read column's NAND2 (its word line RWLR from the decoder, its
* outputs QLE and QLEN loaded with the 16 output stages' gates, 34 and 53 fF, and their wires)
Xrep RWLR PCHB RCLK qle qlen VDDA VDRV 0 dactyl_replica
Cqle qle 0 {34f+cwire}
Cqlen qlen 0 {53f+cwire}
Cw_rclk RCLK 0 {cwire}

* ---- the block under test (WSEL is the latched write enable, as ce_l & we_l in the control)
Xdut AL0 AL1 AL2 AL3 CLK WCLK RCLK ENWL
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR
+ PCHB LOPEN WDEN SLP SLPC VDDA vdec 0 dactyl_rowdec
* the replica read word line's wire (the replica column holds its 16 RA gates)
Cw_rwlr RWLR 0 {crwl}

* ---- the array's 16 rows on the word lines
Xrow0 WWL0 RWL0 BL VDDA 0 ordering_rowload
Xrow1 WWL1 RWL1 BL VDDA 0 ordering_rowload
Xrow2 WWL2 RWL2 BL VDDA 0 ordering_rowload
Xrow3 WWL3 RWL3 BL VDDA 0 ordering_rowload
Xrow4 WWL4 RWL4 BL VDDA 0 ordering_rowload
Xrow5 WWL5 RWL5 BL VDDA 0 ordering_rowload
Xrow6 WWL6 RWL6 BL VDDA 0 ordering_rowload
Xrow7 WWL7 RWL7 BL VDDA 0 ordering_rowload
Xrow8 WWL8 RWL8 BL VDDA 0 ordering_rowload
Xrow9 WWL9 RWL9 BL VDDA 0 ordering_rowload
Xrow10 WWL10 RWL10 BL VDDA 0 ordering_rowload
Xrow11 WWL11 RWL11 BL VDDA 0 ordering_rowload
Xrow12 WWL12 RWL12 BL VDDA 0 ordering_rowload
Xrow13 WWL13 RWL13 BL VDDA 0 ordering_rowload
Xrow14 WWL14 RWL14 BL VDDA 0 ordering_rowload
Xrow15 WWL15 RWL15 BL VDDA 0 ordering_rowload

* ---- next stages of PCHB and WDEN: the 16 column slices' precharge and write drivers on the same
* held bit-lines; the write drivers' data (DL) held at 0 by a kit tie cell
Xpre0 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre1 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre2 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre3 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre4 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre5 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre6 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre7 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre8 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre9 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre10 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre11 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre12 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre13 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre14 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xpre15 PCHB SLPC BL BL BL VDDA dactyl_precharge
Xtdl dl0 VDRV 0 sg13g2_tielo
Xwd0 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd1 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd2 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd3 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd4 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd5 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd6 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd7 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd8 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd9 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd10 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd11 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd12 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd13 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd14 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd15 dl0 WDEN BL BL VDRV 0 dactyl_wdrv
Cw_pchb PCHB 0 {cwire}
Cw_wden WDEN 0 {cwire}

.save v(clk) v(vdec) v(pchb) v(wden)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9)
+ v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9)
+ v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

* Time step: ngspice's default control with a 100 ps step. Against a 10 ps step with reltol=1e-4
* (ss: nominal and samples 1 to 4; ff: nominal and samples 1, 2) it reads every margin 4 to 33 ps
* low, never high, with a spread of that error from run to run of up to 10 ps; a 400 ps step read
* them up to 90 ps low. A finer step would cost the samples that CI has room for.
.control
set wr_singlescale
set wr_vecnames
tran 100p $&tstop
wrdata ordering.txt all
.endc
.end
