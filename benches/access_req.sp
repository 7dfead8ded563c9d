* access_req: the read current that just meets the access row, for the rare_access bench
* (architecture section 6, design review R6 and R15). meas/access_req.py writes a deck that includes
* $SIGNOFF_HEADER, $SIGNOFF_NETLIST and this file, runs it in the run folder and reads what it wrote.
*
* The column bench's circuit (column_circuit.inc: 16 cells, the extracted bit-line wires, precharge,
* keeper and sense, the control from kit cells) reads a 0 from its far cell in its second cycle,
* with that cell's RD weakened step by step (its threshold raised by alter, delvto). Each step also
* takes the DC read current of a lone cell with the same RD shift, biased as the cell model's read
* current is: RWL and RBL at VDD, QB at VDD (a stored 0). So the access time and the read current
* come from the same shift, and the column run carries the sense's dynamic trip and the keeper's
* current against the weak cell (R15) without a formula between them.
* Writes areq_D (CLK at the pin, RWL15, RBL, SO, Q) for the step D (volts) and prints a line
* 'areq.step D IREAD' (amps) for each.

.include column_circuit.inc

* the lone cell for the read current, on a supply of its own
VDDI  vddi 0 {vdd}
VRBLI rbli 0 {vdd}
VRWLI rwli 0 {vdd}
VQBI  qbi  0 {vdd}
VQI   qi   0 0
VWBLI wbli 0 {vdd}
XI wbli wbli rbli 0 rwli qi qbi vddi 0 dactyl_bitcell

.csparam tread = {t0+2*T}
.save v(clk_p) v(RWL15) v(RBL) v(xsa.so) v(Q) i(VRBLI)

.control
set wr_singlescale
set wr_vecnames
* threshold steps of RD (V): 0 is the nominal cell; the access row is met near 0.24 V
* at ss, 0.9 V (about 4.8 uA against 20.4 nominal); at 0.29 V the read fails outright
foreach d 0 0.12 0.18 0.21 0.225 0.24 0.255 0.27
  alter @n.xc15.xrd.nsg13_lv_nmos[delvto] = $d
  alter @n.xi.xrd.nsg13_lv_nmos[delvto] = $d
  op
  let ir = -i(vrbli)
  echo "areq.step $d $&ir"
  tran 50p $&tread
  wrdata areq_$d v(clk_p) v(RWL15) v(RBL) v(xsa.so) v(Q)
end
.endc
.end
