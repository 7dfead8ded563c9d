* dactyl_rowdec: row decoder, word-line drivers, dummy row and the end-of-access timing of dactyl.
* sg13_lv MOS, sized at 0.9 V ss -40 C (the slow corner) unless noted.
*
* A0..A3 are the latched address (AL from dactyl_ctrl). Two 2-to-4 NAND2 predecoders give the
* active-low lines PAN0..3 (A1 A0) and PBN0..3 (A3 A2). WENB = not WCLK, RENB = not RCLK. Row r:
* NOR3(PAN[r%4], PBN[r//4], WENB) -> two inverters -> WWL<r>, and the same with RENB -> RWL<r>.
* Replica read row: NOR3(VSS, VSS, RENB) and the same driver -> RWLR, in every read.
* Dummy row: DEN = NOR2(WCLK, RCLK) in place of the enable inverter, NOR3(DEN, VSS, VSS) and the same
* driver -> DWL, on a WWL's load plus 25%, so DWL falls after every word line. Then
*   PCHB  = CLK or DWL or WDEN      (precharge and restore off from CLK rising until DWL has fallen
*                                    and, after a write, until the write drivers have let go: R12)
*   LOPEN = not CLK and not DWL     (the input latches open only after every word line is low)
*   WDEN  = WSEL and (CLK or DWL)   (the write drivers start from CLK, ahead of WWL, which waits for
*                                    the clock gate, and hold until DWL has fallen: R12)
* SLP (retention, on VDDA): 1 clamps every word line and DWL to VSS, with VDD on or off; SLPC, its
* buffered copy, also turns off the write bit-lines' restore headers in the column slices.
*
* Loads (estimates, 0.2 fF/um of wire; gate capacitance about 1.5 fF/um nmos, 1.3 fF/um pmos):
*   WWL 32 PG gates 0.20/0.13 (about 10 fF) + 28.4 fF of wire (the drawn array's extracted WWL),
*   about 38 fF; RWL 16 RA gates 0.50/0.13 (about 12 fF) + 24.1 fF of wire (extracted), about 36 fF
*   PAN/PBN line: 8 NOR3 inputs (1.8 um of gate each) + 10 fF wire down the 16 rows (about 30 fF)
*   WENB/RENB:   16 NOR3 enable inputs (RENB 17 with the replica row), 1.3 um each, + 10 fF wire
*   PCHB: 16 precharge slices (48 PMOS gates about 1 um) + 19 fF wire (about 85 fF)
*   LOPEN: the control's input-latch gate pins (about 22 x 2.2 fF)
*   WDEN: 16 write drivers (32 NMOS gates 0.6 to 1 um) + 19 fF wire (about 55 fF)
* Word-line, PCHB and WDEN wires are outside (the macro holds them); the decoder's own internal wires
* (predecode lines, enable lines, dummy word line) are the capacitors Cw_* below.
*
* Orderings (architecture section 2): the predecode lines settle before WENB/RENB fall (address path:
* two inverters and a NAND2, clock path: the clock gate and the enable inverter); PCHB rises (CLK, two
* gates) before any word line passes 10% VDD (clock gate and four gates); DWL, on the heavier load
* behind the slower NOR2 rise, falls after every word line, and PCHB, LOPEN and WDEN all wait for it.

* ---- row NOR3: PA, PB active-low predecode lines, EN the active-low enable -----------------------
* EN arrives last (the predecode lines settle first), so its PMOS sits next to the output where the
* stack above it is already charged. A stack of three PMOS is slow at 0.9 V: the two on the
* predecode lines, whose load matters only when the address changes, are 1.5 um; the one on EN is
* 1.0 um, since the enable line carries 16 of them and toggles every access (stack about as strong
* as one 0.43 um PMOS, into about 4 fF).
.subckt dactyl_rowdec_nor3 PA PB EN Y VDD VSS
XP1 n1 PA VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP2 n2 PB n1  VDD sg13_lv_pmos w=1.5u l=0.13u
XP3 Y  EN n2  VDD sg13_lv_pmos w=1.0u l=0.13u
* NMOS 0.3 um each: one is enough to pull the NOR3 low (word line off), into a small load
XN1 Y PA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN2 Y PB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN3 Y EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dactyl_rowdec_nor3

* ---- word-line driver: two inverters, stage effort about 3.5 into about 24 fF --------------------
* The last stage's PMOS takes its source from VH, a rail that a header switch feeds only while the
* row's enable is on (design review R10): idle, the 16 off output PMOS of a word-line kind leak
* through one off header instead of straight from VDD. Its n-well stays on VDD.
.subckt dactyl_rowdec_drv IN WL VH VDD VSS
* first inverter: its NMOS pulls the last stage's gate (about 6 fF) low for the WL rise. It is off
* and leaking in every idle row, so it was 0.3 um; 0.8 um brings RWL 0.12 ns earlier at ss, -40 C
* (the last stage's slow gate had its output rise over 0.4 ns), for the access that the replica's
* output enable lengthened
XP1 nd IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XN1 nd IN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
* last inverter: PMOS 3 um (about 180 uA at ss 0.9 V) lifts the word line in about 0.15 ns;
* NMOS 1.2 um takes it back below 10% VDD in about 0.3 ns
XP2 WL nd VH VDD sg13_lv_pmos w=3.0u l=0.13u
XN2 WL nd VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends dactyl_rowdec_drv

* ---- one row: NOR3 and driver ---------------------------------------------------------------------
.subckt dactyl_rowdec_row PA PB EN WL VH VDD VSS
Xg PA PB EN sel VDD VSS dactyl_rowdec_nor3
Xd sel WL VH VDD VSS dactyl_rowdec_drv
.ends dactyl_rowdec_row

* ---- small gates ------------------------------------------------------------------------------------
* address inverter: drives two NAND2 inputs (about 8 fF) and the next inverter
.subckt dactyl_rowdec_ainv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends dactyl_rowdec_ainv

* predecode NAND2: drives one predecode line (about 30 fF). NMOS 1.5 um (stack of two) pulls the
* selected line low and PMOS 1.5 um lifts the deselected one, each within about 0.3 ns at ss
.subckt dactyl_rowdec_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN1 Y A n1  VSS sg13_lv_nmos w=1.5u l=0.13u
XN2 n1 B VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends dactyl_rowdec_nand2

* enable inverter WENB/RENB: 16 NOR3 enable inputs + wire (about 40 fF). NMOS 2.0 um brings the
* enable down in about 0.2 ns at ss (1.5 um: 0.25 ns, 0.08 ns more of access at ss, -40 C), no
* faster, so the predecode lines win the race; PMOS 2 um ends the access
.subckt dactyl_rowdec_einv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=2.0u l=0.13u
.ends dactyl_rowdec_einv

* ---- the decoder ------------------------------------------------------------------------------------
.subckt dactyl_rowdec A0 A1 A2 A3 CLK WCLK RCLK WSEL
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR
+ PCHB LOPEN WDEN SLP SLPC VDDA VDD VSS

* address inverters: true and complement of each bit, one inverter load on the control's latch
Xai0 A0 A0B VDD VSS dactyl_rowdec_ainv
Xat0 A0B A0T VDD VSS dactyl_rowdec_ainv
Xai1 A1 A1B VDD VSS dactyl_rowdec_ainv
Xat1 A1B A1T VDD VSS dactyl_rowdec_ainv
Xai2 A2 A2B VDD VSS dactyl_rowdec_ainv
Xat2 A2B A2T VDD VSS dactyl_rowdec_ainv
Xai3 A3 A3B VDD VSS dactyl_rowdec_ainv
Xat3 A3B A3T VDD VSS dactyl_rowdec_ainv

* predecoder A: PANk low when A1A0 = k
Xpa0 A1B A0B PAN0 VDD VSS dactyl_rowdec_nand2
Xpa1 A1B A0T PAN1 VDD VSS dactyl_rowdec_nand2
Xpa2 A1T A0B PAN2 VDD VSS dactyl_rowdec_nand2
Xpa3 A1T A0T PAN3 VDD VSS dactyl_rowdec_nand2
* predecoder B: PBNk low when A3A2 = k
Xpb0 A3B A2B PBN0 VDD VSS dactyl_rowdec_nand2
Xpb1 A3B A2T PBN1 VDD VSS dactyl_rowdec_nand2
Xpb2 A3T A2B PBN2 VDD VSS dactyl_rowdec_nand2
Xpb3 A3T A2T PBN3 VDD VSS dactyl_rowdec_nand2
* predecode line wires, down the 16 rows (about 50 um at 0.2 fF/um)
Cw_pan0 PAN0 VSS 10f
Cw_pan1 PAN1 VSS 10f
Cw_pan2 PAN2 VSS 10f
Cw_pan3 PAN3 VSS 10f
Cw_pbn0 PBN0 VSS 10f
Cw_pbn1 PBN1 VSS 10f
Cw_pbn2 PBN2 VSS 10f
Cw_pbn3 PBN3 VSS 10f

* word-line enables (active low while the gated clock is high), and their wires down the rows
Xwe WCLK WENB VDD VSS dactyl_rowdec_einv
Xre RCLK RENB VDD VSS dactyl_rowdec_einv
Cw_wenb WENB VSS 10f
Cw_renb RENB VSS 10f
* word-line driver headers (R10): VHW feeds the 16 WWL drivers' output PMOS, VHR the 16 RWL ones,
* each through one PMOS on while its enable is low (WENB, RENB: the same edge that starts the row's
* NOR3, two gates before the driver's PMOS turns on). 6 um: one word line is driven at a time, and
* the header in series with the 3 um output PMOS keeps about two thirds of its drive; idle, the rail
* sags until the header's leakage equals the 16 drivers', far below the 16 drivers' from VDD
XhW VHW WENB VDD VDD sg13_lv_pmos w=6.0u l=0.13u
XhR VHR RENB VDD VDD sg13_lv_pmos w=6.0u l=0.13u
* the rails' wires down the 16 rows (about 50 um)
Cw_vhw VHW VSS 10f
Cw_vhr VHR VSS 10f

* write word lines
Xw0  PAN0 PBN0 WENB WWL0  VHW VDD VSS dactyl_rowdec_row
Xw1  PAN1 PBN0 WENB WWL1  VHW VDD VSS dactyl_rowdec_row
Xw2  PAN2 PBN0 WENB WWL2  VHW VDD VSS dactyl_rowdec_row
Xw3  PAN3 PBN0 WENB WWL3  VHW VDD VSS dactyl_rowdec_row
Xw4  PAN0 PBN1 WENB WWL4  VHW VDD VSS dactyl_rowdec_row
Xw5  PAN1 PBN1 WENB WWL5  VHW VDD VSS dactyl_rowdec_row
Xw6  PAN2 PBN1 WENB WWL6  VHW VDD VSS dactyl_rowdec_row
Xw7  PAN3 PBN1 WENB WWL7  VHW VDD VSS dactyl_rowdec_row
Xw8  PAN0 PBN2 WENB WWL8  VHW VDD VSS dactyl_rowdec_row
Xw9  PAN1 PBN2 WENB WWL9  VHW VDD VSS dactyl_rowdec_row
Xw10 PAN2 PBN2 WENB WWL10 VHW VDD VSS dactyl_rowdec_row
Xw11 PAN3 PBN2 WENB WWL11 VHW VDD VSS dactyl_rowdec_row
Xw12 PAN0 PBN3 WENB WWL12 VHW VDD VSS dactyl_rowdec_row
Xw13 PAN1 PBN3 WENB WWL13 VHW VDD VSS dactyl_rowdec_row
Xw14 PAN2 PBN3 WENB WWL14 VHW VDD VSS dactyl_rowdec_row
Xw15 PAN3 PBN3 WENB WWL15 VHW VDD VSS dactyl_rowdec_row
* read word lines
Xr0  PAN0 PBN0 RENB RWL0  VHR VDD VSS dactyl_rowdec_row
Xr1  PAN1 PBN0 RENB RWL1  VHR VDD VSS dactyl_rowdec_row
Xr2  PAN2 PBN0 RENB RWL2  VHR VDD VSS dactyl_rowdec_row
Xr3  PAN3 PBN0 RENB RWL3  VHR VDD VSS dactyl_rowdec_row
Xr4  PAN0 PBN1 RENB RWL4  VHR VDD VSS dactyl_rowdec_row
Xr5  PAN1 PBN1 RENB RWL5  VHR VDD VSS dactyl_rowdec_row
Xr6  PAN2 PBN1 RENB RWL6  VHR VDD VSS dactyl_rowdec_row
Xr7  PAN3 PBN1 RENB RWL7  VHR VDD VSS dactyl_rowdec_row
Xr8  PAN0 PBN2 RENB RWL8  VHR VDD VSS dactyl_rowdec_row
Xr9  PAN1 PBN2 RENB RWL9  VHR VDD VSS dactyl_rowdec_row
Xr10 PAN2 PBN2 RENB RWL10 VHR VDD VSS dactyl_rowdec_row
Xr11 PAN3 PBN2 RENB RWL11 VHR VDD VSS dactyl_rowdec_row
Xr12 PAN0 PBN3 RENB RWL12 VHR VDD VSS dactyl_rowdec_row
Xr13 PAN1 PBN3 RENB RWL13 VHR VDD VSS dactyl_rowdec_row
Xr14 PAN2 PBN3 RENB RWL14 VHR VDD VSS dactyl_rowdec_row
Xr15 PAN3 PBN3 RENB RWL15 VHR VDD VSS dactyl_rowdec_row
* replica read word line: a read row always selected (predecode inputs at VSS), for the replica
* column's stacks beside column 15; a header of its own, as the dummy row's, so that the selected
* row's driver and it each see one header as a read row's driver alone does
XhRR VHRR RENB VDD VDD sg13_lv_pmos w=6.0u l=0.13u
Cw_vhrr VHRR VSS 10f
Xrr VSS VSS RENB RWLR VHRR VDD VSS dactyl_rowdec_row

* ---- retention clamps (SLP, on VDDA) -----------------------------------------------------------------
* SLP buffered by two inverters on VDDA, the supply that stays on in retention: SLPC holds the gate
* of one clamp NMOS on every word line and the dummy's, so no word line can rise while VDD is off or
* ramping. The buffer's PMOS sit in an n-well on VDDA.
* first inverter: minimum, into the second's gates (about 3 fF)
XslP1 SLPB SLP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XslN1 SLPB SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* second inverter: 34 clamp gates (about 15 fF), the 32 restore headers of the column slices
* (1.5/0.30 each, about 160 fF) and their wire (about 20 fF); SLP moves only on entry and exit, two
* cycles ahead of the first access, so 1.2/0.6 um (a few ns at ss) is ample
XslP2 SLPC SLPB VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XslN2 SLPC SLPB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw_slpc SLPC VSS 10f
* clamps 0.3/0.13: off in access (gate at VSS, drain on a word line at VSS when idle), so they add
* only their drain (about 0.3 fF) to a word line of about 35 fF; on in retention, where nothing
* drives the lines
XcW0   WWL0   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW1   WWL1   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW2   WWL2   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW3   WWL3   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW4   WWL4   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW5   WWL5   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW6   WWL6   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW7   WWL7   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW8   WWL8   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW9   WWL9   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW10  WWL10  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW11  WWL11  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW12  WWL12  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW13  WWL13  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW14  WWL14  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcW15  WWL15  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR0   RWL0   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR1   RWL1   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR2   RWL2   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR3   RWL3   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR4   RWL4   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR5   RWL5   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR6   RWL6   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR7   RWL7   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR8   RWL8   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR9   RWL9   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR10  RWL10  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR11  RWL11  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR12  RWL12  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR13  RWL13  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR14  RWL14  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcR15  RWL15  SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcD    DWL    SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XcRR   RWLR   SLPC VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- dummy row ----------------------------------------------------------------------------------------
* DEN = NOR2(WCLK, RCLK) stands in the enable inverter: low while either gated clock is high. Same
* NMOS as the enable inverter (1.5 um), so DWL rises with the word lines; two 2 um PMOS in series
* make DEN rise about twice as slowly as WENB/RENB, so DWL falls after the word lines
XdnP1 dn1 WCLK VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XdnP2 DEN RCLK dn1 VDD sg13_lv_pmos w=2.0u l=0.13u
XdnN1 DEN WCLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XdnN2 DEN RCLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* DEN carries what an enable line carries: the live dummy NOR3, 15 unselected NOR3 inputs, the wire
* the dummy driver has a header of its own on DEN, as the rows' are on their enables, and a rail
* wire like theirs
XhD VHD DEN VDD VDD sg13_lv_pmos w=6.0u l=0.13u
Cw_vhd VHD VSS 10f
Xdum VSS VSS DEN DWL VHD VDD VSS dactyl_rowdec_row
Xdl1  VDD VSS DEN dl1  VDD VSS dactyl_rowdec_nor3
Xdl2  VDD VSS DEN dl2  VDD VSS dactyl_rowdec_nor3
Xdl3  VDD VSS DEN dl3  VDD VSS dactyl_rowdec_nor3
Xdl4  VDD VSS DEN dl4  VDD VSS dactyl_rowdec_nor3
Xdl5  VDD VSS DEN dl5  VDD VSS dactyl_rowdec_nor3
Xdl6  VDD VSS DEN dl6  VDD VSS dactyl_rowdec_nor3
Xdl7  VDD VSS DEN dl7  VDD VSS dactyl_rowdec_nor3
Xdl8  VDD VSS DEN dl8  VDD VSS dactyl_rowdec_nor3
Xdl9  VDD VSS DEN dl9  VDD VSS dactyl_rowdec_nor3
Xdl10 VDD VSS DEN dl10 VDD VSS dactyl_rowdec_nor3
Xdl11 VDD VSS DEN dl11 VDD VSS dactyl_rowdec_nor3
Xdl12 VDD VSS DEN dl12 VDD VSS dactyl_rowdec_nor3
Xdl13 VDD VSS DEN dl13 VDD VSS dactyl_rowdec_nor3
Xdl14 VDD VSS DEN dl14 VDD VSS dactyl_rowdec_nor3
Xdl15 VDD VSS DEN dl15 VDD VSS dactyl_rowdec_nor3
Cw_den DEN VSS 10f
* DWL load: a WWL plus 25% (design review R13) -- 40 gates of the cell's PG size, 0.20/0.13 (32 on a
* WWL), with source and drain at VSS (full channel charge, the heavier case), and 1.25 x a word
* line's wire as the drawn array's extraction gives it (WWL 28.4 fF; the first cut's estimate was 14 fF)
XdgP0  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP1  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP2  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP3  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP4  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP5  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP6  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP7  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP8  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP9  VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP10 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP11 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP12 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP13 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP14 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP15 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP16 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP17 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP18 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP19 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP20 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP21 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP22 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP23 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP24 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP25 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP26 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP27 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP28 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP29 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP30 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP31 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP32 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP33 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP34 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP35 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP36 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP37 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP38 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XdgP39 VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
Cw_dwl DWL VSS 35.5f

* ---- PCHB and LOPEN ---------------------------------------------------------------------------------
* OPN = NOR3(CLK, DWL, WDEN): high only while CLK, DWL and WDEN are all low. CLK rising pulls it
* down through a 2 um NMOS: with the inverter below, the two gates that turn precharge off before any
* word line rises (clock gate and four gates). After a write, WDEN's NMOS holds OPN low until WDEN is
* below its threshold, so restore turns on only once the write drivers are off (R12, ordering 7);
* 2 um, twice the others' 1 um, so that it holds OPN against the PMOS stack until WDEN is well down
* (1 um left 26 ps of margin at ff). 2 um PMOS in series, CLK's at the rail, then DWL's, WDEN's
* next to the output (it falls last): OPN's rise turns restore on and is in no hurry (the low phase
* has nanoseconds to spare), so a slower rise widens orderings (2) and (7); 3 um gave 31 ps of
* ordering (7) at ff
XopP1 op1 CLK VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XopP2 op2 DWL op1 VDD sg13_lv_pmos w=2.0u l=0.13u
XopP3 OPN WDEN op2 VDD sg13_lv_pmos w=2.0u l=0.13u
XopN1 OPN CLK VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XopN2 OPN DWL VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XopN3 OPN WDEN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
* PCHB = not OPN, one inverter on about 80 fF: PMOS 8 um (about 470 uA at ss) lifts PCHB in about
* 0.12 ns; NMOS 2 um lets precharge back on more slowly, after the word lines are down
XpcP PCHB OPN VDD VDD sg13_lv_pmos w=8.0u l=0.13u
XpcN PCHB OPN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
* LOPEN = NOR2(CLK, DWL) in one stage on about 50 fF of latch gate pins: the latches must close
* within the user's hold time (inputs may change 0.4 ns after CLK rises at the pins, and reach the
* latches through the user's buffers), so CLK rising pulls LOPEN down through a 3 um NMOS, in about
* 0.1 ns at ss. The DWL NMOS (0.5 um) only holds LOPEN low from CLK falling until DWL is down; two
* 3 um PMOS in series open the latches, DWL's next to the output (it falls last)
XloP1 lo1 CLK VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XloP2 LOPEN DWL lo1 VDD sg13_lv_pmos w=3.0u l=0.13u
XloN1 LOPEN CLK VSS VSS sg13_lv_nmos w=3.0u l=0.13u
XloN2 LOPEN DWL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- WDEN = WSEL and (CLK or DWL) ---------------------------------------------------------------------
* WOFF = NOR2(CLK, DWL); WDEN1 = NOR2(WOFF, not WSEL); WDEN = WDEN1 through two inverters (about 50 fF).
* From CLK, not WCLK: the same four gates as the word line's path but without the clock gate, so the
* drivers pull a bit-line low before WWL rises and the selected row never sees a pseudo-read (R12).
* WSEL is latched before CLK rises (setup) and changes only while the latches are open, when WOFF is
* already high: WDEN cannot glitch.
XwoP1 wo1 CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XwoP2 WOFF DWL wo1 VDD sg13_lv_pmos w=1.0u l=0.13u
XwoN1 WOFF CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XwoN2 WOFF DWL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XwsP WSELB WSEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XwsN WSELB WSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XwdP1 wd1 WOFF VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XwdP2 WDEN1 WSELB wd1 VDD sg13_lv_pmos w=1.5u l=0.13u
XwdN1 WDEN1 WOFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XwdN2 WDEN1 WSELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XwbP1 wd2 WDEN1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XwbN1 wd2 WDEN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* last stage: PMOS 3 um turns the drivers on in about 0.2 ns at ss; NMOS 3 um turns them off with a
* short tail, so WDEN is below 10% soon after it starts to fall and restore can follow (ordering 7)
XwbP2 WDEN wd2 VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XwbN2 WDEN wd2 VSS VSS sg13_lv_nmos w=3.0u l=0.13u
.ends dactyl_rowdec
