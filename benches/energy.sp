* dactyl energy: the checkerboard's cycles, then two idle cycles with CE = 0 (meas/energy.py; design
* review R14), with the architecture's plain bench timing: every input takes the next cycle's value
* at the hold time after CLK rises, as a user's flip-flops drive it (section 2), with no distractor.
* meas/energy.py integrates the charge from the macro's VDD and VDDA over each cycle and prints the
* read, write and idle energies; the bench's drivers and the output loads' own supply (VDRV) are
* not counted.
.include benches/energy_stim.inc
.include benches/macro_bench.inc

.tran 100p {(ncyc+1)*tper}
.save v(clk) v(vdd) i(vvdd) i(vvdda)

.control
run
set wr_singlescale
set wr_vecnames
wrdata cb.txt all
.endc
.end
