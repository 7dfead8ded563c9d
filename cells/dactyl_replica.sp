* dactyl_replica: the replica read column and the sense enable of dactyl, hand-written.
* K read stacks on a replica bit-line RBLR discharge it once RWLR (the decoder's replica read word
* line) rises; a copy of the column sense's front end trips on it, and with RCLK enables the 16
* output stages (QLE, then QLEN). The stacks, the keepers and the skewed inverter are the column's
* own devices, so the enable tracks a cell's read over supply, temperature and the four process
* corners; RBLR's capacitor sets how much later than a nominal cell it comes, so that a cell at the
* read's 1e-9 point has tripped its sense by then (bench read_sae). Every device draws its own
* mismatch (no m=).
.subckt dactyl_replica RWLR PCHB RCLK QLE QLEN VDDA VDD VSS
* replica stacks, K = 4: RD's gate tied on, RA's on RWLR; the cell's RD 0.60/0.13 and RA 0.50/0.13.
* Four, not two: their spread, which the enable's timing carries into RWL to Q, is half a cell's
* (RWL to Q at mean + 3 sigma of 16 samples at ss 0.05 ns less than with two)
XRD0 RN0 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRA0 RBLR RWLR RN0 VSS sg13_lv_nmos w=0.50u l=0.13u
XRD1 RN1 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRA1 RBLR RWLR RN1 VSS sg13_lv_nmos w=0.50u l=0.13u
XRD2 RN2 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRA2 RBLR RWLR RN2 VSS sg13_lv_nmos w=0.50u l=0.13u
XRD3 RN3 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRA3 RBLR RWLR RN3 VSS sg13_lv_nmos w=0.50u l=0.13u
* the rest of a column's 16 stacks, off as unselected rows' are: their drains load RBLR as a real
* RBL is loaded (RD on, as under a stored 0, the leakier case)
XOD4  ON4  VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA4  RBLR VSS  ON4  VSS sg13_lv_nmos w=0.50u l=0.13u
XOD5  ON5  VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA5  RBLR VSS  ON5  VSS sg13_lv_nmos w=0.50u l=0.13u
XOD6  ON6  VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA6  RBLR VSS  ON6  VSS sg13_lv_nmos w=0.50u l=0.13u
XOD7  ON7  VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA7  RBLR VSS  ON7  VSS sg13_lv_nmos w=0.50u l=0.13u
XOD8  ON8  VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA8  RBLR VSS  ON8  VSS sg13_lv_nmos w=0.50u l=0.13u
XOD9  ON9  VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA9  RBLR VSS  ON9  VSS sg13_lv_nmos w=0.50u l=0.13u
XOD10 ON10 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA10 RBLR VSS  ON10 VSS sg13_lv_nmos w=0.50u l=0.13u
XOD11 ON11 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA11 RBLR VSS  ON11 VSS sg13_lv_nmos w=0.50u l=0.13u
XOD12 ON12 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA12 RBLR VSS  ON12 VSS sg13_lv_nmos w=0.50u l=0.13u
XOD13 ON13 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA13 RBLR VSS  ON13 VSS sg13_lv_nmos w=0.50u l=0.13u
XOD14 ON14 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA14 RBLR VSS  ON14 VSS sg13_lv_nmos w=0.50u l=0.13u
XOD15 ON15 VDDA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XOA15 RBLR VSS  ON15 VSS sg13_lv_nmos w=0.50u l=0.13u
* RWLR's load beyond the four live gates: the other 12 RA gates of a read word line
XWG4  VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG5  VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG6  VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG7  VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG8  VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG9  VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG10 VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG11 VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG12 VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG13 VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG14 VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWG15 VSS RWLR VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* RBLR's wire, as long as a column's RBL (the drawn array's extracted 11.5 fF)
CwR RBLR VSS 11.5f
* delay capacitor: NMOS gates on RBLR, source and drain at VSS (RBLR stays above threshold while
* the sense decides, so the channel is on and the capacitance near W L Cox). Set from read_sae at
* ss: 2.5 um each leaves a rate of 2.2e-10 a bit, and RWL to Q 1.68 ns at mean + 3 sigma of 16
* samples (2.2 um: 3.4e-9; 2.6 um: 1.7003 ns)
XCD1 VSS RBLR VSS VSS sg13_lv_nmos w=2.5u l=1.0u
XCD2 VSS RBLR VSS VSS sg13_lv_nmos w=2.5u l=1.0u
* precharge from VDDA on PCHB, as a column's, scaled to RBLR's load
XPR RBLR PCHB VDDA VDDA sg13_lv_pmos w=3.6u l=0.13u
* the sense's front end: skewed inverter and keepers (one a stack, as a column has one a cell)
XSP SOR RBLR VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XSN1 SOR RBLR SNR VSS sg13_lv_nmos w=0.15u l=0.13u
XSN2 SNR RBLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKP1 RBLR SOR VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XKP2 RBLR SOR VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XKP3 RBLR SOR VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XKP4 RBLR SOR VDDA VDDA sg13_lv_pmos w=0.15u l=2u
* QLE and QLEN: SOR and RCLK in a NAND2 (its 2.2 um of gate on SOR near the 3.0 um that SO carries
* in a sense), then two inverters. RCLK's falling edge closes the output stages (QLE falls, QLEN rises)
* before the bit-lines recover; SOR's rising edge opens them, QLE first, QLEN one gate later
XNP1 SOBR SOR  VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNP2 SOBR RCLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNN1 SOBR SOR  NN1 VSS sg13_lv_nmos w=1.2u l=0.13u
XNN2 NN1  RCLK VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* QLE: 16 output stages' 0.75 um NMOS and hold latches' 0.3 um PMOS (16.8 um, about 34 fF), the
* wire across them (19 fF) and QLEN's driver (about 15 fF). 6/3 um, as QLEN's driver 3/6: drivers
* twice as wide brought QLEN 0.14 ns earlier at ss, which the delay capacitor then had to give back,
* for 0.08 pJ more a read (column bench, tt)
XEP QLE SOBR VDD VDD sg13_lv_pmos w=6.0u l=0.13u
XEN QLE SOBR VSS VSS sg13_lv_nmos w=3.0u l=0.13u
* QLEN: 16 output stages' 1.5 um PMOS and hold latches' 0.15 um NMOS (26.4 um, about 53 fF) and
* the wire (19 fF)
XFP QLEN QLE VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XFN QLEN QLE VSS VSS sg13_lv_nmos w=6.0u l=0.13u
.ends dactyl_replica
