* dactyl checkerboard: the whole macro writes and reads a checkerboard and its inverse
* (architecture sections 2 and 5). Words 15, 14, 13, 11, 7; RST_N asserted in the high phase of the
* last write; inputs from kit buffers behind 50 ohm sources, changing at the hold time after each CLK
* rise to a distractor and taking the next value at the setup time before the next rise; CLK from a
* 50 ohm source through two kit inverters; each Q loads a kit inverter. Scored by
* meas/checkerboard.py (bits_ok, idle_ok, six ordering margins, time per cycle).
.include benches/checkerboard_stim.inc
.include benches/macro_bench.inc

* time step at most 1 ns: with the default (a fiftieth of the run) the ff run's first step
* reached past 0.9 ns and stopped on a time step too small
.tran 100p {(ncyc+1)*tper} 0 1n
.save v(clk) v(vdd) v(a0) v(a1) v(a2) v(a3) v(ce) v(we) v(rst_n)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13)
+ v(d14) v(d15)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15)
.include benches/macro_save.inc

.control
shell 'date +%s.%N > time0.txt'
run
shell 'date +%s.%N > time1.txt'
set wr_singlescale
set wr_vecnames
wrdata cb.txt all
.endc
.end
