# dactyl review table

Each finding of the design review (round one, R1 to R9; the review of the first cut, R10 to R19;
and those of the later reviews that landed work covers, R20 to R24, R27, R31 to R34 and R36 to R39) and each of four cases
found while the first cut was built, with the test or run that shows it and its result. Results marked CI come from the whole `signoff run` of each configuration that
`.ci/run` made on a clean clone of this landing (README, Results): the macro's benches simulate the
**extracted** array inside a **schematic** periphery, and the blocks' own benches (column, rowdec,
write, ordering, hold) the schematic. Results marked sim come from one `signoff sim
signoff/dactyl.toml BENCH --corner C` run, named beside each.

## Design review, round one

| finding | test or run | result |
|---|---|---|
| R1 input latches reopened under a live word line | logic bench with planted fault `latch_on_clk` (the latches open on CLK low instead of LOPEN, tests/faults/latch_on_clk.patch) against logic_bench; checkerboard (every corner): inputs change to a distractor (complement address and data, WE inverted) 0.4 ns after CLK rises, as a user's flip-flops would; ordering (4) `order4_inputs_held` and bits_ok | met at all five corners (CI): 160 bits at each; order4_inputs_held worst 0.295 ns (ff), 1.672 ns at ss; latch_on_clk caught: 143,868 failures where the bench has none (CI) |
| R2 drivers and dummy row let go before the word line | orderings (2) `order2_wordline_off`, (3) `order3_write_drivers`, (5) `order5_sense_latch`, rows with min 0 at every corner | met at all five corners (CI): worst 0.198 ns (2, ff), 0.200 ns (3, ff), 0.608 ns (5, ff) |
| R3 reset moved the address under a live word line | checkerboard: RST_N falls 0.4 ns after the CLK rise of the first pattern's last write (word 7) and stays low through the next cycle, which presents a write of 0x0000 to word 15; row `reset_idle` (no word line in that cycle); the five reads after it read back every word written before the reset, word 7 included | met at all five corners (CI): idle_ok 1 and bits_ok 160 at each |
| R4 the ordering margins gated nothing | seven project rows `order1` to `order7`, min 0, every corner | all met at all five corners (CI) |
| R5 the checkerboard could not see a decoder fault | words 15, 14, 13, 11, 7 by address parity; every read changes all 16 outputs; a word scores only if its own word line rose alone in its read and in its last write; planted fault `al_bus_reversed` (tests/faults/al_bus_reversed.patch) against `function_tt` | caught (CI): function_tt falls to 32 of 160 bits |
| R6 rate at the access current past the model's fit | the read-current form finite through threshold (softplus), fitted out to about 0.7 to 0.9 uA at each corner; bench `model` judges it at a held-out far point at 2 uA; the access rate in a bench of its own, `rare_access`; a half-plane test at beta 12 (tests/test_estimator.py); project row `iread_nom_ss` (the model's nominal read current at ss, at least 15 uA) and planted fault `rd_half_width` (tests/faults/rd_half_width.patch, RD at half its width) | model_iread met at all five corners (CI), worst 6.62% (ff, the 2 uA point turned by +40 degrees; 0.37% at the 2 uA point itself); rate at the access current 1.71e-31 at 11.6 sigma (rare_access, CI); beta-12 tests within 2.5% of Phi(-12) in 2 and 6 dimensions (pytest, CI); iread_nom_ss 20.47 uA, the fault caught at 13.82 uA (CI) |
| R7 threshold-only model missed a third of the mismatch | each device's sigma is the threshold equivalent of delvto, factuo, w and l, from sensitivities measured by alter at the corner (model/fit.py); model_iread at points left out of the fit (nominal, RD and RA together at +-3 sigma, the 1e-3 failure point, the 2 uA point); a 100-sample transistor run of read current at ss against the model's spread (bench iread, model/spread.py) | met at every corner (CI); RD's sigma 14.65 mV at ss against 13.96 from delvto alone; 100 samples 20.49 +- 1.751 uA, model 20.44 +- 1.666 uA, sigma ratio 0.951 (sim, design notes, Cell model) |
| R8 the estimator's evaluation budget | evaluations counted per stage and printed beside each rate with brute force's own interval and what plain Monte Carlo and minimum-norm IS need (the budget itself is now R22's) | rare: 2,585 + 4,000; rare_access: 1,633 + 4,000; rare_hold: 11,535 + 8,000 (CI); brute force 1.060e-3 [0.997, 1.126]e-3, 1,060 hits of 10^6; rare_read met, 0.18% (CI) |
| R9 macro benches could overrun CI | checkerboard prints `sec_per_cycle`; access preloads by .ic (3 cycles) and leakage by .ic, both started with `uic`; the checkerboard in 23 cycles; circuit faults aim at the one-column bench; KLU solver; the mismatch benches are one column, one cell or the decoder alone | 25.6 s a 20 ns cycle at ss and 21.6 s a 10 ns cycle at tt, with eight runs sharing 8 cores (CI); .ci/run 23.8 min on 8 cores, within the 30-minute budget (README, Run time) |

## Review of the first cut (R10 to R19)

| finding | test or run | result |
|---|---|---|
| R10 the leakage row counted the array only; the whole macro leaked 7.6 nA a bit | the leakage bench prints every block's supply from a split-supply copy of the macro and the whole macro per bit, (VDDA + VDD) / 256, after 150 ns of idle; project row `standby_macro` (max 5 nA, ff, 1.32 V, 85 C); three recorded attempts (design notes, Repairs of the first cut): headers on the word-line drivers (kept), stacked sense PMOS (cost the read, not kept), narrower driver stages (the Q drivers went back for the read) | open, in signoff/pending: 6.01 nA a bit (CI, extracted array); best 5.83 (sim). The array's own row holds: 2.45 nA a bit on VDDA (CI) |
| R11 the RBL keeper was on VDD while the precharge is on VDDA | the skewed inverter and keeper on VDDA (cells/dactyl_sense.sp); the column bench takes dva = VDDA - VDD and prints each supply's idle current; project row `supplies_apart`: reads of 0 and 1 right with dva = +50 and -50 mV, every corner; the datasheet allows 50 mV either way | met at all five corners, both ways (CI); one column's VDDA idle current at ff 37.2 nA (VDDA 50 mV low) and 40.4 nA (50 mV high) against 38.7 nA with none: no current flows between the pins |
| R12 restore before the write drivers let go, and WWL before WDEN | PCHB = CLK or DWL or WDEN (OPN a NOR3 whose WDEN NMOS holds it), WDEN = WSEL and (CLK or DWL), so WDEN starts without the clock gate's delay; the checkerboard prints ordering (7) and WDEN's lead over WWL; project rows `order7_restore_after_drivers` (every corner) and `order7_mismatch` (decoder alone, ff and ss, 15 samples) | met (CI): order7 worst 0.079 ns (ff), under mismatch 0.080 (every sample of 15; 0.488 at ss) ns (ff); WDEN leads WWL by 0.12 ns at ff to 0.57 ns at ss (CI) |
| R13 the dummy word line carried 88% more gate than a real one | the dummy load is 40 gates of the cell's PG (0.20/0.13 um) against a WWL's 32, and 1.25 times a word line's wire, now the extracted 28.4 fF (35.5 fF); the size comments of the decoder and the block benches give the cell as it is | orderings (2) and (3) met at every corner (CI): worst 0.198 and 0.200 ns (ff) |
| R14 an idle cycle cost half a read | the energy bench runs the checkerboard and then two idle cycles with CE = 0 and prints e_read_pj, e_read_max_pj, e_write_pj and e_idle_pj from the same run | printed (CI, 1.2 V, tt): read 2.06 pJ, largest 2.19, write 1.83, idle 0.64 pJ. The idle cycle is still 3 times its 0.2 pJ budget: gating PCHB and the predecoders on CE is not done (README, Open items) |
| R15 the sense trips far lower on a falling RBL than its static trip | rare_access takes the access row's read current from the column's circuit itself: the far cell's RD weakened in steps until CLK to Q reaches 6 ns, so the dynamic trip and the keeper are in the run (meas/access_req.py, benches/access_req.sp) | 4.69 uA at ss, 0.9 V, -40 C, against 20.45 nominal; RBL at 0.20 VDD at the sense output's half crossing (rare_access, CI, schematic column) |
| R16 RST_N is sampled like CE | the datasheet gives RST_N the setup and hold of CE; the logic bench (tb/dactyl_tb.sv, 20,000 cycles a run) moves RST_N exactly at its setup and hold limits like CE, and the behavioural model makes a pin moved inside its window unknown; the reset test (tb/dactyl_reset_tb.sv) fails on any unknown WCLK, RCLK or WSEL after reset | logic_bench 0 failures and logic_reset 0 unknown (CI), on the RTL and the synthesised netlist at both supply ranges |
| R17 parts of the specification neither done nor listed | the row decoder bench loads each word line with the cell's devices as the kit's own with m=16 (benches/wl_loads.inc, typed from the cell), no m= on an own subcircuit; rtl/synth_ctrl.tcl finds the kit through PDK_ROOT; the one-cell scratch benches are gone and no note quotes them; the README says what runs on the schematic and what on the extracted array; the RD fault's pending reason says that a longer RD raises the read current; the datasheet promises no lowest clock rate; the crossings run (`make crossings`, docs/crossings.md) | rowdec_all_addresses met (CI); crossings: 43 of 43 cases with every row met (docs/crossings.md, commit 955254d) |
| R18 the checkerboard could not see two lanes of equal parity swapped | bench `lanes`: eight words 0xFF00, 0xF0F0, 0xCCCC, 0xAAAA and their inverses written and read, every bit scored; project row `lanes_tt` (min 128, typical); planted fault `q_lanes_swapped` (Q0 and Q2 exchanged in cells/gen_macro.py) | met (CI): 128 of 128; the swap caught: 124 of 128 bits (CI) |
| R19 Q swings full rail on every read of a 0 into an output at 0 | first: the lanes bench printed the pulse's height and window (full swing, 1.02 to 1.05 VDD; 0.34 to 0.92 ns at tt, CI of commit 81bf413); now repaired, see "Q moves once a read" below | repaired: Q moves once (rows q_once and q_once_lanes, CI) |

## Later reviews: the estimator (R21 to R24, R38)

The other findings of the review of the specification built (R25, R26, R28 to R30) and of the
plan's section 12 (R35) are open; the issues that take them up name them. R20, R27, R33, R34 and R39
follow, under the retention mode; R19, R31, R32, R36 and R37 under "Q moves once a read".

| finding | test or run | result |
|---|---|---|
| R21 a region in two modes, given as one, got a confident wrong interval | the starts of the modes (the linear start and the first failures of 8 d random rays; a candidate whose pushed-out chord to a start stays failing joins it), one chain a mode confined to its cell of directions, merged after burn-in where joined, and g a mixture over the modes; more modes than chains refuse the estimate; tests `test_union_in_two_modes_given_as_one_region` (the review's case, five seeds), `test_starts_one_a_mode`, `test_more_modes_than_chains_refused`, `test_mixture_density_known_answer`; the study's case "union of two half-planes at 4.5 and 4.8, 90 degrees, d=6, as one region" | two modes in every seed; 95 of 100 intervals held the exact 4.191e-6, mean error +0.32% (study, docs/estimator-study.md); the docstring and design notes no longer claim a wide interval |
| R22 the estimator cost 20 to 100 times the reference's evaluations | each one-dimensional draw bracketed from the chain's own point, drawn by inverse transform with rejection on the bracket (no scan, no bisection); the second stage's effective sample size printed beside every rate (ess, and lobeK_ess on the hold lobes); test `test_cost_of_1e9_in_6_dimensions` (a count, not a time); the study's 24-dimensional half-plane | the half-plane at 1e-9 in 6 dimensions: 3,698 + 4,000 evaluations at seed 1, interval 0.988 to 1.116 of the exact rate; 7,725 on average over 100 seeds, relative half-width 5.4%, 96 of 100 held (against 33,956 + 5,000 before); in 24 dimensions 16,845 evaluations, half-width 22%, 94 of 100 held, ESS about 90 (study) |
| R23 the model's held-out read points sat on its fit rays | bench `model`: eight more held-out points, the 1e-3 and 2 uA failure points each turned by +-20 and +-40 degrees, printed with each turned far point's distance to the nearest fit point; the read form refitted to hold them (fit rays with one device weaker and the other stronger; RD's coupling to RA fading as RA gets stronger; design notes, Cell model) | model_iread met at every corner (CI): worst of 13 points tt 3.15, ss 1.84, ff 6.62, sf 1.75, fs 1.69%; the turned 2 uA points lie 1.2 to 13.9 sigma from a fit point |
| R24 evaluation counts favoured the comparison | speed_parts runs minimum-norm IS from a start of its own on each part, counted as Gibbs counts its own; a region no ray meets without a start is refused with the cone that the rays are likely to miss; tests `test_speed_parts_minimum_norm_pays_for_its_start`, `test_thin_cone_without_a_start_refused_with_the_reason` (d = 3, half-angle 0.02 rad: "about 24 degrees"), `test_thin_cone_with_a_start` | rare_hold: minimum-norm IS 66,274 against Gibbs 19,535 (CI); the thin cone refused with its reason, and estimated within 15% with a start |
| R38 the estimator's goal did not add up | the kept samples, burn-in and second stage cut only as far as the study held every region in at least 92 of 100 intervals (study, The cuts): K = 60 lost four regions, N = 3,000 one; K = 100 after 10 sweeps with N = 4,000 kept all | every region 92 to 98 of 100; the 6-dimensional 1e-9 half-plane within 10% in 7,698 evaluations at seed 1 (goal 10,000) |

## Four cases found while building the first cut

Each was met while the first cut was built and is fixed; each is described here in this project's
own words.

| case | test or run | result |
|---|---|---|
| 1 most of the 16 addresses had never raised their word lines on transistors: the macro benches use five words | bench `rowdec`: dactyl_rowdec alone, each word line loaded with its 16 cells (the cell's devices as the kit's own with m=16, bit-lines held), steps all 16 addresses for a write and for a read; `meas/rowdec.py` counts the cycles in which exactly the expected one of 32 word lines rose and no other passed 10%; row `rowdec_all_addresses` (min 32, typical) | fixed; met (CI): 32 of 32 |
| 2 there was no setup time, and an address arriving late could write the word before it | setup defined at the macro's pins as the time before CLK rises by which A, D, CE and WE must be stable, covering the input latch and predecoder (datasheet: 1 ns from 1.08 V, 2 ns below); the checkerboard drives every input to a distractor in the low phase and to its real value exactly at the setup time; sixth ordering `order6_predecode_setup` (predecode lines settled before WENB or RENB starts to fall), a row at every corner | fixed; met at all five corners (CI) |
| 3 a read 1 decays when CLK stays high for microseconds: 15 cells storing 0 leak the floating RBL down | weak PMOS keeper on RBL in dactyl_sense (0.15/2 um, gate = sense output), on VDDA since R11; bench `column_keep`: read a 1 with the other 15 cells storing 0, CLK held high 2 us, row `column_keeper` at fs and ff (85 C) | fixed; met (CI); without the keeper Q fell after 1.23 us at ff and 2.73 us at fs (sim, scratch copy without the keeper) |
| 4 the 10 ns period had never run on slow silicon near the low end of the supply | datasheet: 10 ns holds from 1.08 V up, 20 ns below; row `checkerboard_10ns_1v08`: checkerboard at ss, -40 C, 1.08 V, 10 ns period | fixed; met (CI): 160 bits |

## The retention mode and the model checked at its own failure points (R20, R27, R33, R34, R39)

Results marked sim come from `signoff sim signoff/dactyl.toml BENCH --corner C` before the landing
(schematic bitcell, model against transistors); CI from this landing's `.ci/run`.

| finding | test or run | result |
|---|---|---|
| R20 the hold rate at 0.8 V was an extrapolation that the transistors contradict | model/check.py: every rate bench runs the bitcell at the estimator's own x* (of each lobe, for hold) at its row's corner and supply, prints the distance between the model's and the transistors' boundaries there (the transistors' margin over the model's gradient, sigma) and refits along x* past 0.05 sigma; project rows `hold_model_at_x` (rare_hold, ss, 0.8 V, the worse lobe) and `read_model_at_x` (rare_access, ss), at most 0.1 sigma; tests/test_check.py (linear margins with known distances, both lobe orders, a stand-in for the transistors, garbled input) | hold: +4.47 sigma at the old fit's x* (22.6 sigma; lobe 121.7 mV on transistors); now 0.050 after two refits, the rate 3.05e-173 at 28.1 sigma (CI). Read: -0.081 and -0.083 sigma before, -0.011 (access) and -0.040 (1e-3) after one refit; the access rate 3.93e-31 (CI). Design notes: The model checked at its own failure points |
| R34 a transistor check in millivolts cannot certify 1e-9 at V_ret | the check is a distance in sigma, within 0.1 (R20's); bench `v_ret` (model/vret.py): the lowest VDDA on a 10 mV grid (bisection) where the checked hold model's rate, with its interval, is below 1e-9, at each corner's own supply; rows `v_ret` (at most 0.29 V) and `v_ret_model_at_x` (at most 0.1 sigma, at V_ret and 10 mV below), every corner; tests/test_vret.py (toy rates with known crossings, refusals) | V_ret tt 0.20, ss 0.24, ff 0.21, sf 0.29, fs 0.26 V; distances at most 0.045 sigma (ff) (CI); the retention bench's VDDA 0.34 V |
| R27 the control lines across the columns carried a 70 um wire estimate | cells/gen_macro.py reads the array's width from the layout script's own constants (16 bit cells of 5.64 um and five tie columns of 1.00 um: 95.24 um) and loads PCHB, WDEN, RCLK and SLPC with 19.05 fF each; the block benches rowdec and ordering take the same 19.05 fF; test_generated holds the macro to its generator | orderings met at every corner (CI): order1 worst 0.174 ns, order7 0.087 ns (ff); access at ss, -40 C 3.133 ns with the clamps (row `access_with_clamps`, at most 3% over 3.103 ns) |
| R33 the whole macro's standby stays over its project row | the row `standby_macro` stays open in signoff/pending as it was; the radio's low standby comes from the retention mode: bench `retention` (the whole macro, extracted array, VDD off, VDDA at V_ret + 50 mV = 0.34 V, a 40 us hold), rows `retention_current_tt` (at most 10 pA a bit, tt, 27 C) and `retention_current_ff` (at most 2.5 nA a bit, ff, 85 C, VDDA at 1.32 V), `retention_ok` at every corner; the README says so | standby_macro open at 6.07 nA a bit (CI); in retention (CI, extracted array): 8.23 pA a bit at tt, 27 C, VDDA 0.34 V, and 1.73 nA a bit at ff, 85 C, VDDA 1.32 V; retention_ok met at every corner, 256 of 256 cells kept and 4 of 4 accesses right |
| R39 the README's first command failed on a fresh clone | the checkerboard target draws the array first (`checkerboard: ctrl layout`); tests/test_makefile.py runs `make -n` on a clean copy of the tree for every target that simulates the macro (all, checkerboard, plots, crossings, signoff, test) and finds the layout script before the first simulation, and sees a Makefile without it; the README's two commands run once, in that order, on a fresh clone with an empty HOME: `make`, then `.ci/run` (which calls `make test`) | test_makefile passes (CI); on a fresh clone of commit 81bf413 with an empty HOME, `make` ran the checkerboard at tt (160 bits) in 429 s, then `.ci/run` passed in 26.3 min |

## Q moves once a read (R19, R31, R32, R36, R37)

Results marked CI come from this landing's `.ci/run` on a clean clone; sim from one `signoff sim
signoff/dactyl.toml BENCH --corner C` run before it (schematic column, model against transistors).

| finding | test or run | result |
|---|---|---|
| R19 Q swings full rail on every read of a 0 into an output at 0 | the output latch gave way to a clocked output stage from the sense, enabled by QLE and QLEN from a replica read column (cells/dactyl_replica.sp); project rows `q_once` (the access bench, whose new cycle 1 reads a 0 right after a read of 0: the most transitions of one output in one read, at most 1, every corner at -40 and 85 C) and `q_once_lanes` (the lanes bench's eight reads, reads of 0 after 0 among them, tt); meas.waves.transitions counts with a 0.4/0.6 VDD hysteresis (tests/test_waves.py, test_access.py, test_lanes.py) | met (CI): 1 at every corner and temperature (access) and at tt (lanes); before, 2 on every read of 0 after 0 (lanes tt, the CI run of commit 81bf413: q8 in cycle 11) |
| R31 Q still moved twice on every read of 0 | as R19 | as R19 |
| R32 most of the slow corner's access is the kit's clock path | CLK to RWL cut in the decoder: the word-line driver's first NMOS 0.3 to 0.8 um and the enable inverter's NMOS 1.5 to 2.0 um (design notes, Q moves once); project row `access_target` (at most 3.9 ns at 0.9 V, every corner and temperature); `access_with_clamps` (at most 3.196 ns at ss, -40 C) kept | access_target met (CI): 3.027 ns at ss, -40 C (tt 2.272 / 2.002, ss 3.027 / 2.667, ff 1.672 / 1.524, sf 2.275 / 2.012, fs 2.260 / 2.014 ns at -40 / 85 C); access_with_clamps 3.027 ns (met; 3.378 before the cut, access, ss, sim) |
| R36 the SAE race's rate counted the cell alone | bench `read_sae` (model/sae.py): m = t(QLEN falls) - t(SO rises) in a read of 0 at the far cell, a timing model fitted at the corner to 29 column runs (the column bench's circuit reading first) over 27 devices (the cell's RD and RA; the sense's XSP, XSN1, XSN2, XKP and the output stage's data devices; the replica's four stacks, skewed inverter, keepers, NAND2 and drivers), each device its own draw; its rate by the Gibbs-sampling estimator; run on transistors at x* and refitted along it past 0.05 sigma; rows `read_sae_rate` (at most 1e-9 a bit) and `read_sae_model_at_x` (at most 0.1 sigma) at ss, sf and fs; tests/test_sae.py; planted fault `replica_k_doubled` (eight replica stacks, so QLEN comes early) and `rd_half_width` now against read_sae_rate | met (CI): ss 2.16e-10 [1.56, 2.77]e-10 (x* at 6.25 sigma), sf 1.49e-13, fs 2.65e-34 a bit; the model 0.011, 0.009 and 0.019 sigma from the transistors at x*, no refit; 29 transient runs and 76 to 82 s a corner; nominal margin 0.51 ns at ss. replica_k_doubled and rd_half_width caught (CI) |
| R37 a 1e-9 SAE and the access target meet head on | the replica's delay set from read_sae at ss first, then CLK to RWL cut (R32); RA widened from 0.35 to 0.50 um in the cell and its layout, which moved the 1e-9 read current at ss from 11.2 to 16.0 uA (design notes) | column_delay 1.606 ns and read_delay_3sigma 1.684 ns at ss (met, CI, schematic); three recorded attempts at the path from the enable to Q (design notes, Q moves once); read_energy 2.583 pJ at tt (open in signoff/pending after three recorded attempts: the replica and the enables add about 0.46 pJ a read) |
