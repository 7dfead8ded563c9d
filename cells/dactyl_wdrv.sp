* dactyl_wdrv: one column's write driver, hand-written.
* NMOS stacks: WBL low when DL = 0 and WDEN = 1, WBLB low when DL = 1 and WDEN = 1; the high line
* is left floating at VDDA from the restore (precharge is off while WDEN is high). WDEN, the late
* signal, gates the device next to the bit-line: DL settles first and has already discharged the
* middle node of the stack that will pull, so WBL falls as soon as WDEN rises.
.subckt dactyl_wdrv DL WDEN WBL WBLB VDD VSS
* local data inverter: drives two 1.2 um gates (about 5 fF); DL itself sees 2.1 um of gate
XIP DLB DL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN DLB DL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pull-downs: 1.2/0.13 in series (about a 0.6 um device, twice the cell's PG) so WBL sits near
* 0 V while PG pulls the cell's high node down at sf 0.9 V -40 C (slow NMOS against fast PU);
* WBL reaches 50% 0.3 ns after WDEN at ss, and the cell flips 0.4 ns after WWL at sf
XEN0 WBL  WDEN N0 VSS sg13_lv_nmos w=1.2u l=0.13u
XDN0 N0   DLB  VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XEN1 WBLB WDEN N1 VSS sg13_lv_nmos w=1.2u l=0.13u
XDN1 N1   DL   VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends dactyl_wdrv
