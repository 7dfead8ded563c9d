* dactyl leakage: two macros idle (CE = 0), one holding all 0s and one all 1s by .ic on the storage
* nets (architecture section 5). CLK runs two idle cycles, then stays low for the third; the post
* script (meas/leakage.py) takes each block's mean supply current over the last 5 ns, from a
* transient, not an operating point (kit notes: latches): the specification's row on VDDA (array,
* read port included, with the precharge devices and the senses' front ends that hold the
* bit-lines), the whole macro's (VDDA + VDD) per bit (design review R10), and the breakdown.
.param tper = {vdd < 1.075 ? 20n : 10n}
.param tedge = 100p
.include cells/dactyl_macro.sp
.include build/ctrl/dactyl_ctrl.sp
.include benches/leakage_ic.inc

* each block's supply of each macro from a source of its own (dactyl_macro_split: the product's
* circuit with its blocks' supplies on separate pins; VDDA feeds arr, pre, saa and slp, VDD the rest)
Vs_arr0 s_arr0 0 {vdd}
Vs_pre0 s_pre0 0 {vdd}
Vs_saa0 s_saa0 0 {vdd}
Vs_slp0 s_slp0 0 {vdd}
Vs_ctrl0 s_ctrl0 0 {vdd}
Vs_dec0 s_dec0 0 {vdd}
Vs_sa0 s_sa0 0 {vdd}
Vs_wd0 s_wd0 0 {vdd}
Vs_arr1 s_arr1 0 {vdd}
Vs_pre1 s_pre1 0 {vdd}
Vs_saa1 s_saa1 0 {vdd}
Vs_slp1 s_slp1 0 {vdd}
Vs_ctrl1 s_ctrl1 0 {vdd}
Vs_dec1 s_dec1 0 {vdd}
Vs_sa1 s_sa1 0 {vdd}
Vs_wd1 s_wd1 0 {vdd}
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
* SLP tied low (access) by a kit tie cell on the user's always-on supply at VDDA's level
Vvslp VSLP 0 {vdd}
Xslp SLP VSLP 0 sg13g2_tielo

Xm0 CLK HI LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO 
+ Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5 Q0_6 Q0_7 Q0_8 Q0_9 Q0_10 Q0_11 Q0_12 Q0_13 Q0_14 Q0_15
+ SLP s_arr0 s_pre0 s_saa0 s_slp0 s_ctrl0 s_dec0 s_sa0 s_wd0 0 dactyl_macro_split
Xm1 CLK HI LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO 
+ Q1_0 Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7 Q1_8 Q1_9 Q1_10 Q1_11 Q1_12 Q1_13 Q1_14 Q1_15
+ SLP s_arr1 s_pre1 s_saa1 s_slp1 s_ctrl1 s_dec1 s_sa1 s_wd1 0 dactyl_macro_split

* Gear integration: trapezoidal integration rings on the supply currents of an idle macro (a
* sawtooth from point to point about the mean), which the mean over the window only partly removes
* after the last clock edge the macro idles for tidle: the stacks of off devices and the header
* rails settle over tens of nanoseconds (kit notes), and the window is the run's last 5 ns. Past the
* clock edges the step may grow to 1 ns.
.param tidle = 150n
.options method=gear
.tran 100p {3*tper+tidle} 0 1n uic
.save v(clk) v(vdrv) i(vs_arr0) i(vs_pre0) i(vs_saa0) i(vs_slp0) i(vs_ctrl0) i(vs_dec0) i(vs_sa0) i(vs_wd0)
.save i(vs_arr1) i(vs_pre1) i(vs_saa1) i(vs_slp1) i(vs_ctrl1) i(vs_dec1) i(vs_sa1) i(vs_wd1)
.control
run
set wr_singlescale
set wr_vecnames
wrdata lk.txt all
.endc
.end
