# dactyl datasheet

16 words x 16 bits, one read or write access a cycle, 8T cells with a decoupled read port, on IHP
SG13G2 sg13_lv MOS. Operating range 0.9 to 1.32 V, -40 to 85 C.

Where each figure comes from:
- **extracted**: the drawn 16 x 16 array (layout/dactyl_array.tcl), extracted by Magic with
  capacitance only, inside the macro whose periphery (control, decoder, column slices) is still the
  schematic;
- **schematic**: every block as its transistor netlist, with estimated wire loads;
- **layout**: measured on the drawn array's GDS.

Every figure names its run. CI is the whole `signoff run` that `.ci/run` made on a clean clone of
this landing (README, Results); sim is one `signoff sim signoff/dactyl.toml BENCH --corner C` run.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | clock; an access starts on the rising edge |
| CE | in | chip enable: 0 is an idle cycle (no word line, no bit-line moves) |
| WE | in | 1 write, 0 read (with CE = 1) |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, latched; holds through idle and write cycles (but see "Q during a read") |
| RST_N | in | low clears the latched CE and WE through the input latches' open phase, so the next cycle is idle; an access already under way completes. It is sampled like CE and has CE's setup and hold |
| VDDA | supply | the array, the bit-line precharge and restore, and the senses' front ends (skewed inverter and keeper), all the devices that meet a bit-line |
| VDD | supply | the control, the decoder, the write drivers, the senses' latches and Q drivers |
| VSS | ground | |

**Supplies.** VDDA and VDD may differ by at most 50 mV, either way. Row supplies_apart reads 0 and
1 right on one column with VDDA 50 mV above and below VDD at every corner (CI, schematic); the
column's idle current then stays at nanoamperes, since no device on VDD meets a bit-line.

## Cycle and timing

| parameter | 0.9 V to below 1.08 V | 1.08 V to 1.32 V | note |
|---|---|---|---|
| minimum period, 50% duty | 20 ns | 10 ns | 10 ns is run at 1.08 V, ss, -40 C (row checkerboard_10ns_1v08) |
| setup: A, D, CE, WE, RST_N stable before CLK rises | 2 ns | 1 ns | covers the input latch and the predecoder before the word-line enable (ordering 6) |
| hold: A, D, CE, WE, RST_N stable after CLK rises | 0.4 ns | 0.4 ns | the input latches close on LOPEN, shortly after CLK rises |
| access: CLK rise to Q, a read that changes Q | see Figures | | CLK 50% to Q 50% |
| Q valid: CLK rise to the last move of Q in a read | see "Q during a read" | | sample Q at CLK falling or later |

Setup and hold are given at the macro's pins; the checkerboard bench drives them from kit buffers and
prints what the pins saw (t_setup_pin_ns, t_hold_pin_ns). The kit has Liberty only at 1.08, 1.2 and
1.32 V; below 1.08 V the transistor benches are the only timing evidence.

**Clock high time.** A read's Q stays right with CLK held high for 2 us at fs (0.9 V, 85 C) and ff
(1.32 V, 85 C), the corners where 15 unselected cells leak most (row column_keeper, CI): a keeper on
each read bit-line holds it. A write held with CLK high for long has not been run, so this datasheet
gives no lowest clock rate: the high phase is characterised at 5 ns (10 ns period) and 10 ns (20 ns
period) only.

## Q during a read

The output latch is transparent while the read clock is high, and it opens while the read bit-line
is still precharged. So on every read of a 0 into an output that already holds 0, Q swings to the
full rail and back: a pulse early in the high phase (design review R19). Q is right from the end of
that pulse on, and always from CLK falling. The pulse, from the lanes bench (reads of 0 after 0 on
eight words, extracted array, sim at each corner, 0.9 V but tt at 1.2 V), CLK 50% to Q 50%:

| corner | pulse height | Q above 50% from | to | Q valid (last move of any Q) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | «tt» | | | |
| ss, 0.9 V, -40 C | 1.04 VDD | 1.08 ns | 3.08 ns | 3.08 ns |
| ff, 1.32 V, 85 C | 1.01 VDD | 0.25 ns | 0.66 ns | 0.66 ns |
| sf, 0.9 V, -40 C | 1.03 VDD | 0.79 ns | 2.26 ns | 2.26 ns |
| fs, 0.9 V, 85 C | 1.02 VDD | 0.69 ns | 1.86 ns | 1.87 ns |

A user who samples Q at CLK falling (5 ns after the rise at the 10 ns period, 10 ns at 20 ns) never
sees the pulse. A later revision may open the output latch from a replica column instead, so that
Q moves once.

## Figures

«figures table»

## Area and layout

The array is 95.24 x 35.84 um = 3413.4 um2, 13.33 um2 a bit with its five tie columns (layout,
`make layout` and signoff's dactyl_array.area_um2); the bit cell alone is 5.64 x 2.24 um =
12.63 um2. Bit-lines run vertically on Metal2, word lines horizontally on Metal3; a tie column with
substrate and N-well ties and the supply straps stands every four bit columns. The periphery is not
drawn yet.

![The drawn 16 x 16 array: whole above, the bottom-left corner below](plots/dactyl_array_layout.png)

`signoff run signoff/dactyl_array.toml` on the array alone: zero DRC errors in the kit's KLayout
deck, LVS matched (2048 devices, 82 ports), and its leakage row met at tt, ss and ff (CI). The
project's own rule script (layout/rules.py) measures LU.b and the wide-metal spaces on the same GDS:
«rules».
