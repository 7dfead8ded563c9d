# dactyl

dactyl is a 16-word x 16-bit SRAM macro for IHP SG13G2. It uses sg13_lv MOS only and runs from 0.9 to
1.32 V and -40 to 85 C. It is the packet buffer of a low-power radio. Each cell is an 8T cell whose
two-transistor read stack never touches the storage nodes, so a read has the margin of a hold.
One word is one row, with no column multiplexer. The macro does one read or write a cycle, starting
on the rising clock edge.

The 16 x 16 array is drawn (layout/dactyl_array.tcl, Magic) and passes the kit's DRC and LVS; every
bench of the whole macro simulates its **extracted** netlist (capacitance only), with the periphery
(control, decoder, column slices) still as **schematic** transistor netlists. The blocks' own benches
run on the schematic. The Python cell model and the rare-event estimator come next; they are listed
in `signoff/pending`.

## Block diagram

```
  CLK   RST_N   CE   WE   A[3:0]   D[15:0]
   |      |      |    |     |         |
 +-v------v------v----v-----v---------v-+
 | dactyl_ctrl (rtl/dactyl_ctrl.sv,     |   synthesised by Yosys to sg13g2 cells, simulated
 | kit cells): input latches open on    |<-- LOPEN     as the kit's transistor netlists
 | LOPEN, clock gates, WSEL, reset      |
 +--+---------+--------+-------+-----+--+
  AL[3:0]   WCLK     RCLK    WSEL   DL[15:0]
    |         |        |       |     |
 +--v---------v--------|-------v-+  +v-----------------------+
 | dactyl_rowdec                 |  | 16 x dactyl_wdrv       |
 | NAND2 predecoders, NOR3 rows, |  | NMOS pull-downs on     |
 | 2-inverter WWL/RWL drivers,   |->| WDEN                   |
 | dummy row DWL -> PCHB, LOPEN, |  +--+---------------------+
 | WDEN                          |     | WBL, WBLB [15:0]
 +--+--------------------+-------+  +--v---------------------+
    | WWL, RWL [15:0]    | PCHB     | dactyl_array: 16 x 16  |
    +--------------------|--------->| dactyl_bitcell (VDDA)  |
                         |          +--+---------------------+
                         v             | RBL [15:0]
                +------------------+   |
                | 16 x             |<--+  precharge RBL, restore WBL/WBLB (VDDA)
                | dactyl_precharge |   |
                +------------------+   v
                           +------------------------------+
                 RCLK ---->| 16 x dactyl_sense: skewed    |----> Q[15:0]
                           | inverter, RBL keeper, latch  |
                           +------------------------------+
```

The top level is `cells/dactyl_macro.sp`, with the ports
`CLK RST_N CE WE A0..A3 D0..D15 Q0..Q15 VDDA VDD VSS`. VDDA feeds the cells and the bit-line
precharge and restore; VDD feeds the rest. The pins, the cycle and the timing are in
[the datasheet](docs/datasheet.md).

## Results

Every figure below comes from one run: the whole `signoff run signoff/dactyl.toml` that `.ci/run`
made on a clean clone of this landing, on 2026-12-25. All are from the **schematic**, with estimated
wire loads. None is from an extracted layout, since the array is not drawn yet. Figures from single
bench runs (`signoff sim`) are in the [design notes](docs/design-notes.md), each named there.

### Specification rows (transistor level)

| row | limit | figure | corners run | status |
|---|---|---|---|---|
| function_tt: checkerboard and inverse, five words, typical | at least 160 bits | 160 | tt | met |
| checkerboard: the same at every corner | at least 160 bits | 160 at each | tt, ss, ff, sf, fs | met |
| access: CLK rise to Q, 0.9 V, worst corner | at most 6 ns | 2.656 ns (ss, -40 C) | tt 1.901 / 1.641, ss 2.656 / 2.258, ff 1.352 / 1.221, sf 1.949 / 1.681, fs 1.847 / 1.627 ns (-40 / 85 C) | met |
| hold_margin: butterfly margin at 0.9 V, ss, -40 C, mean - 3 sigma | at least 150 mV | 388.5 mV | ss, 100 mismatch samples: mean 407.1 mV, sigma 6.17 mV | met |
| leakage per bit, read port included, 1.32 V, ff, 85 C | at most 5 nA | 2.173 nA | ff (the worse of all 0s and all 1s) | met |
| read_energy per access on the checkerboard, 1.2 V, tt, 27 C | at most 2.5 pJ | 1.958 pJ (mean of 10 reads; largest 2.092) | tt | met |
| model_iread, rare_read; stretch rows rate_at_access, hold_rate_0v8 | | not built | | open (signoff/pending; the stretch rows in its header) |
| logic_bench, logic_reset, flow_*, rule_* | | not built | | open (signoff/pending) |

