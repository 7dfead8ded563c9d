* dactyl_bitcell: 8T SRAM cell, hand-written.
* Storage pair (PU/PD), write access (PG to WBL/WBLB on WWL), and the decoupled read stack
* RD (gate QB) in series with RA (gate RWL) to RBL. Q and QB are ports so that a bench can force
* one storage node; in the array they are nets of their own.
* Leakage sets most sizes (budget 2 nA a bit at ff, 1.32 V, 85 C). There an off sg13_lv_nmos at
* L = 0.13 um leaks about 0.43 nA at W = 0.20 um, 0.53 nA at 0.15 or 0.30 um and 0.86 nA at
* 0.50 um, and more when longer (1.0 nA at 0.40/0.15: the kit's nmos threshold falls with length);
* an off sg13_lv_pmos 0.15 um wide leaks 0.71 nA at L = 0.13 um and 0.24 nA at 0.30 um.
.subckt dactyl_bitcell WBL WBLB RBL WWL RWL Q QB VDD VSS
* pull-ups: the weakest devices, long, so the write access wins easily and the off one leaks 0.24 nA
XPUL Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.30u
XPUR QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.30u
* pull-downs: 0.20/0.13, the least-leaking nmos; hold margin at ss, -40 C, 0.9 V is still about
* 400 mV (sigma near 6 mV under mismatch) against the 150 mV row
XPDL Q  QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XPDR QB Q  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
* write access: 0.20/0.13, in line with PD; far stronger than the long PU, so a low WBL flips the
* node in under 0.2 ns at sf and ss
XPGL WBL  WWL Q  VSS sg13_lv_nmos w=0.20u l=0.13u
XPGR WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u
* read stack: RD gate QB (stored 0, QB high, discharges RBL), RA gate RWL. RD 0.60 for about 25 uA
* of read current at ss (budget 15 uA). RA 0.50: at 0.35 it set the 1e-9 read current, 11.2 uA of
* 20.4 at ss, too slow for the sense enable's 1.7 ns (0.50: 16.0 of 25.2 uA). Off with all of
* RBL's voltage across it when the cell stores 0, it leaks 0.8 nA at ff, 1.32 V, 85 C (0.6 at
* 0.35), and 1.9 pA more a cell storing 0 in retention (tt, 0.34 V); 0.60 would take 18.5 uA
* at 1e-9 but leave no margin on the retention current's 10 pA
XRD RDN QB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRA RBL RWL RDN VSS sg13_lv_nmos w=0.50u l=0.13u
.ends dactyl_bitcell
