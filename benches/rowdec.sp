* dactyl rowdec: the row decoder alone, driven and loaded as in the macro (architecture sections 2, 3).
* 32 cycles: write rows 0 to 15, then read rows 0 to 15. Inputs from 50 ohm sources with 100 ps edges
* through kit buffers, changing at the hold time after each CLK rise to a distractor and taking the
* next value at the setup time before the next rise (benches/rowdec_stim.inc); they pass kit latches
* open on LOPEN (the control's input latches), and WCLK and RCLK come from kit clock gates on CLK, as
* in dactyl_ctrl. Every word line carries its real row of cells (bit-lines held at VDD) and its
* wire; PCHB and WDEN the 16 column slices and their wires, LOPEN the control's 22 latch gates.
* Scored by meas/rowdec.py.

* Datasheet timing: period 20 ns below 1.075 V, 10 ns from there up.
.param tper = {vdd < 1.075 ? 20n : 10n}
.param thold = 0.4n
.param tsetup = {vdd < 1.075 ? 2n : 1n}
.param tedge = 100p
* estimated wires (0.2 fF/um) of the periphery: PCHB, WDEN and RCLK across the drawn array's
* 95.24 um (cells/gen_macro.py derives the same from the layout script)
.param cwire = 19.05f
* the word lines' wire as the drawn array's extraction gives it (signoff extract, capacitance only)
.param cwwl = 28.4f
.param crwl = 24.1f

.include benches/rowdec_stim.inc

* supplies: the decoder (measured apart), the array, the bench's drivers and next stages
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

* CLK: 50 ohm source (in the stimulus) through two kit inverters, as a clock tree delivers it
Xclk1 clk_n clk_r VDRV 0 sg13g2_inv_2
Xclk2 CLK clk_n VDRV 0 sg13g2_inv_4

* the control's input latches (kit latches open while LOPEN is high) and clock gates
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
* the control's other 16 input latches (data, CE, WE: 16 more gate pins on LOPEN), holding 0
Xlx0 lx0 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx1 lx1 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx2 lx2 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx3 lx3 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx4 lx4 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx5 lx5 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx6 lx6 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx7 lx7 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx8 lx8 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx9 lx9 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx10 lx10 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx11 lx11 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx12 lx12 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx13 lx13 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx14 lx14 0 LOPEN VDRV 0 sg13g2_dlhq_1
Xlx15 lx15 0 LOPEN VDRV 0 sg13g2_dlhq_1
* RCLK's next stage: the replica read column's NAND2 (its word line RWLR from the decoder, its
* outputs QLE and QLEN loaded with the 16 output stages' gates, 34 and 53 fF, and their wires)
Xrep RWLR PCHB RCLK qle qlen VDDA VDRV 0 dactyl_replica
Cqle qle 0 {34f+cwire}
Cqlen qlen 0 {53f+cwire}
Cw_rclk RCLK 0 {cwire}

* the block under test (WSEL is the latched write enable, as ce_l & we_l in the control)
Xdut AL0 AL1 AL2 AL3 CLK WCLK RCLK ENWL
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR
+ PCHB LOPEN WDEN SLP SLPC VDDA vdec 0 dactyl_rowdec
* the replica read word line's wire (the replica column holds its 16 RA gates)
Cw_rwlr RWLR 0 {crwl}

* the array's rows: every word line drives its 16 cells (32 PG gates on WWL, 16 RA gates on RWL).
* With every bit-line held at VDD the 16 cells of a row are one circuit: each row is the cell's eight
* devices as the kit's own devices with m=16 (benches/wl_loads.inc, typed out from the cell), the
* same gates on the word lines for a sixteenth of the device evaluations. No m= on a subcircuit of
* the project's. The cells of a row then hold one value, not a mix (a small change in PG's gate load).
.include benches/wl_loads.inc
* word-line wires, as the extracted array gives them
Cw_wwl0 WWL0 0 {cwwl}
Cw_wwl1 WWL1 0 {cwwl}
Cw_wwl2 WWL2 0 {cwwl}
Cw_wwl3 WWL3 0 {cwwl}
Cw_wwl4 WWL4 0 {cwwl}
Cw_wwl5 WWL5 0 {cwwl}
Cw_wwl6 WWL6 0 {cwwl}
Cw_wwl7 WWL7 0 {cwwl}
Cw_wwl8 WWL8 0 {cwwl}
Cw_wwl9 WWL9 0 {cwwl}
Cw_wwl10 WWL10 0 {cwwl}
Cw_wwl11 WWL11 0 {cwwl}
Cw_wwl12 WWL12 0 {cwwl}
Cw_wwl13 WWL13 0 {cwwl}
Cw_wwl14 WWL14 0 {cwwl}
Cw_wwl15 WWL15 0 {cwwl}
Cw_rwl0 RWL0 0 {crwl}
Cw_rwl1 RWL1 0 {crwl}
Cw_rwl2 RWL2 0 {crwl}
Cw_rwl3 RWL3 0 {crwl}
Cw_rwl4 RWL4 0 {crwl}
Cw_rwl5 RWL5 0 {crwl}
Cw_rwl6 RWL6 0 {crwl}
Cw_rwl7 RWL7 0 {crwl}
Cw_rwl8 RWL8 0 {crwl}
Cw_rwl9 RWL9 0 {crwl}
Cw_rwl10 RWL10 0 {crwl}
Cw_rwl11 RWL11 0 {crwl}
Cw_rwl12 RWL12 0 {crwl}
Cw_rwl13 RWL13 0 {crwl}
Cw_rwl14 RWL14 0 {crwl}
Cw_rwl15 RWL15 0 {crwl}

* next stages of PCHB and WDEN: the 16 column slices' precharge and write drivers on the same held
* bit-lines; each write driver takes its data from one of the 16 spare latches (holding 0)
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
Xwd0 lx0 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd1 lx1 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd2 lx2 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd3 lx3 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd4 lx4 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd5 lx5 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd6 lx6 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd7 lx7 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd8 lx8 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd9 lx9 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd10 lx10 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd11 lx11 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd12 lx12 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd13 lx13 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd14 lx14 WDEN BL BL VDRV 0 dactyl_wdrv
Xwd15 lx15 WDEN BL BL VDRV 0 dactyl_wdrv
Cw_pchb PCHB 0 {cwire}
Cw_wden WDEN 0 {cwire}

* start from power-up (uic) with the cells' states set (.ic in the stimulus): the bench's operating
* point took minutes of gmin and source stepping at tt and did not finish in 15 minutes at ss
.tran 100p {(ncyc+1)*tper} uic
.save v(clk) v(vdec) v(pchb) v(lopen) v(wden) i(vvdec)
.save v(xdut.pan0) v(xdut.pan1) v(xdut.pan2) v(xdut.pan3) v(xdut.pbn0) v(xdut.pbn1) v(xdut.pbn2)
+ v(xdut.pbn3) v(xdut.wenb) v(xdut.renb)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9)
+ v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9)
+ v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

.control
run
set wr_singlescale
set wr_vecnames
wrdata rowdec.txt all
.endc
.end