### The project's own rows (`signoff/dactyl.toml`)

| row | limit | worst | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| order1_precharge_off (ns) | at least 0 | 0.142 | 0.218 | 0.738 | 0.142 | 0.526 | 0.418 |
| order2_wordline_off (ns) | at least 0 | 0.137 | 0.208 | 0.758 | 0.137 | 0.489 | 0.459 |
| order3_write_drivers (ns) | at least 0 | 0.216 | 0.327 | 1.052 | 0.216 | 0.733 | 0.661 |
| order4_inputs_held (ns) | at least 0 | 0.315 | 0.466 | 1.651 | 0.315 | 1.040 | 1.045 |
| order5_sense_latch (ns) | at least 0 | 0.481 | 0.699 | 2.129 | 0.481 | 1.462 | 1.398 |
| order6_predecode_setup (ns) | at least 0 | 0.585 | 0.585 | 1.039 | 0.671 | 1.237 | 1.299 |
| reset_idle | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| column_read (reads right) | at least 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| column_delay: RWL to Q (ns) | at most 1.7 | 1.310 | 0.361 | 1.310 | 0.249 | 0.969 | 0.726 |

| row | limit | figure | where |
|---|---|---|---|
| checkerboard_10ns_1v08: checkerboard at the 10 ns period | at least 160 bits | 160 | ss, 1.08 V, -40 C |
| rowdec_all_addresses: word lines right over 16 addresses, write and read | at least 32 | 32 | tt |
| column_keeper: a read 1 held with CLK high for 2 us | at least 1 | 1 (RBL at 0.999 VDD at the end) | fs and ff, 85 C |

### Planted faults

| fault (a test patch, applied to a copy) | must fail | result |
|---|---|---|
| al_bus_reversed: the AL bus reversed in the control netlist script (a decoder slip) | function_tt | caught: 32 of 160 bits |
| sense_skew_reversed: the sense inverter's skew reversed | column_delay | caught: 2.039 ns at ss |


Rows not met or not built yet are in `signoff/pending`, each with its reason. CI prints that list;
see "Open items" below.

## Setting up and running

