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
eight words, extracted array; tt from CI, the other corners from one `signoff sim
signoff/dactyl.toml lanes --corner ss,ff,sf,fs` on this landing's circuits), CLK 50% to Q 50%:

| corner | pulse height | Q above 50% from | to | Q valid (last move of any Q) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.02 VDD | 0.34 ns | 0.92 ns | 0.93 ns (CI) |
| ss, 0.9 V, -40 C | 1.05 VDD | 1.07 ns | 3.08 ns | 3.08 ns |
| ff, 1.32 V, 85 C | 1.02 VDD | 0.25 ns | 0.66 ns | 0.66 ns |
| sf, 0.9 V, -40 C | 1.02 VDD | 0.79 ns | 2.27 ns | 2.28 ns |
| fs, 0.9 V, 85 C | 1.02 VDD | 0.69 ns | 1.87 ns | 1.87 ns |

At ss, 0.9 V, -40 C, the pulse ends at 3.08 ns, within that corner's access time of 3.10 ns (the
worst, in the Figures below). A user who samples Q at CLK falling (5 ns after the rise at the 10 ns
period, 10 ns at 20 ns) never sees the pulse. A later revision may open the output latch from a
replica column instead, so that Q moves once.

## Figures

All at 0.9 V unless named. CI: this landing's `.ci/run` (README, Results).

| figure | value | condition | run, from |
|---|---|---|---|
| access, CLK rise to Q 50% | at most 3.10 ns | worst of five corners at -40 and 85 C (ss, -40 C) | access, CI, extracted |
| access | 2.20 ns / 1.90 ns | tt, -40 C / 85 C | access, CI, extracted |
| access | 3.10 / 2.63, 1.58 / 1.40, 2.29 / 1.96, 2.16 / 1.88 ns | ss, ff, sf, fs at -40 / 85 C | access, CI, extracted |
| read word line to Q, one column | 1.38 ns; mean + 3 sigma 1.63 ns over 16 mismatch samples | ss, -40 C | column, CI, schematic |
| write: word line to the cell's flip | 0.28 ns (mean + 3 sigma 0.34) in a 9.6 ns word-line pulse | ss, -40 C, 30 mismatch samples | write, CI, schematic |
| read energy | 2.06 pJ a read (mean of 10; largest 2.19) | 1.2 V, tt, 27 C, the checkerboard's traffic | energy, CI, extracted |
| write energy | 1.83 pJ a write (mean of 10) | 1.2 V, tt, 27 C | energy, CI, extracted |
| idle cycle (CE = 0), CLK running | 0.64 pJ a cycle | 1.2 V, tt, 27 C | energy, CI, extracted |
| leakage, the array alone | 1.88 nA a bit (0.035 at tt, 0.0006 at ss) | 1.32 V, ff, 85 C, worse of all 0s and all 1s | array_leak, CI, extracted array |
| leakage on VDDA (array, precharge and restore, senses' front ends) | 2.45 nA a bit | 1.32 V, ff, 85 C, worse of all 0s and all 1s | leakage, CI, extracted |
| standby of the whole macro, (VDDA + VDD) / 256 | 6.01 nA a bit (1539 nA): VDDA 627 nA, VDD 912 nA | 1.32 V, ff, 85 C, CLK stopped low, 150 ns after the last edge | leakage, CI, extracted |
| hold margin | 388.5 mV (mean 407.1, sigma 6.1 over 100 mismatch samples, mean - 3 sigma) | ss, -40 C | hold, CI, schematic |
| read held with CLK high | RBL at 0.999 VDD after 2 us | 0.9 V fs and 1.32 V ff, 85 C | column_keep, CI, schematic |
| setup and hold that the pins saw | 0.96 ns and 0.43 ns (1.2 V, tt); 1.97 ns and 0.42 ns (ss) | the checkerboard's stimulus | checkerboard, CI, extracted |
| VDDA - VDD of +50 and -50 mV | reads right; one column's VDDA idle current 37 to 40 nA at ff (38.7 with none) | every corner | column, CI, schematic |

The standby is over the specification's 5 nA a bit, which binds the array's row (met); the project
holds the whole macro to it too, and that row is open (README, Open items). The kit has Liberty only
at 1.08 V and up; timing at 1.08, 1.2 and 1.32 V beyond the runs named here has not been
characterised yet.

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
no N+ area farther than 11.28 um from a substrate tie (limit 20) and no wide-metal space short of
its rule (rules, CI, layout).
