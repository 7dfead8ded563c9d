* dactyl_sense: one column's single-ended read sense and output latch, hand-written.
* RBL -> skewed inverter -> SO (trip near 0.6 VDD: RBL need fall only about 0.4 VDD) -> transmission
* gate open while RCLK is high -> LN -> driver -> Q. A clocked inverter closes the latch while RCLK
* is low, so Q holds through idle and write cycles. Polarity: stored 1 leaves RBL high, SO low,
* Q = 1; stored 0 discharges RBL, SO rises, Q = 0. A weak keeper holds a read 1 on RBL while CLK
* stays high for long (15 unselected cells storing 0 leak onto the floating line).
* Supplies (design review R11): the front end that meets RBL, the skewed inverter and the keeper, is
* on VDDA, the rail of the precharge that also drives RBL, so no current flows between the two pins
* through RBL when they differ; SO then swings 0..VDDA into the transmission gate and the latch,
* which with Q's driver are on VDD. The datasheet allows VDDA and VDD 50 mV apart either way.
.subckt dactyl_sense RBL RCLK Q VDDA VDD VSS
* skewed inverter: 1.5 um PMOS against two 0.15 um NMOS in series; trip 0.55 to 0.63 VDD over the
* five corners (1 um against one 0.3 um NMOS gave 0.50 to 0.52 at ss and fs). SO rising is the
* read-0 path.
XSP SO RBL VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XSN1 SO RBL SN VSS sg13_lv_nmos w=0.15u l=0.13u
XSN2 SN RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper: on while SO is low (RBL high), off once the sense trips. 0.15/2 um gives 0.36 (fs) to
* 0.70 uA (tt) at VDD - 0.1 V, 75 to 120 x the off-current of 15 cells storing 0 (0.60 nA each at
* ff 1.32 V 85 C, 0.20 nA at fs 0.9 V 85 C, cell with RD 0.6 and RA 0.35 um), and 1.1 uA (ss) to
* 1.7 uA (sf) at VDD/2, 6 to 8% of one cell's read current (19 uA ss, 22 uA sf): it costs about
* 0.1 ns of RWL to Q at ss
XKP RBL SO VDDA VDDA sg13_lv_pmos w=0.15u l=2u
* local RCLK inverter for the transmission gate and the clocked feedback
XCP RCLKB RCLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XCN RCLKB RCLK VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* transmission gate SO -> LN, open while RCLK is high: 0.6 um each, since SO, driven by the skewed
* inverter's PMOS, rises slowly at ss and LN's latch and Q's driver hang on it (0.3 um gave RWL to Q
* 58 ps longer at ss with the extracted bit-line)
XTN LN RCLK  SO VSS sg13_lv_nmos w=0.6u l=0.13u
XTP LN RCLKB SO VDD sg13_lv_pmos w=0.6u l=0.13u
* latch: LN -> LNB (minimum inverter), clocked inverter LNB -> LN enabled while RCLK is low
XLP LNB LN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XLN LNB LN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFP1 FP LNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFP2 LN RCLK FP VDD sg13_lv_pmos w=0.3u l=0.13u
XFN2 LN RCLKB FN VSS sg13_lv_nmos w=0.15u l=0.13u
XFN1 FN LNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output driver Q = not LN: drives a kit inv_1 (1.86 um of gate, about 4 fF) plus about 5 fF of
* wire; PMOS twice the NMOS for about equal edges, small so that LN stays light for the weak SO
* pull-down (0.5/0.25 um, tried to save idle current, R10, cost the read at ss)
XQP Q LN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XQN Q LN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends dactyl_sense