You need these tools: `signoff`, the project's sign-off tool (see below), plus ngspice, Yosys,
Magic, Netgen, KLayout with a Python that has its module (`$PYTHON_EXE`, default
`/opt/eda/bin/python3`) and python3. You also need the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`). On a fresh machine, two commands do the work:

```
make          # synthesise the control logic to kit cells, then run the checkerboard at typical
make test     # the Python tests, then draw the array and `signoff run` each configuration in signoff/
```

`make layout` draws the array alone (build/layout/dactyl_array.gds, never committed) and prints its
area; `make crossings` runs each block's shortest bench at the specification's crossings, outside CI,
and writes docs/crossings.md.

Both commands install, the first time, the Python packages that the project imports
(`requirements.txt`, with pip). `.ci/run` is the CI entry: it also installs the apt packages it
uses, then calls `make test`. It passes with an empty HOME.

## Sign-off

`signoff` is a tool this project needs; the project neither holds it nor changes it. There are two
configurations: `signoff/dactyl_array.toml` judges the drawn array alone (DRC in the kit's deck, LVS
against cells/dactyl_array.sp, extraction and its leakage at tt, ss and ff), and
`signoff/dactyl.toml` runs every bench of the macro at every corner its rows name, with the extracted
array inside, and judges the rows. Each applies its planted faults to a copy and checks that each
fault is caught.

The verdict is the last line of the run. **Only SIGNOFF PASS is signed off.** SIGNOFF OPEN means
that everything that failed stands in `signoff/pending` with its reason. CI accepts OPEN, but the
macro is not signed off while any row is open. SIGNOFF FAIL fails CI.

The limits are the specification's, in `signoff/dactyl.limits.toml`, an equal copy of the locked
file. `signoff run` compares the two itself.

## Run time

The control logic simulates as the kit's transistor netlists, so a whole-macro bench has about
3,500 PSP devices. In the CI run, one 10 ns macro cycle at tt took 27.5 s of ngspice time and one 20 ns cycle at ss
took 30.3 s. These are the checkerboard's `sec_per_cycle`, with eight runs sharing 8 cores. The
planted decoder slip's checkerboard at tt, which ran almost alone, took 21.6 s a cycle. `make` on a
fresh clone ran the checkerboard at tt (160 of 160 bits) in 8.4 min, at 21.1 s a cycle, beside its
1.08 V run.

On 8 cores, `.ci/run` on a clean clone took 26.7 min in all, with an empty HOME. Of that, 61 s went
to the Python tests and 25.5 min to `signoff run`: 17.0 min for the rows, then 8.5 min for the
planted faults, where the decoder slip runs the checkerboard at tt again, almost alone. The budget
is 30 minutes. An earlier clean-clone run, before the row decoder's bench was lightened, took 28.0
min, and a second one 31.0 min, with most runs 10 to 25% slower. So the margin is about 3 minutes,
and it depends on the machine. The design notes (Macro benches) say how the bench list was cut to
fit.

## Open items

`signoff/pending` lists everything that is not met or not built yet, and CI prints it:

- rows model_iread and rare_read: the Python cell model and the estimator (architecture sections 6
  and 7) are not built yet. The stretch rows rate_at_access and hold_rate_0v8 wait for them too;
  signoff reports them as not measured, and they are noted in the list's header;
- rows logic_bench and logic_reset: the behavioural model and the Icarus benches are not built yet;
- rows flow_violations, flow_setup_slack and flow_hold_slack: the control logic has not been taken
  through the kit's OpenROAD flow yet;
- rows rule_lu_b and rule_wide_space: the array is not drawn yet;
- parts not built yet: drawn_array, cell_model, estimator;
- planted faults not built yet: fault_rd_double_length, fault_tie_spacing and fault_latch_on_clk.
  The RD-at-twice-its-length fault raises the read current in this kit, because a longer
  sg13_lv_nmos has a lower threshold, so it could never fail a read-current goal (design notes,
  Bitcell). It waits for the cell model, which can choose a slip that it does see.

Until the pending list is empty, the verdict is SIGNOFF OPEN, not PASS.

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits; `dactyl_array.sp` and `dactyl_macro.sp` are typed out by `gen_array.py` and `gen_macro.py` beside them |
| layout/ | `dactyl_array.tcl`, the array drawn in Magic (`make layout`); `rules.py`, the project's own measurement of LU.b and the wide-metal spaces; `plot_layout.py`, the layout picture |
| rtl/ | the control logic in SystemVerilog and its Yosys script |
| scripts/ | `ctrl_netlist.py` writes `build/ctrl/dactyl_ctrl.sp`, the synthesised logic as kit-cell instances; `crossings.py` runs the crossings (`make crossings`) |
| benches/ | plain ngspice decks, their includes, and the generators of the regular ones (`*_stim.inc`, `*_ic.inc`, `wl_loads.inc`, committed with their generators) |
| meas/ | the Python package of measurements: each bench's post script (`python3 -m meas.NAME`) and the cycle plans |
| signoff/ | the sign-off configurations (the macro, the drawn array), the copies of the limits, the open items |
| tests/ | one test module a Python module; `cases/` holds the inputs the project wrote, `faults/` the planted test bugs |
| docs/ | [datasheet](docs/datasheet.md), [design notes](docs/design-notes.md) (each design failure, its cause and fix), [review table](docs/review.md), [crossings](docs/crossings.md), plots/ |
