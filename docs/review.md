# dactyl review table

Each finding of the design review (round one, findings R1 to R9) and each case of the second
review, with the test or run that shows it and its result. Figures are schematic simulations of the
whole macro in ngspice through `signoff`, unless a line says otherwise; the run is named beside each.
Results marked CI come from the whole `signoff run signoff/dactyl.toml` that `.ci/run` made on a
clean clone on 2026-12-25, the run behind the README's results table. Results marked sim come from
one `signoff sim signoff/dactyl.toml BENCH --corner C` run.

## Design review, round one

| finding | test or run | result |
|---|---|---|
| R1 input latches reopened under a live word line | checkerboard (every corner): inputs change to a distractor (complement address and data, WE inverted) 0.4 ns after CLK rises, as a user's flip-flops would; ordering (4) `order4_inputs_held` and bits_ok | met at all five corners (CI): 160 bits at each; order4_inputs_held worst 0.315 ns (ff), 1.651 ns at ss |
| R2 drivers and dummy row let go before the word line | orderings (2) `order2_wordline_off`, (3) `order3_write_drivers`, (5) `order5_sense_latch`, rows with min 0 at every corner | met at all five corners (CI): worst 0.137 ns (2, ff), 0.216 ns (3, ff), 0.481 ns (5, ff) |
| R3 reset moved the address under a live word line | checkerboard: RST_N falls 0.4 ns after the CLK rise of the first pattern's last write (word 7) and stays low through the next cycle, which presents a write of 0x0000 to word 15; row `reset_idle` (no word line in that cycle); the five reads after it read back every word written before the reset, word 7 included | met at all five corners (CI): idle_ok 1 and bits_ok 160 at each |
| R4 the ordering margins gated nothing | six project rows `order1` to `order6`, min 0, every corner | six rows in the project's configuration, all met at all five corners (CI) |
| R5 the checkerboard could not see a decoder fault | words 15, 14, 13, 11, 7 by address parity; every read changes all 16 outputs; a word scores only if its own word line rose alone in its read and in its last write; planted fault `al_bus_reversed` (tests/faults/al_bus_reversed.patch) against `function_tt` | caught (CI): function_tt falls to 32 of 160 bits |
| R6 rate at the access current past the model's fit | the cell model and estimator are not built yet | later work (signoff/pending: cell_model, estimator, fault_rd_double_length) |
| R7 threshold-only model missed a third of the mismatch | as R6 | later work |
| R8 the estimator's evaluation budget | as R6 | later work |
| R9 macro benches could overrun CI | checkerboard prints `sec_per_cycle`; access preloads by .ic (3 cycles) and leakage by .ic, both started with `uic`; the checkerboard in 23 cycles; the row decoder's bench with one m=16 bitcell a row; circuit faults aim at the one-column bench; KLU solver | 27.5 s a 10 ns cycle at tt and 30.3 s a 20 ns cycle at ss, with eight runs sharing 8 cores (CI); .ci/run 26.7 min on 8 cores, within the 30-minute budget by about 3 minutes (README, Run time) |

## Second review (four cases)

All four cases held for the plan and are fixed. The second review asked for them in a separate
review file; this project keeps one review table, this one, so they are entered here.

| case | test or run | result |
|---|---|---|
| 1 eleven addresses never selected on transistors | bench `rowdec`: dactyl_rowdec alone, each word line loaded with its 16 cells (one bitcell instance with m=16 a row, bit-lines held at VDD), steps all 16 addresses for a write and for a read; `rowdec_meas.py` counts the cycles in which exactly the expected one of 32 word lines rose and no other passed 10%; row `rowdec_all_addresses` (min 32, typical) | fixed; met (CI): 32 of 32 |
| 2 no setup time; a late address could overwrite the last word | setup defined at the macro's pins as the time before CLK rises by which A, D, CE and WE must be stable, covering the input latch and predecoder (datasheet: 1 ns from 1.08 V, 2 ns below); the checkerboard drives every input to a distractor in the low phase and to its real value exactly at the setup time; sixth ordering `order6_predecode_setup` (predecode lines settled before WENB or RENB starts to fall), a row at every corner | fixed; met at all five corners (CI): worst 0.585 ns (tt); pins saw 0.96 ns of setup at tt and ff and 1.96 ns at ss, sf and fs |
| 3 a read 1 decays when CLK stays high for microseconds | weak PMOS keeper on RBL in dactyl_sense (0.15/2 um, gate = sense output); bench `column_keep`: read a 1 with the other 15 cells storing 0, CLK held high 2 us, row `column_keeper` at fs and ff (85 C) | fixed; met (CI): RBL at 0.999 VDD after 2 us at both; without the keeper Q fell after 1.23 us at ff and 2.73 us at fs (sim, scratch copy without the keeper) |
| 4 the 10 ns period never run on slow silicon near 0.9 V | datasheet: 10 ns holds from 1.08 V up, 20 ns below; row `checkerboard_10ns_1v08`: checkerboard at ss, -40 C, 1.08 V, 10 ns period | fixed; met (CI): 160 bits |
