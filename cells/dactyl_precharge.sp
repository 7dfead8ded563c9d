* dactyl_precharge: one column's read bit-line precharge and write bit-line restore, hand-written.
* PMOS from VDDA, on while PCHB is low (PCHB = CLK or DWL, so they let go before any word line
* rises and turn on only after every word line has fallen). Loads: RBL about 25 fF incl. 9 fF of
* wire, 16 read-stack drains and the sense gate; WBL/WBLB about 9 fF of wire plus 16 PG drains and
* the write driver. Sized to restore a full swing within about 1 ns at ss 0.9 V -40 C (budget 2 ns
* of the 10 ns low phase) while keeping the PCHB load of 16 columns small (48 gates, 27 um).
.subckt dactyl_precharge PCHB RBL WBL WBLB VDDA
* read bit-line: 0.6/0.13 restores RBL from 0 V to 90% in 0.7 ns after PCHB falls at ss 0.9 V
XPR RBL PCHB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* write bit-line restore: lighter lines (about 20 fF), only one of the two is low after a write;
* 0.5/0.13 restores it to 90% in 0.7 ns at ss
XPW WBL PCHB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XPWB WBLB PCHB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
.ends dactyl_precharge
