* dactyl access: read access from CLK rising to Q at the far word (architecture section 5, R9).
* Word 15 (far row; bit 15 the far column) and every other word hold 0x0000 by .ic, every output
* latch holds 1. Cycle 0 reads 0 on all 16 bits, cycle 1 reads 0 from word 0 (every Q must stay at
* 0: an early output enable would lift it), cycle 2 writes 0xFFFF to word 15, cycle 3 reads 1 with
* the 15 other cells of each column storing 0 and leaking onto RBL. Inputs and CLK as in the
* checkerboard (kit buffers and inverters behind 50 ohm, 100 ps edges); each Q loads a kit inverter.
* meas/access.py prints t_access_ns, the slowest of the 32 output edges of cycles 0 and 3, CLK 50%
* to Q 50%, and q_transitions_max, the most moves of one Q in one read.
.include benches/access_stim.inc
.include benches/access_ic.inc
.include benches/macro_bench.inc

.tran 100p {(ncyc+1)*tper} uic
.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xm.rwl15) v(xm.wwl15) v(xm.rbl15) v(xm.qle) v(xm.qlen)

.control
run
set wr_singlescale
set wr_vecnames
wrdata acc.txt all
.endc
.end
