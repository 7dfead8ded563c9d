* dactyl retention: the macro through entry, VDD off with VDDA at vret, and exit
* preload, stimulus and save list: benches/retention_stim.inc, typed by benches/gen_retention.py
.param tper = {vdd < 1.075 ? 20n : 10n}
.param thold = 0.4n
.param tedge = 100p
* vret: the worst corner's V_ret (row v_ret, sf) + 50 mV
.param vret = 0.34
* entry: each supply falls over tramp; exit: each rises over tup
.param tramp = 1u
.param tup = 200n
.param thret = 40u
* the longest step: the ramps and the hold move slowly; edges and switching are held to the
* truncation error
.param tmax = 200n
.param td0 = {3*tper+10n}
.param tx = {td0+2*tramp+thret+2*tup+20n}

.include cells/dactyl_macro.sp
.include build/ctrl/dactyl_ctrl.sp
.include benches/retention_stim.inc

Xm CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLP VDDA VDD 0 dactyl_macro

.include benches/qload.inc

* Gear integration for the held interval's supply currents; steps up to 2 ns through the ramps and
* the hold
.options method=gear
.tran 100p {tx+(nexit+1)*tper} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata ret.txt all
.endc
.end
