* model_sae_sens: each device of the sense-enable model alone, at its bias, for the threshold
* equivalents of the kit's four mismatch terms (as benches/model_sens.sp does for the cell's).
* A template: model/sae.py fills in the header, the cells, one copy of each device with the
* netlist's type, width and length, and the control lines, and runs it in $SIGNOFF_DIR.
* Each copy's drain is on a source of its own, whose current is the device's figure:
*   on:   |Vgs| = |Vds| = VDD     a device that drives its node with its gate fully switched
*   trip: |Vgs| = |Vds| = VDD/2   a skewed inverter's device, switching as its bit-line passes
*                                 the trip
* The sources are the measurement (each device's terminals held at its bias), not a stand-in for
* a block.
.include "@HEADER@"
.include "@NETLIST@"
.option reltol=1e-6 abstol=1e-16 vntol=1e-9

VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
@DEVICES@

.control
@CONTROL@
.endc
.end
