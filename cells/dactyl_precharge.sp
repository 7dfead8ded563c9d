* dactyl_precharge: one column's read bit-line precharge and write bit-line restore, hand-written.
* PMOS from VDDA, on while PCHB is low (PCHB = CLK or DWL, so they let go before any word line
* rises and turn on only after every word line has fallen). Loads: RBL about 25 fF incl. 9 fF of
* wire, 16 read-stack drains and the sense gate; WBL/WBLB about 9 fF of wire plus 16 PG drains and
* the write driver. Sized to restore a full swing within about 1 ns at ss 0.9 V -40 C (budget 2 ns
* of the 10 ns low phase) while keeping the PCHB load of 16 columns small (48 gates, 27 um).
* In retention (SLPC at VDDA) the write bit-lines float: PCHB is low with VDD off, so each restore
* PMOS has a header on SLPC in series, off there. Floating, a write bit-line settles about 50 mV
* above VSS, where the access gates of the cells' low nodes hold it against those of the high nodes
* and the header's leakage; the column then draws 9.6 pA a bit instead of 10.9 (16 cells of
* alternate data with their precharge, sense and write driver, tt, 27 C, VDDA 0.40 V, VDD 0,
* operating point; a header 1.0/0.13 left the lines near VDDA/2 and saved 0.6).
.subckt dactyl_precharge PCHB SLPC RBL WBL WBLB VDDA
* read bit-line: 0.6/0.13 restores RBL from 0 V to 90% in 0.7 ns after PCHB falls at ss 0.9 V; held
* at VDDA in retention too, so the sense's SO stays low with VDD off
XPR RBL PCHB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* write bit-line restore: lighter lines (about 20 fF), only one of the two is low after a write;
* 0.5/0.13 behind a header on in access; the header long, 1.5/0.30, for a third of the leakage of a
* short one in retention (about a 0.28 um device in all in access: restore to 90% in about 1.3 ns
* at ss, inside the 10 ns low phase)
XHW HW SLPC VDDA VDDA sg13_lv_pmos w=1.5u l=0.30u
XPW WBL PCHB HW VDDA sg13_lv_pmos w=0.5u l=0.13u
XHWB HWB SLPC VDDA VDDA sg13_lv_pmos w=1.5u l=0.30u
XPWB WBLB PCHB HWB VDDA sg13_lv_pmos w=0.5u l=0.13u
.ends dactyl_precharge
