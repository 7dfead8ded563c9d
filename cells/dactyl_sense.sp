* dactyl_sense: one column's single-ended read sense and output latch, hand-written.
* RBL -> skewed inverter -> SO (trip near 0.6 VDD: RBL need fall only about 0.4 VDD) -> clocked
* inverter -> Q, enabled by QLE and QLEN from the replica column (cells/dactyl_replica.sp): RCLK and
* the replica's sense, so Q is driven only once the slowest cell has tripped its sense, and moves
* once a read; a hold latch keeps Q otherwise, through idle and write cycles. Polarity: stored 1
* leaves RBL high, SO low, Q = 1; stored 0 discharges RBL, SO rises, Q = 0. A weak keeper holds a
* read 1 on RBL while CLK stays high for long (15 unselected cells storing 0 leak onto the line).
* Supplies: the front end that meets RBL, the skewed inverter and the keeper, is on VDDA, the rail of
* the precharge that also drives RBL, so no current flows between the two pins through RBL when they
* differ; SO then swings 0..VDDA into the output stage, which with the hold latch is on VDD. The
* datasheet allows VDDA and VDD 50 mV apart either way.
.subckt dactyl_sense RBL QLE QLEN Q VDDA VDD VSS
* skewed inverter: 1.5 um PMOS against two 0.15 um NMOS in series; trip 0.55 to 0.63 VDD over the
* five corners (1 um against one 0.3 um NMOS gave 0.50 to 0.52 at ss and fs). SO rising is the
* read-0 path.
XSP SO RBL VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XSN1 SO RBL SN VSS sg13_lv_nmos w=0.15u l=0.13u
XSN2 SN RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper: on while SO is low (RBL high), off once the sense trips. 0.15/2 um gives 0.36 (fs) to
* 0.70 uA (tt) at VDD - 0.1 V, 75 to 120 x the off-current of 15 cells storing 0 (0.60 nA each at
* ff 1.32 V 85 C, 0.20 nA at fs 0.9 V 85 C, cell with RD 0.6 and RA 0.35 um; RA 0.50 leaks about
* 1.6 times as much, so 47 to 75 x), and 1.1 uA (ss) to
* 1.7 uA (sf) at VDD/2, 6 to 8% of one cell's read current (19 uA ss, 22 uA sf): it costs about
* 0.1 ns of RWL to Q at ss
XKP RBL SO VDDA VDDA sg13_lv_pmos w=0.15u l=2u
* output stage: a clocked inverter SO -> Q. QLE rises first and lets a read 0 (SO high) pull Q
* low as soon as SO has risen; QLEN falls one gate later and lets a read 1 (SO low) lift Q. A read
* is right when SO has risen before QLEN falls, the replica column's deadline; then Q moves once.
* Data devices 2.0/1.0 um, enable devices 1.5/0.75 um, about a 0.86/0.43 inverter into a kit
* inv_1 (1.86 um of gate, about 4 fF) and about 5 fF of wire (all four at 1.2/0.6 took 0.08 ns
* more from QLE to Q at ss; the enables' 16 columns cost energy in every read, so theirs are the
* smaller). SO carries the 3.0 um of data gate and the keeper's, near what the replica's NAND2
* puts on its copy. The enable's devices next to Q, as the enable arrives last
XOP1 OP SO VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XOP2 Q QLEN OP VDD sg13_lv_pmos w=1.5u l=0.13u
XON2 Q QLE ON VSS sg13_lv_nmos w=0.75u l=0.13u
XON1 ON SO VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* hold latch on Q: a minimum inverter Q -> QB and a clocked inverter QB -> Q whose PMOS lets go
* with QLE and NMOS with QLEN, each as the output stage's opposite half takes Q, so they never fight
XHP QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XHN QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFP1 FP QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFP2 Q QLE FP VDD sg13_lv_pmos w=0.3u l=0.13u
XFN2 Q QLEN FN VSS sg13_lv_nmos w=0.15u l=0.13u
XFN1 FN QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends dactyl_sense
