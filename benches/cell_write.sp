* cell_write: write a 0 into a dactyl_bitcell holding 1, through a write driver and a loaded column
* The cell under test (XW) sits on a column of 16 cells; the other 15 hold data with their word
* lines low and load WBL, WBLB with their access devices' junctions. WBL and WBLB start at VDD
* (.ic: precharge and restore have just let go) and float on their wire estimate, 16 cell pitches
* of 5 um at 0.2 fF/um. The write driver is an NMOS pull-down on each bit-line as dactyl_wdrv has
* it: WBL's on (data 0), WBLB's held off. WDEN rises at 0.3 ns, WWL at 0.6 ns, both in 100 ps from
* 50 ohm sources; WWL stays high for 3 ns, then WDEN falls after it.
* Prints t_write_ns: WWL 50% to the Q/QB crossing, and write_ok: 1 when, 2 ns after WWL fell, Q is
* below 10% and QB above 90% of VDD (the cell kept the new data once let go), else 0.

VDD  VDD  0 {vdd}
* read side idle
VRWL RWL  0 0
VRBL RBL  0 {vdd}

* write driver: 0.6/0.13 pull-downs, gates from 50 ohm sources with 100 ps edges
VDEN DENS 0 PULSE(0 {vdd} 0.3n 100p 100p 3.5n 20n)
RDEN DENS DEN 50
VDOF DOFF 0 0
XDRV  WBL  DEN  0 0 sg13_lv_nmos w=0.6u l=0.13u
XDRVB WBLB DOFF 0 0 sg13_lv_nmos w=0.6u l=0.13u

* column wire estimate: 16 x 5 um x 0.2 fF/um
CWBL  WBL  0 16f
CWBLB WBLB 0 16f

* word line: 50 ohm source, 100 ps edge; the row's other 15 access gates and its wire as 30 fF
VWWL WWLS 0 PULSE(0 {vdd} 0.6n 100p 100p 3n 20n)
RWWL WWLS WWL 50
CWWL WWL 0 30f

* the cell written, holding 1
XW WBL WBLB RBL WWL RWL Q QB VDD 0 dactyl_bitcell
.ic v(q)={vdd} v(qb)=0 v(wbl)={vdd} v(wblb)={vdd}

* the column's other 15 cells, word lines low, holding 0 and 1 in turn
VOFF WOFF 0 0
XL1  WBL WBLB RBL WOFF RWL QL1  QBL1  VDD 0 dactyl_bitcell
XL2  WBL WBLB RBL WOFF RWL QL2  QBL2  VDD 0 dactyl_bitcell
XL3  WBL WBLB RBL WOFF RWL QL3  QBL3  VDD 0 dactyl_bitcell
XL4  WBL WBLB RBL WOFF RWL QL4  QBL4  VDD 0 dactyl_bitcell
XL5  WBL WBLB RBL WOFF RWL QL5  QBL5  VDD 0 dactyl_bitcell
XL6  WBL WBLB RBL WOFF RWL QL6  QBL6  VDD 0 dactyl_bitcell
XL7  WBL WBLB RBL WOFF RWL QL7  QBL7  VDD 0 dactyl_bitcell
XL8  WBL WBLB RBL WOFF RWL QL8  QBL8  VDD 0 dactyl_bitcell
XL9  WBL WBLB RBL WOFF RWL QL9  QBL9  VDD 0 dactyl_bitcell
XL10 WBL WBLB RBL WOFF RWL QL10 QBL10 VDD 0 dactyl_bitcell
XL11 WBL WBLB RBL WOFF RWL QL11 QBL11 VDD 0 dactyl_bitcell
XL12 WBL WBLB RBL WOFF RWL QL12 QBL12 VDD 0 dactyl_bitcell
XL13 WBL WBLB RBL WOFF RWL QL13 QBL13 VDD 0 dactyl_bitcell
XL14 WBL WBLB RBL WOFF RWL QL14 QBL14 VDD 0 dactyl_bitcell
XL15 WBL WBLB RBL WOFF RWL QL15 QBL15 VDD 0 dactyl_bitcell
.ic v(ql1)=0 v(qbl1)={vdd} v(ql2)={vdd} v(qbl2)=0 v(ql3)=0 v(qbl3)={vdd}
.ic v(ql4)={vdd} v(qbl4)=0 v(ql5)=0 v(qbl5)={vdd} v(ql6)={vdd} v(qbl6)=0
.ic v(ql7)=0 v(qbl7)={vdd} v(ql8)={vdd} v(qbl8)=0 v(ql9)=0 v(qbl9)={vdd}
.ic v(ql10)={vdd} v(qbl10)=0 v(ql11)=0 v(qbl11)={vdd} v(ql12)={vdd} v(qbl12)=0
.ic v(ql13)=0 v(qbl13)={vdd} v(ql14)={vdd} v(qbl14)=0 v(ql15)=0 v(qbl15)={vdd}

.save v(wwl) v(q) v(qb) v(wbl) v(wblb) v(vdd)
.control
tran 50p 6n
let vtop = v(vdd)[0]
let vhalf = vtop / 2
meas tran t_wwl_rise_s when v(wwl)=vhalf rise=1
meas tran t_cross_s when v(q)=v(qb) cross=1
meas tran q_end_v find v(q) at=5.7n
meas tran qb_end_v find v(qb) at=5.7n
let t_write = (t_cross_s - t_wwl_rise_s) * 1e9
let ok = (q_end_v lt 0.1 * vtop) and (qb_end_v gt 0.9 * vtop)
if t_write le 0
  echo "cell_write: error: Q and QB crossed before WWL rose"
  quit 1
end
echo "t_write_ns = $&t_write"
echo "write_ok = $&ok"
.endc
.end
