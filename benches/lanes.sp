* dactyl lanes: the whole macro writes eight words whose data give every pair of the 16 lanes a
* different value in at least one word (0xFF00, 0xF0F0, 0xCCCC, 0xAAAA and their inverses), then
* reads them back (design review R18); the reads of 0 after 0 show Q's pulse (R19). Plan and
* scoring in meas/lanes.py; inputs from kit buffers behind 50 ohm sources, changing at the hold
* time to a distractor and taking the next value at the setup time, as in the checkerboard; CLK
* from a 50 ohm source through two kit inverters; each Q loads a kit inverter.
.include benches/lanes_stim.inc
.include benches/macro_bench.inc

.tran 100p {(ncyc+1)*tper}
.save v(clk) v(vdd)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15)
.save v(xm.wwl0) v(xm.wwl1) v(xm.wwl2) v(xm.wwl3) v(xm.wwl4) v(xm.wwl5) v(xm.wwl6) v(xm.wwl7)
.save v(xm.wwl8) v(xm.wwl9) v(xm.wwl10) v(xm.wwl11) v(xm.wwl12) v(xm.wwl13) v(xm.wwl14) v(xm.wwl15)
.save v(xm.rwl0) v(xm.rwl1) v(xm.rwl2) v(xm.rwl3) v(xm.rwl4) v(xm.rwl5) v(xm.rwl6) v(xm.rwl7)
.save v(xm.rwl8) v(xm.rwl9) v(xm.rwl10) v(xm.rwl11) v(xm.rwl12) v(xm.rwl13) v(xm.rwl14) v(xm.rwl15)

.control
run
set wr_singlescale
set wr_vecnames
wrdata ln.txt all
.endc
.end
