* The macro benches' common part: the datasheet's timing parameters, the macro with its control
* logic's netlist of kit cells, its supplies and its output loads. A deck includes its own stimulus
* (CLK and the inputs, from kit inverters and buffers behind 50 ohm) and this file.
*
* Datasheet timing: period 20 ns below 1.075 V, 10 ns from there up (lowest 10 ns supply: 1.08 V);
* inputs held thold after CLK rises and set up tsetup before it, both at the source (the post
* scripts print what the macro's pins saw).
.param tper = {vdd < 1.075 ? 20n : 10n}
.param thold = 0.4n
.param tsetup = {vdd < 1.075 ? 2n : 1n}
.param tedge = 100p

.include cells/dactyl_macro.sp
.include build/ctrl/dactyl_ctrl.sp

* supplies: the macro's array (VDDA) and periphery (VDD) apart from the bench's drivers (VDRV)
Vvdda VDDA 0 {vdd}
Vvdd VDD 0 {vdd}
Vvdrv VDRV 0 {vdd}
* SLP tied low (access) by a kit tie cell on the user's always-on supply (VSLP, at VDDA's level),
* apart from the macro's own pins: a user who never sleeps ties the pin
Vvslp VSLP 0 {vdd}
Xslp SLP VSLP 0 sg13g2_tielo

* wire_array: the first cut's estimated loads on the array's own lines, 0 with the extracted array
* (its netlist holds them); 1 only for a study of the schematic array (--schematic --at wire_array=1)
.param wire_array = 0
Xm CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLP VDDA VDD 0 dactyl_macro wire_array={wire_array}

.include benches/qload.inc
