* model_sae: the read of 0 at the far cell of one column, timed at the sense enable.
* A template: model/sae.py fills in the header, the cells, the project's root and the
* control lines (the devices' threshold shifts by `alter`, one transient and one wrdata file a
* point), and runs it in $SIGNOFF_DIR. The circuit and its cycle plan are the column bench's
* (benches/column_circuit.inc, dfirst = 0, rfirst = 1): the far cell xc15 holds 0 and c0 reads it.
* Each transient stops 0.3 T into c0, long after a nominal read's QLEN has fallen (about 1.5 ns
* after CLK at ss). The figure is the margin t(QLEN falls) - t(SO rises) in the read
* (model/sae.py, margin_from_waves).
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/column_circuit.inc"

* the transient's end, 0.3 T into c0
.csparam tend = {t0+0.3*T}

.control
set wr_singlescale
set wr_vecnames
alterparam dfirst = 0
alterparam rfirst = 1
reset
@CONTROL@
.endc
.end
