# dactyl datasheet (first cut)

16 words x 16 bits, one read or write access a cycle, 8T cells with a decoupled read port, on IHP
SG13G2 sg13_lv MOS. Operating range 0.9 to 1.32 V, -40 to 85 C. Every figure here is from a
schematic simulation (ngspice through `signoff`, estimated wire loads, no extracted layout yet) and
names the run that made it; see the README's results table for the sign-off rows.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | clock; an access starts on the rising edge |
| CE | in | chip enable: 0 is an idle cycle (no word line, no bit-line moves) |
| WE | in | 1 write, 0 read (with CE = 1) |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, latched; holds through idle and write cycles |
| RST_N | in | asynchronous in its effect on the next cycle only: low clears the latched CE and WE through the latches' open phase, so the cycle under reset is idle; an access already under way completes |
| VDDA | supply | array and bit-line precharge/restore |
| VDD | supply | periphery and control |
| VSS | ground | |

## Cycle and timing

| parameter | 0.9 V to below 1.08 V | 1.08 V to 1.32 V | note |
|---|---|---|---|
| minimum period, 50% duty | 20 ns | 10 ns | 10 ns is run at 1.08 V, ss, -40 C (row checkerboard_10ns_1v08) |
| setup: A, D, CE, WE stable before CLK rises | 2 ns | 1 ns | covers the input latch and the predecoder before the word-line enable (ordering 6) |
| hold: A, D, CE, WE stable after CLK rises | 0.4 ns | 0.4 ns | the input latches close on LOPEN, shortly after CLK rises |
| access, CLK rise to Q valid | 2.66 ns (ss, -40 C, 0.9 V) | | Q may pulse toward the previous read's complement early in the high phase (the output latch is transparent while RCLK is high): sample Q after the access time, at CLK falling or later |

Setup and hold are given at the macro's pins; the checkerboard bench drives them from kit buffers and
prints what the pins saw (t_setup_pin_ns, t_hold_pin_ns). The kit has Liberty only at 1.08, 1.2 and
1.32 V; below 1.08 V the transistor benches are the only timing evidence.

## Holding a read

A read's Q stays right with CLK held high for 2 us at fs (0.9 V, 85 C) and ff (1.32 V, 85 C), the
corners where 15 unselected cells leak most (row column_keeper): a keeper on each read bit-line holds
it. There is no lowest clock rate.

## Figures

All figures are from the schematic, with estimated wire loads, in the whole `signoff run
signoff/dactyl.toml` of 2026-12-25 (the README's results). Read energy at 0.9 V has not been run.

| figure | value | condition |
|---|---|---|
| access, CLK rise to Q | at most 2.66 ns | 0.9 V, worst of five corners at -40 and 85 C (ss, -40 C) |
| access, CLK rise to Q | 1.90 ns | 0.9 V, tt, -40 C |
| read energy | 1.96 pJ a read (largest 2.09), 1.85 pJ a write | 1.2 V, tt, 27 C, the checkerboard's traffic |
| leakage, array with read ports (VDDA) | 2.17 nA a bit | 1.32 V, ff, 85 C, the worse of all 0s and all 1s |
| idle current of the periphery (VDD) | 1.39 uA, still falling slowly at the end of the run | 1.32 V, ff, 85 C |
| hold margin | 388.5 mV (mean - 3 sigma of 100 mismatch samples) | 0.9 V, ss, -40 C |
| read word line to Q, one column | 1.31 ns | 0.9 V, ss, -40 C |
| setup and hold that the pins saw | 0.96 ns and 0.44 ns (1.2 V); 1.97 ns and 0.42 ns (0.9 V) | checkerboard, tt and ss |
| read held with CLK high | RBL at 0.999 VDD after 2 us | 0.9 V fs and 1.32 V ff, 85 C |
