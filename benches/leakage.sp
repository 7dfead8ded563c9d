* dactyl leakage: two macros idle (CE = 0), one holding all 0s and one all 1s by .ic on the storage
* nets (architecture section 5). CLK runs two idle cycles, then stays low for the third; the post
* script takes the mean current of each macro's VDDA (array, read port included, and the precharge
* devices that hold the bit-lines) and VDD (periphery) over the last 5 ns, from a transient, not an
* operating point (kit notes: latches). ileak_na_per_bit is the worse VDDA current over 256 bits.
.param tper = {vdd < 1.075 ? 20n : 10n}
.param tedge = 100p
.include cells/dactyl_macro.sp
.include build/ctrl/dactyl_ctrl.sp
.include benches/leakage_ic.inc

Vvdda0 VDDA0 0 {vdd}
Vvdd0 VDD0 0 {vdd}
Vvdda1 VDDA1 0 {vdd}
Vvdd1 VDD1 0 {vdd}
Vvdrv VDRV 0 {vdd}

* CLK: two idle cycles, then held low; 50 ohm source through two kit inverters
Vclk clk_s 0 PWL(0 0 {tper-tedge/2} 0 {tper+tedge/2} {vdd} {1.5*tper-tedge/2} {vdd} {1.5*tper+tedge/2} 0
+ {2*tper-tedge/2} 0 {2*tper+tedge/2} {vdd} {2.5*tper-tedge/2} {vdd} {2.5*tper+tedge/2} 0)
Rclk clk_s clk_r 50
Xclk1 clk_n clk_r VDRV 0 sg13g2_inv_2
Xclk2 CLK clk_n VDRV 0 sg13g2_inv_4
* inputs held: CE, WE, A, D low and RST_N high, each level from a kit buffer behind 50 ohm
Vlo lo_s 0 0
Rlo lo_s lo_r 50
Xlo LO lo_r VDRV 0 sg13g2_buf_4
Vhi hi_s 0 {vdd}
Rhi hi_s hi_r 50
Xhi HI hi_r VDRV 0 sg13g2_buf_1

Xm0 CLK HI LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO 
+ Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5 Q0_6 Q0_7 Q0_8 Q0_9 Q0_10 Q0_11 Q0_12 Q0_13 Q0_14 Q0_15
+ VDDA0 VDD0 0 dactyl_macro
Xm1 CLK HI LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO 
+ Q1_0 Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7 Q1_8 Q1_9 Q1_10 Q1_11 Q1_12 Q1_13 Q1_14 Q1_15
+ VDDA1 VDD1 0 dactyl_macro

* Gear integration: trapezoidal integration rings on the supply currents of an idle macro (a
* sawtooth from point to point about the mean), which the mean over the window only partly removes
.options method=gear
.tran 100p {4*tper} uic
.save v(clk) v(vdd0) i(vvdda0) i(vvdda1) i(vvdd0) i(vvdd1)
.control
run
set wr_singlescale
set wr_vecnames
wrdata lk.txt all
.endc
.end
