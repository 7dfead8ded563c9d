# dactyl

dactyl is a 16-word x 16-bit SRAM macro for IHP SG13G2. It uses sg13_lv MOS only and runs from 0.9 to
1.32 V and -40 to 85 C. It is the packet buffer of a low-power radio. Each cell is an 8T cell whose
two-transistor read stack never touches the storage nodes, so a read has the margin of a hold.
One word is one row, with no column multiplexer. The macro does one read or write a cycle, starting
on the rising clock edge.

This is the first cut: every block is a hand-written transistor netlist, and the macro works and is
simulated as a whole at every corner. Nothing is drawn yet. Every figure below comes from a
**schematic** simulation with estimated wire loads. The drawn array, the Python cell model and the
rare-event estimator come later; they are listed in `signoff/pending`.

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

The table has one line for each transistor row of the specification, and for the project's own rows
in `signoff/dactyl.toml`. **CI** means the whole `signoff run signoff/dactyl.toml` on a clean clone
of this landing (RESULTS_RUN). **sim** means one `signoff sim signoff/dactyl.toml BENCH --corner C`
run. All figures are from the schematic; none is from an extracted layout.

RESULTS_TABLE

Rows not met or not built yet are in `signoff/pending`, each with its reason. CI prints that list;
see "Open items" below.

## Setting up and running

You need these tools: `signoff`, the project's sign-off tool (see below), plus ngspice, Yosys and
python3. You also need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
On a fresh machine, two commands do the work:

```
make          # synthesise the control logic to kit cells, then run the checkerboard at typical
make test     # the Python tests, then `signoff run` on each configuration in signoff/
```

`make test` installs nothing. `.ci/run` is the CI entry: it installs the apt and pip packages the
project uses (`requirements.txt`), then calls `make test`. It passes with an empty HOME.

## Sign-off

`signoff` is a tool this project needs; the project neither holds it nor changes it. `signoff run
signoff/dactyl.toml` runs every bench at every corner its rows name and judges the rows. It also
applies each planted fault to a copy and checks that the fault is caught.

The verdict is the last line of the run. **Only SIGNOFF PASS is signed off.** SIGNOFF OPEN means
that everything that failed stands in `signoff/pending` with its reason. CI accepts OPEN, but the
macro is not signed off while any row is open. SIGNOFF FAIL fails CI.

The limits are the specification's, in `signoff/dactyl.limits.toml`, an equal copy of the locked
file. `signoff run` compares the two itself.

## Run time

CI_TIME

## Open items

OPEN_ITEMS

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits; `dactyl_array.sp` and `dactyl_macro.sp` are typed out by `gen_array.py` and `gen_macro.py` beside them |
| rtl/ | the control logic in SystemVerilog and its Yosys script |
| scripts/ctrl_netlist.py | writes `build/ctrl/dactyl_ctrl.sp`, the synthesised logic as kit-cell instances |
| benches/ | plain ngspice decks, their measurement scripts, and the generators of their stimulus (`*_stim.inc`, `*_ic.inc`, committed with their generators) |
| signoff/ | the sign-off configuration, the copy of the limits, the open items |
| tests/ | tests of the measurement scripts and generators; `cases/` holds the inputs the project wrote, `faults/` the planted test bugs |
| docs/ | [datasheet](docs/datasheet.md), [design notes](docs/design-notes.md) (each design failure, its cause and fix), [review table](docs/review.md) |
