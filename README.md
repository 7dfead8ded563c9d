# dactyl

dactyl is a 16-word x 16-bit SRAM macro for IHP SG13G2. It uses sg13_lv MOS only and runs from 0.9 to
1.32 V and -40 to 85 C. It is the packet buffer of a low-power radio. Each cell is an 8T cell whose
two-transistor read stack never touches the storage nodes, so a read has the margin of a hold.
One word is one row, with no column multiplexer. The macro does one read or write a cycle, starting
on the rising clock edge, and each output moves at most once a read: a replica read column enables
the outputs only once the slowest cell, at the read's 1e-9 point, has tripped its sense. A
retention mode (pin SLP) keeps the words with VDD switched off and the array's supply VDDA lowered
to 0.34 V, for 9.6 pA a bit at 27 C: the radio's buffer sleeps on it.

The 16 x 16 array is drawn (layout/dactyl_array.tcl, Magic) and passes the kit's DRC and LVS; every
bench of the whole macro simulates its **extracted** netlist (capacitance only), with the periphery
(control, decoder, column slices) still as **schematic** transistor netlists. The blocks' own benches
run on the schematic. A Python model of the cell (read current, hold margin and leakage against each
device's local shift), fitted afresh at each corner to the bitcell's transistors, carries a
rare-event estimator (Gibbs sampling in spherical coordinates, then importance sampling) that gives
the read and hold failure rates far into the tail. The control logic has a behavioural model of the
whole macro (rtl/dactyl.sv), a self-checking Icarus bench and reset test, and a run through the
kit's stock OpenROAD flow.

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
 | 2-inverter WWL/RWL drivers    |->| WDEN                   |
 | (headers), dummy row DWL ->   |  +--+---------------------+
 | PCHB, LOPEN, WDEN;            |     | WBL, WBLB [15:0]
 | SLP buffer (VDDA) -> SLPC:    |<-- SLP (VDDA's domain: retention)
 | word-line clamps              |  +--v---------------------+
 +--+--------------------+---+---+  | dactyl_array: 16 x 16  |
    | WWL, RWL [15:0]    |   |      | 8T, drawn (VDDA)       |
    +--------------------|---|----->|                        |
                  PCHB   |   | SLPC +--+---------------------+
                         v   v         | RBL [15:0]
                +------------------+   |
                | 16 x             |<--+  precharge RBL, restore WBL/WBLB (VDDA),
                | dactyl_precharge |   |  the restore's headers off in retention
                +------------------+   v
                           +------------------------------+
                           | 16 x dactyl_sense: skewed    |----> Q[15:0]
                           | inverter and RBL keeper      |      (moves once a read)
                           | (VDDA), clocked output stage |
                           | and hold latch               |
                           +------------------------------+
                                    ^ QLE, QLEN
                           +--------+---------------------+
  RWLR (decoder's replica  | dactyl_replica, beside       |
  read row) and RCLK ----->| column 15: 4 read stacks on  |
                           | a replica RBL with a delay   |
                           | capacitor, a sense copy,     |
                           | NAND2 with RCLK, drivers     |
                           +------------------------------+
```

The top level is `cells/dactyl_macro.sp`, with the ports
`CLK RST_N CE WE A0..A3 D0..D15 Q0..Q15 SLP VDDA VDD VSS`. VDDA feeds the cells, the bit-line
precharge and restore, the senses' front ends (every device that meets a bit-line) and the buffer
of SLP. VDD feeds the rest. The two may differ by 50 mV either way in access; in retention (SLP = 1)
VDD may be off and VDDA at V_ret. The pins, the cycle and the timing are in
[the datasheet](docs/datasheet.md).

## Results

Every figure below comes from one run unless a line says otherwise: the `.ci/run` of this landing
on a clean clone (commit 2fbe83d, 2026-12-26, 24.7 min on 8 cores, empty HOME), that is the Python
tests and `signoff run` on both configurations, after the README's first command, `make`, in the same
fresh clone (5.6 min). This landing makes Q move once a read (the replica read column, the senses'
clocked output stages, RA widened to 0.50 um in the cell and its layout, CLK to RWL cut in the
decoder), so most whole-macro and model figures moved. Where each comes from:
- **extracted**: the macro benches (checkerboard, access, lanes, energy, leakage) simulate the drawn
  array's extracted netlist (Magic, capacitance only) inside the schematic periphery. signoff's own
  tables label these runs "schematic", since the periphery has no layout; each run's cell list
  (`build/signoff/dactyl/spec/BENCH/CORNER/cells.spice`) opens with "dactyl_array, extracted by
  Magic";
- **schematic**: the blocks' own benches (hold, column, column_keep, rowdec, write, ordering), with
  the line capacitance that the array's extraction gives;
- **layout**: the drawn array alone, its GDS (DRC, LVS, the rule script) and its extracted netlist
  (array_leak);
- **model**: the Python cell model, fitted by each bench afresh to the schematic bitcell's
  transistors at the row's corner (the rare_access bench also runs the column's schematic circuit);
- **logic**: the control RTL and its synthesised netlist in Icarus, and its routed netlist in
  OpenSTA.

### Specification rows

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| function_tt: checkerboard and inverse, five words, typical | at least 160 bits | 160 | tt | extracted | met |
| checkerboard: the same at every corner | at least 160 bits | 160 at each | tt, ss, ff, sf, fs | extracted | met |
| access: CLK rise to Q, 0.9 V, worst corner | at most 6 ns | 3.027 ns (ss, -40 C) | tt 2.272 / 2.002, ss 3.027 / 2.667, ff 1.672 / 1.524, sf 2.275 / 2.012, fs 2.260 / 2.014 ns (-40 / 85 C); Q moves once, enabled by the replica column | extracted | met |
| hold_margin: butterfly margin at 0.9 V, ss, -40 C, mean - 3 sigma | at least 150 mV | 388.5 mV | ss, 100 mismatch samples: mean 407.1 mV, sigma 6.14 mV | schematic | met |
| leakage per bit, read port included, 1.32 V, ff, 85 C | at most 5 nA | 2.941 nA | ff, the worse of all 0s and all 1s; VDDA: the array with the precharge, the senses' front ends and SLP's buffer | extracted | met |
| read_energy per access on the checkerboard, 1.2 V, tt, 27 C | at most 2.5 pJ | **2.583 pJ, missed** (mean of 10 reads; largest 2.719) | tt; 2.096 before the replica column and the output enables | extracted | open |
| rule_lu_b: N+ within 20 um of a substrate tie (layout/rules.py) | 0 violations | 0 (worst 11.28 um) | the array's GDS | layout | met |
| rule_wide_space: wide-metal spaces (layout/rules.py) | 0 violations | 0 | the array's GDS | layout | met |
| array_leakage (signoff/dactyl_array.toml): the array alone, per bit | at most 5 nA | 2.135 nA (ff) | tt 0.0393, ss 0.000612, ff 2.135 nA (RA now 0.50 um) | layout (extracted array) | met |
| model_iread: the model's read current against transistors at held-out points | at most 10% | 6.58% (tt) | tt 6.58, ss 3.69, ff 5.98, sf 3.49, fs 1.90 over 13 points: five on or beside the fit's rays, and the 1e-3 and 2 uA failure points each turned by +-20 and +-40 degrees off them; | model | met |
| rare_read: the estimate at the model's 1e-3 threshold against 10^6-sample brute force | at most 20% | 0.41% | ss, 0.9 V, threshold 20.18 uA: 1.061e-3 [1.014, 1.107] against 1.065e-3 [1.002, 1.131] (1,065 hits); the model 0.034 sigma from the transistors at x* | model | met |
| rate_at_access (stretch, reported): read current below that which meets the access row | - | 2.79e-56 [2.64, 2.95]e-56 | ss, 0.9 V: below 4.75 uA (column runs with RD weakened), 15.8 sigma out (RA 0.50 um); the model 0.027 sigma from the transistors at x* | model | printed |
| hold_rate_0v8 (stretch): hold failure rate at 0.8 V | at most 1e-9 | 2.95e-173 [2.73, 3.17]e-173 | ss, 0.8 V, -40 C: the two lobes part by part, 28.1 sigma out; the model 0.050 sigma from the transistors at x* | model | met |
| logic_bench: failures of the self-checking bench | 0 | 0 | 80,000 cycles, 143,948 checks of Q (128 of them after a retention sequence), RTL and synthesised netlist, both supply ranges | logic | met |
| logic_reset: outputs unknown after reset | 0 | 0 | 544 checks | logic | met |
| flow_violations: routing violations | 0 | 0 | the control through the kit's stock OpenROAD flow | logic | met |
| flow_setup_slack: worst, slow and fast Liberty, 5% derate | at least 0 ns | 0.066 ns | AL[3], slow corner (1.08 V) | logic | met |
| flow_hold_slack: the same | at least 0 ns | 0.157 ns | a DL latch, slow corner | logic | met |

Beside each rate, the model evaluations (Gibbs stage 1 + stage 2; plain Monte Carlo for the same
95% interval, from the binomial; minimum-norm importance sampling from a start of its own, run to
the same interval) and the second stage's effective sample size: rare 2,602 + 4,000, 2.1e6, 8,280,
ESS 1,475 (2 modes); rare_access 1,661 + 4,000, 5.0e33, 27,044, ESS 1,318; rare_hold 10,679 +
8,000, 2.6e175, 106,488, ESS 660 and 852 (2 modes a lobe) (CI; the transistor checks and refits
at x* are not counted). The rate at the access current moved from 7.79e-31 with the read model's
refit (datasheet, Failure rates), and from 1.71e-31 with its refit along x*; the hold rate from
3.49e-110 at 22.3 sigma, where the transistors' lobe was still 121.7 mV (design review R20). On regions with exact rates
([the estimator study](docs/estimator-study.md), model, 100 seeds a region): a half-plane at 1e-9
in 6 dimensions within 10% in 7,698 evaluations at seed 1 (7,725 on average, 96 of 100 intervals
held), and two half-planes 90 degrees apart given as one region found as two modes, 95 of 100
held; every region 92 to 98 of 100.

The drawn array passes the kit's DRC (zero errors) and LVS (2048 devices, 82 ports): SIGNOFF PASS
on signoff/dactyl_array.toml. Its area is 3413.4 um2, 13.33 um2 a bit (budget 25).

### The project's own rows (`signoff/dactyl.toml`)

Orderings on the whole macro's checkerboard (extracted), ns, min 0 at every corner:

| row | worst | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| order1_precharge_off | 0.133 | 0.205 | 0.668 | 0.133 | 0.496 | 0.411 |
| order2_wordline_off | 0.197 | 0.305 | 1.058 | 0.197 | 0.687 | 0.649 |
| order3_write_drivers | 0.203 | 0.300 | 0.976 | 0.203 | 0.752 | 0.640 |
| order4_inputs_held | 0.314 | 0.468 | 1.551 | 0.314 | 0.971 | 0.983 |
| order5_sense_latch (output stages' enables) | 0.412 | 0.612 | 2.008 | 0.412 | 1.396 | 1.258 |
| order6_predecode_setup | 0.585 | 0.585 | 0.857 | 0.664 | 1.107 | 1.216 |
| order7_restore_after_drivers | 0.089 | 0.136 | 0.474 | 0.089 | 0.261 | 0.298 |
| reset_idle (at least 1) | 1 | 1 | 1 | 1 | 1 | 1 |

One column (schematic):

| row | limit | worst | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| column_read (reads right) | at least 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| column_delay: RWL to Q (ns) | at most 1.7 | 1.606 | 0.533 | 1.606 | 0.389 | 1.242 | 1.047 |
| supplies_apart: reads right, VDDA - VDD = +50 and -50 mV | at least 4 | 4 | 4, 4 | 4, 4 | 4, 4 | 4, 4 | 4, 4 |

Mismatch (schematic, fixed seeds; architecture section 5):

| row | limit | figure | where |
|---|---|---|---|
| read_mismatch: reads right in every sample | at least 4 | 4 in all 32 samples | column, ss and fs, 16 samples each |
| read_delay_3sigma: RWL to Q, mean + 3 sigma | at most 1.7 ns | 1.684 ns (ss) | 16 samples at ss and at fs, the replica column's devices drawn with the rest; 1.607 ns before Q waited for the replica |
| write_mismatch: both writes hold in every sample | at least 1 | 1 in all 60 samples | one cell through the write driver, sf and ss, 0.9 V, -40 C, 30 samples each |
| write_flip_3sigma: pulse's fall minus the flip, mean - 3 sigma | at least 0 | 9.175 ns (ss) | flip mean + 3 sigma 0.344 ns at ss, 0.261 ns at sf, in a 9.6 ns word-line pulse |
| order1_mismatch, order2_mismatch, order3_mismatch, order7_mismatch: every sample | at least 0 ns | 0.126, 0.170, 0.196, 0.085 ns (ff) | the decoder and dummy row alone, ff and ss, 15 samples each |

Other rows:

| row | limit | figure | where | from |
|---|---|---|---|---|
| checkerboard_10ns_1v08: checkerboard at the 10 ns period | at least 160 bits | 160 | ss, 1.08 V, -40 C | extracted |
| lanes_tt: 0xFF00, 0xF0F0, 0xCCCC, 0xAAAA and inverses, every bit | at least 128 bits | 128 | tt | extracted |
| rowdec_all_addresses: word lines right over 16 addresses, write and read | at least 32 | 32 | tt | schematic |
| column_keeper: a read 1 held with CLK high for 2 us | at least 1 | 1 (RBL at 0.999 VDD at the end) | fs and ff, 85 C | schematic |
| iread_nom_ss: the model's nominal read current | at least 15 uA | 25.17 uA (RA 0.50 um) | ss, 0.9 V, -40 C | model |
| hold_model_at_x: the hold model's boundary against the transistors' at each lobe's x*, the worse | at most 0.1 sigma | 0.050 sigma | ss, 0.8 V: +1.97 and +0.83 sigma as fitted, two refits along x* | model against transistors |
| read_model_at_x: the read model's boundary against the transistors' at x* of the rate at the access current | at most 0.1 sigma | 0.027 sigma | ss, 0.9 V: -0.165 as fitted, one refit (rare prints 0.034 at the 1e-3 threshold) | model against transistors |
| v_ret: the lowest VDDA (10 mV grid) where the checked hold model's rate is below 1e-9 a bit | at most 0.29 V | 0.29 V (sf) | tt 0.20, ss 0.24, ff 0.21, sf 0.29, fs 0.26 V, each at the corner's temperature; the retention bench's VDDA 0.34 V | model |
| v_ret_model_at_x: the hold model against the transistors at x*, at V_ret and 10 mV below | at most 0.1 sigma | 0.045 sigma (ff) | tt 0.001, ss 0.029, ff 0.045, sf 0.029, fs 0.026 | model against transistors |
| logic_reset_wrong: known but wrong Q in the reset test's reads after reset | 0 | 0 | RTL and synthesised netlist, both supply ranges | logic |
| retention_ok: 256 seeded cells kept through entry, VDD off, VDDA at 0.34 V (V_ret + 50 mV) for 40 us, and exit; three reads, a write and its read right | at least 1 | 1 at every corner | tt, ss, ff, sf, fs: every storage node right at the hold's end, before the first access and at the end; the first access 25 ns (0.9 V) and 12.5 ns (1.2, 1.32 V) after SLP falls | extracted |
| retention_current_tt: (VDDA + VDD) per bit, VDD off, VDDA at 0.34 V | at most 10 pA | 9.61 pA | tt, 27 C: over the hold's last quarter (1.8% higher in its second half than its first); 8.23 before RA went from 0.35 to 0.50 um; VDD's pin takes 0.31 nA back | extracted |
| retention_current_ff: the same with VDDA kept at 1.32 V | at most 2.5 nA | 2.05 nA | ff, 85 C | extracted |
| access_with_clamps: access at ss, -40 C, at most 3% over the 3.103 ns before the clamps | at most 3.196 ns | 3.027 ns | ss, 0.9 V, -40 C, with the replica-timed output and CLK to RWL cut | extracted |
| access_target: access at 0.9 V, every corner at -40 and 85 C | at most 3.9 ns | 3.027 ns (ss, -40 C) | as the access row | extracted |
| q_once: most transitions of one output in one read of the access bench (a read of 0 after 0 among them) | at most 1 | 1 | every corner at -40 and 85 C, 0.9 V | extracted |
| q_once_lanes: the same over the lanes bench's eight reads | at most 1 | 1 | tt | extracted |
| read_sae_rate: a read of 0 whose sense has not tripped when QLEN falls, per bit | at most 1e-9 | 2.16e-10 [1.56, 2.77]e-10 (ss) | sf 1.49e-13, fs 2.65e-34; 27 devices, 29 column runs a corner | model fitted to the column's transistors |
| read_sae_model_at_x: that timing model against the transistors at x* | at most 0.1 sigma | 0.019 sigma (fs) | ss 0.011, sf 0.009, fs 0.019; no refit | model against transistors |
| standby_macro: the whole macro idle, (VDDA + VDD) / 256 | at most 5 nA | **6.357 nA, missed** | ff, 1.32 V, 85 C | extracted |

standby_macro is open in signoff/pending after three recorded attempts (design notes, Repairs of
the first cut). Its breakdown in the same run, nA: array 217, precharge and restore 386 (RA's
leakage comes through RBL), senses' and replica's front ends 145, SLP's buffer 6 (these four on
VDDA), control 443 (of which the 22 kit input latches about 374), decoder with word-line drivers
331, senses' output stages and the replica's drivers 85, write drivers 15. A radio's buffer does
not idle in this state: it sleeps in the retention mode, with VDD off and VDDA at 0.34 V, on
9.61 pA a bit at tt, 27 C, and 2.05 nA a bit at ff, 85 C with VDDA at 1.32 V (retention_current_tt
and retention_current_ff above). read_energy is open too (signoff/pending): the replica column
and the output enables add about 0.46 pJ a read (design notes, Q moves once).

### Planted faults

| fault (a test patch, applied to a copy) | must fail | result |
|---|---|---|
| al_bus_reversed: the AL bus reversed in the control netlist script (a decoder slip) | function_tt | caught: 32 of 160 bits |
| sense_skew_reversed: the sense inverter's skew reversed | column_delay | caught: 2.201 ns at ss |
| q_lanes_swapped: Q0 and Q2 exchanged in the macro's generator | lanes_tt | caught: 124 of 128 bits |
| tie_spacing_widened: the array script's tie columns every 16 bit columns instead of 4 | rule_lu_b | caught: 304 violations |
| rd_half_width: RD typed at half its width in the bitcell | read_sae_rate (iread_nom_ss stays over 15 uA with RA at 0.50 um) | caught |
| replica_k_doubled: eight replica stacks instead of four, so QLEN comes early | read_sae_rate | caught |
| latch_on_clk: the input latches open on CLK low instead of LOPEN | logic_bench | caught: 144,076 failures |
| slp_buffer_inverted: SLP's buffer one inverter short, so the clamps fight the word-line drivers in access | access_with_clamps | caught: 3.537 ns at ss, -40 C |

Rows not met or not built yet are in `signoff/pending`, each with its reason. CI prints that list;
see "Open items" below. Each block's shortest bench also ran once at the crossings of the
specification's ranges (`make crossings`, outside CI): 43 of 43 cases ran with every row met
([docs/crossings.md](docs/crossings.md)).

## Setting up and running

You need these tools: `signoff`, the project's sign-off tool (see below), plus ngspice, Yosys,
Magic, Netgen, KLayout with a Python that has its module (`$PYTHON_EXE`, default
`/opt/eda/bin/python3`), Icarus Verilog (iverilog, vvp), OpenROAD with OpenROAD-flow-scripts
(`$FLOW_HOME`, default `/opt/orfs/flow`) and python3. You also need the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`). On a fresh machine, two commands do the work:

```
make          # synthesise the control logic to kit cells, draw the array, run the checkerboard at typical
make test     # the Python tests, then draw the array and `signoff run` each configuration in signoff/
```

`make layout` draws the array alone (build/layout/dactyl_array.gds, never committed) and prints its
area; `make crossings` runs each block's shortest bench at the specification's crossings, outside CI,
and writes docs/crossings.md; `make plots` makes the runs behind the datasheet's curves and draws
them (docs/plots, outside CI); `make logic` and `make flow` run the control logic's Icarus benches
and its OpenROAD flow alone.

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
3,500 PSP devices. In the CI run of commit 6c4980d, with up to eight runs sharing 8 cores, one
checkerboard cycle took 18.8 s of ngspice time at tt (10 ns) and 22.2 s at ss (20 ns)
(`sec_per_cycle`).

On 8 cores, `.ci/run` on a clean clone of commit 81bf413 took 26.3 min in all, with an empty
HOME: the Python tests (568 passed, and 1 listed miss of the estimator's own cases, not a failure)
beside the two sign-off configurations, the drawn array's in about 2 min and the macro's in
26.2 min (19.2 min for the rows, then 7.0 min for the seven planted faults). The
budget is 30 minutes. The README's first command, `make`, took 7.2 min before it in the same
fresh clone. The longest runs are the whole macro's, on one core each: a checkerboard 6.8 to 9.9 min,
energy 6.6 min, lanes 5.3 min, each of the six retention runs 2.8 to 3.1 min (a 40 us hold, then eight
clock cycles), access 1.3 to 2.4 min a corner and temperature (that run, eight runs sharing 8 cores). The
cell model's and the estimator's benches (CI of commit 6c4980d): model 11 to 16 s a
corner, rare 7 s, rare_access 59 s (eight column runs), rare_hold 29 s (both with the checks at
x*), v_ret 119 to 156 s a corner (seven supplies, each fitted afresh); logic about 35 s, flow about
58 s on two cores. What keeps it there: the mismatch rows run on short benches (one column, one
cell, the decoder alone), with 16, 30 and 15 samples a corner; the checkerboard keeps 23 cycles;
the whole-macro runs of the project's own rows (lanes, retention) and v_ret start among the first,
and the Python tests run beside the sign-off; the crossings, the datasheet's sweeps and the
estimator study (about 2.5 min on 8 workers) run outside CI (`make crossings`, `make plots`,
`python3 scripts/estimator_study.py`).

## Open items

`signoff/pending` lists everything that is not met or not built yet, and CI prints it. Two rows
are left:

- row standby_macro: the whole macro idles at 6.36 nA a bit against 5 at ff, 1.32 V, 85 C, after
  three recorded attempts; the control's 22 kit latches and the array with its precharge alone take
  3.81 nA a bit (design notes, Repairs of the first cut). The radio's low standby comes from the
  retention mode instead: 9.61 pA a bit at tt, 27 C, with VDD off and VDDA at 0.34 V.
- row read_energy: 2.58 pJ a read at tt, 1.2 V, against the specification's 2.5, after three
  recorded attempts (design notes, Q moves once): the replica column and the output enables add
  about 0.46 pJ a read, and each way tried of holding the 16 data latches still in a read broke
  another row. The energy issue takes it up.

Also open, though no row holds it:
- an idle cycle (CE = 0) costs 0.64 pJ at 1.2 V, tt, against the architecture's 0.2 pJ budget
  (R14); gating PCHB and the predecoders on CE is not done;
- the periphery is not drawn;
- the flow times the control's own routed netlist, which carries port and clock-tree buffers that
  the transistor netlist simulated in the macro does not; its worst setup path ends at AL, whose
  0.35 ns before CLK rises is an estimate of the predecoder's need (flow/constraints.sdc);
- the failure rates are the model's, checked on transistors at each region's most likely failure
  point x* alone: a hold lobe's second mode and the region away from x* rest on the fit's shape,
  and the hold model has the four storage devices only (the pass gates at nominal);
- the retention bench's current is a transient figure: over the 40 us hold the VDD domain's floating
  nodes still settle, and the current over the window's second half is 1.8% above its first at tt;
  cold (ss, sf) the figure is negative (charge returned), and no row asks for it there. V_ret rests
  on the hold model (the four storage devices, the pass gates at nominal), checked on transistors
  at each lobe's x*; the retention bench itself runs the nominal cells, without mismatch;
- the clamps keep no word that the floating word lines would lose: with SLP's buffer on VDD (a
  patched copy) the words were kept too and the retention current was lower, since the floating
  word lines sat below VSS (design notes, Retention mode);
- the estimator in many dimensions: a half-plane at 1e-9 in 24 dimensions took 16,845 evaluations
  for a relative half-width of 22% (ESS about 90 of 4,000) in the estimator study; and it finds a
  region's modes by 8 d random rays, so a mode narrower than the cone those rays are likely to miss
  is not seen unless a start in it is given.

Until the pending list is empty, the verdict is SIGNOFF OPEN, not PASS.

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, SPICE subcircuits with the reasons for their sizes beside the devices; `dactyl_array.sp` and `dactyl_macro.sp` are typed out by `gen_array.py` and `gen_macro.py` beside them |
| layout/ | `dactyl_array.tcl`, the array drawn in Magic (`make layout`); `rules.py`, the project's own measurement of LU.b and the wide-metal spaces; `plot_layout.py`, the layout picture |
| rtl/ | the control logic in SystemVerilog and its Yosys script; `dactyl.sv`, the behavioural model of the whole macro (the user's view, with the datasheet's timing) |
| tb/ | the Icarus benches: random traffic with its scoreboard, the reset test, the model's own timing checks; `run.sh` (`make logic`) |
| flow/ | config.mk, constraints.sdc and the scripts that take the control logic through the kit's stock OpenROAD flow and time it at the slow and fast Liberty (`make flow`) |
| model/ | the Python cell model (`cell.py`), its fit from the bitcell's transistors (`fit.py`), the model bench (`bench.py`), the estimator (`estimator.py`) and the rare-event benches (`rare.py`), and the read timing model at the output enable (`sae.py`) |
| plots/ | the datasheet's curves, each drawn from a run (`make plots`) |
| scripts/ | `ctrl_netlist.py` writes `build/ctrl/dactyl_ctrl.sp`, the synthesised logic as kit-cell instances; `crossings.py` runs the crossings (`make crossings`); `estimator_study.py` writes docs/estimator-study.md |
| benches/ | plain ngspice decks, their includes, and the generators of the regular ones (`*_stim.inc`, `*_ic.inc`, `wl_loads.inc`, committed with their generators) |
| meas/ | the Python package of measurements: each bench's post script (`python3 -m meas.NAME`), the cycle plans, the access row's read current (`access_req.py`) and the flow's report reader (`flow.py`) |
| signoff/ | the sign-off configurations (the macro, the drawn array), the copies of the limits, the open items |
| tests/ | one test module a Python module; `cases/` holds the inputs the project wrote, `faults/` the planted test bugs |
| docs/ | [datasheet](docs/datasheet.md), [design notes](docs/design-notes.md) (each design failure, its cause and fix), [review table](docs/review.md), [crossings](docs/crossings.md), [the estimator on regions with exact rates](docs/estimator-study.md), plots/, data/ (the 100-sample read currents that the model's spread is drawn against, written by `make plots`) |
