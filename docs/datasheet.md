# dactyl datasheet

16 words x 16 bits, one read or write access a cycle, 8T cells with a decoupled read port, on IHP
SG13G2 sg13_lv MOS. Operating range 0.9 to 1.32 V, -40 to 85 C.

Where each figure comes from:
- **extracted**: the drawn 16 x 16 array (layout/dactyl_array.tcl), extracted by Magic with
  capacitance only, inside the macro whose periphery (control, decoder, column slices) is still the
  schematic;
- **schematic**: every block as its transistor netlist, with estimated wire loads;
- **layout**: measured on the drawn array's GDS;
- **model**: the Python cell model fitted to the bitcell's transistors at the corner.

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
| SLP | in | on VDDA's domain: 1 holds every word line at VSS and the array in retention, where VDD may be off and VDDA at V_ret; 0 for access. See "Retention (SLP)" |
| VDDA | supply | the array, the bit-line precharge and restore, and the senses' front ends (skewed inverter and keeper), all the devices that meet a bit-line |
| VDD | supply | the control, the decoder, the write drivers, the senses' latches and Q drivers |
| VSS | ground | |

**Supplies.** Outside retention, VDDA and VDD may differ by at most 50 mV, either way. Row supplies_apart reads 0 and
1 right on one column with VDDA 50 mV above and below VDD at every corner (CI, schematic); the
column's idle current then stays at nanoamperes, since no device on VDD meets a bit-line.

## Cycle and timing

| parameter | 0.9 V to below 1.08 V | 1.08 V to 1.32 V | note |
|---|---|---|---|
| minimum period, 50% duty | 20 ns | 10 ns | 10 ns is run at 1.08 V, ss, -40 C (row checkerboard_10ns_1v08) |
| setup: A, D, CE, WE, RST_N stable before CLK rises | 2 ns | 1 ns | covers the input latch and the predecoder before the word-line enable (ordering 6) |
| hold: A, D, CE, WE, RST_N stable after CLK rises | 0.4 ns | 0.4 ns | the input latches close on LOPEN, shortly after CLK rises |
| access: CLK rise to Q, a read that changes Q | see "Access against supply" | | CLK 50% to Q 50%, with one sg13g2_inv_1 and no wire on each Q; a heavier load on Q adds to the access; at most 3.03 ns at 0.9 V, 1.63 ns at 1.08 V; Q moves once, from 0.69 ns on |
| Q valid: CLK rise to the one move of Q in a read | the access above | | Q moves at most once a read; see "Q during a read" |
| t_wake: SLP falling to the first access's CLK rise | 40 ns | 40 ns | see "Retention (SLP)" |

Setup and hold are given at the macro's pins; the checkerboard bench drives them from kit buffers and
prints what the pins saw (t_setup_pin_ns, t_hold_pin_ns). The kit has Liberty only at 1.08, 1.2 and
1.32 V; below 1.08 V the transistor benches are the only timing evidence.

**RST_N.** RST_N is sampled at CLK rising with CE's setup and hold (design review R16): 2 ns and
0.4 ns below 1.08 V, 1 ns and 0.4 ns from 1.08 V. If it is low at an edge, that cycle is idle
whatever CE is. It clears only the latched CE and WE, so an access already under way completes: a
write whose edge saw RST_N high stands even if RST_N falls at the hold time after it. The logic
bench drives RST_N exactly at its setup and hold limits (logic, CI).

**What reset defines.** Hold RST_N low through one CLK low phase and the next rising edge. From then
on the control's outputs that gate the array (WCLK, RCLK and WSEL), and so every word line, WDEN,
the precharge and LOPEN, are known and idle, even with A, D, CE and WE unknown. The reset test
checks this on the RTL and on the synthesised netlist, at both supply ranges, and that Q is right
from the first read of a word written after reset (logic, CI). Q of a macro never read is not
defined: RST_N touches neither the output latches nor the array, which power up unknown. Read a
word written since power-up before relying on Q.

**Control logic timing.** The control logic (rtl/dactyl_ctrl.sv) goes through the kit's stock
OpenROAD flow and is timed by OpenSTA at the slow (1.08 V) and fast (1.32 V) Liberty with a 5%
derate, at a 10 ns period, 1 ns setup and 0.4 ns hold: worst setup slack 0.066 ns, hold 0.157 ns,
no routing violation (flow, CI). The kit has no Liberty below 1.08 V, so at 0.9 V only the
macro's transistor benches cover the control. The flow's netlist carries port and clock-tree
buffers that the simulated transistor netlist of the control does not have.

**Behavioural model.** rtl/dactyl.sv is the macro as a user sees it, for system simulation: the
control RTL inside behavioural models of the decoder, array, write drivers and senses, with this
datasheet's setup, hold and access; its access (T_ACCESS) is the datasheet's, for that load (one
sg13g2_inv_1 and no wire on each Q). A pin that moves inside its setup or hold window makes that
input unknown for the access, and so the words it touches and Q; so does any internal ordering
broken (an address or data latch moving, WDEN letting go or precharge turning on under a live word
line).

### Access against supply

CLK rise to Q 50%, ns, at -40 C / 85 C, with one sg13g2_inv_1 and no wire on each Q; a heavier
load on Q adds to the access. On the extracted array (one `signoff sim
signoff/dactyl.toml access --at vdd=0.9,1.08,1.2,1.32` run on commit 2fbe83d, the CI's circuits;
at 0.9 V the same figures as CI). The period is 20 ns below 1.08 V and 10 ns from 1.08 V.

| corner | 0.9 V | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|---|
| tt | 2.27 / 2.00 | 1.30 / 1.29 | 1.02 / 1.04 | 0.82 / 0.89 |
| ss | 3.03 / 2.67 | 1.63 / 1.61 | 1.22 / 1.29 | 0.98 / 1.06 |
| ff | 1.67 / 1.52 | 1.03 / 1.06 | 0.83 / 0.86 | 0.69 / 0.74 |
| sf | 2.27 / 2.01 | 1.29 / 1.29 | 1.01 / 1.03 | 0.81 / 0.87 |
| fs | 2.26 / 2.01 | 1.30 / 1.32 | 1.00 / 1.05 | 0.82 / 0.90 |

![Access against supply at each corner](plots/access_supply.png)

**Clock high time.** A read's Q stays right with CLK held high for 2 us at fs (0.9 V, 85 C) and ff
(1.32 V, 85 C), the corners where 15 unselected cells leak most (row column_keeper, CI): a keeper on
each read bit-line holds it. A write held with CLK high for long has not been run, so this datasheet
gives no lowest clock rate: the high phase is characterised at 5 ns (10 ns period) and 10 ns (20 ns
period) only.

## Q during a read

Each output moves at most once a read. A sense's output stage is a clocked inverter from its
skewed inverter's output SO, enabled by two lines from the replica read column beside column 15:
QLE, which lets a read of 0 pull Q low as soon as SO has risen, and QLEN, one gate later, which
lets a read of 1 lift Q. The replica (four read stacks on a bit-line with a column's load and a
delay capacitor, a copy of the sense's front end, a NAND2 with RCLK) lowers QLEN only once a cell
at the read's 1e-9 point has tripped its sense; RCLK falling closes the stages, and a hold latch
keeps Q through idle and write cycles. A read of the same value as the last leaves Q still; no
output pulses.

| figure | value | condition | run, from |
|---|---|---|---|
| most transitions of one output in one read | 1 | every corner at -40 and 85 C, 0.9 V: the access bench's reads (0 after 1, 0 after 0, 1 after 0) | access, CI, extracted |
| the same over the lanes bench's eight reads (0 after 0 among them) | 1; the highest level an output reading 0 after a 0 reached: 0.022 VDD; every output at its value from 1.04 ns after CLK | tt, 1.2 V | lanes, CI, extracted |
| read failure rate at the enable: a read of 0 whose SO has not risen when QLEN falls | 2.16e-10 [1.56, 2.77]e-10 a bit at ss; 1.49e-13 at sf; 2.65e-34 at fs | 0.9 V, the corners' temperatures | read_sae, CI, model fitted to the column's transistors and checked at x* |

CLK rise to the output enable QLEN's fall (the deadline by which a read's sense must have tripped),
ns, at -40 C / 85 C, from the same run; Q follows it by 0.03 to 0.12 ns. Every output moved at most
once in every read of that run (all 40 runs), and no Q moved earlier than 0.69 ns after CLK (ff,
1.32 V, -40 C).

| corner | 0.9 V | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|---|
| tt | 2.16 / 1.92 | 1.24 / 1.25 | 0.97 / 1.00 | 0.78 / 0.85 |
| ss | 2.91 / 2.55 | 1.54 / 1.54 | 1.17 / 1.23 | 0.93 / 1.02 |
| ff | 1.60 / 1.46 | 1.01 / 1.01 | 0.79 / 0.83 | 0.66 / 0.71 |
| sf | 2.20 / 1.94 | 1.23 / 1.24 | 0.97 / 1.00 | 0.78 / 0.84 |
| fs | 2.14 / 1.92 | 1.26 / 1.26 | 0.97 / 1.01 | 0.78 / 0.86 |

## Retention (SLP)

SLP = 1 holds every word line (write, read and the dummy row's) at VSS through a clamp whose gate
is SLP buffered on VDDA, and lets the write bit-lines float, so nothing on VDD is needed to keep
the words: in retention VDD may be switched off and VDDA lowered to V_ret. Q is not driven while
VDD is off; the user's isolation holds it, and holds the inputs low. SLP is on VDDA's domain: its
driver may sit on the user's always-on supply at the operating voltage while VDDA is at V_ret.

| step | what the pins do |
|---|---|
| entry | after the last access, one cycle of CE = 0 (or CLK held low for a period); SLP rises while CLK is low, at least one minimum period after the last access's CLK rise; then VDD may fall to 0 and VDDA to V_ret |
| retention | CLK held low, no access; A, D, CE, WE and RST_N are not sampled |
| exit | VDDA back in the operating range; VDD up with CLK still low; RST_N low over one CLK low phase and its rising edge (the exit's reset); SLP falls while CLK is low |
| first access | its CLK rise at least t_wake after SLP falls; Q is defined again from the first read |

| parameter | value | note |
|---|---|---|
| SLP rising to VDD falling | at least 10 ns | the clamps' gate SLPC is at 90% of VDDA 1.0 (ff) to 2.8 ns (ss) after SLP's 50% (retention, every corner, extracted array, CI) |
| ramps | VDD to 0 and VDDA to V_ret over 1 us each, back over 200 ns each | as the retention bench runs them; VDD falls first and rises last |
| t_wake: SLP falling to the first access's CLK rise | at least 40 ns | two cycles at the 0.9 V period, both supply ranges; the retention bench's first access comes 25 ns after SLP falls at 0.9 V and 12.5 ns at 1.2 and 1.32 V, and reads right at every corner (CI); SLPC is below 10% 1.2 to 3.4 ns after SLP's 50% |
| V_ret: lowest VDDA in retention | 0.29 V | the worst of the five corners (sf); tt 0.20, ss 0.24, ff 0.21, fs 0.26 V: the lowest VDDA on a 10 mV grid at which the hold failure rate of the cell model, checked on transistors at each lobe's most likely failure point, is below 1e-9 a bit with its whole interval (v_ret, model, CI) |
| VDDA in retention | 0.34 V (V_ret + 50 mV) to 1.32 V | 256 cells kept and three reads, a write and its read right after exit at every corner with VDDA at 0.34 V and a 40 us hold (retention_ok, extracted array, CI) |
| retention current, VDD off, VDDA = 0.34 V | 9.61 pA a bit (2.46 nA the macro) | tt, 27 C; over the hold's last quarter, still rising 1.8% across it; VDD's pin takes 0.31 nA back (retention_current_tt, at most 10; extracted array, CI); 8.23 pA a bit before RA went from 0.35 to 0.50 um |
| retention current, VDD off, VDDA = 1.32 V | 2.05 nA a bit | ff, 85 C (retention_current_ff, at most 2.5; extracted array, CI); at ff with VDDA at 0.34 V, 1.07 nA a bit; fs, 85 C, 0.34 V: 0.27 nA a bit |

If VDD stays on through retention, the exit needs no reset: SLP falls while CLK is low and the
first access follows t_wake later. The words are lost if VDDA goes off, or if VDD goes off while
SLP is low (the word lines are then not held).

**In the behavioural model.** The model (rtl/dactyl.sv) has the pin SLP and, under the define
USE_POWER_PINS, the supplies VDDA, VDD and VSS as ports holding 1 (on) or 0 (off); without the
define they are taken as on, and a VDDA at V_ret is 1 too. It keeps the words while VDDA is on and
makes them all unknown when VDDA goes off, or VDD goes off while SLP is low; Q is unknown while VDD
is off and until the first read after it. An access (CLK rising with CE and RST_N not low) while SLP
is not low, with a supply off, after VDD was off and before the exit's reset, or sooner than
t_wake after SLP fell makes its word and Q unknown and counts as a pin violation; so does SLP
moving while CLK is high or within a minimum period of an access's CLK rise.

The logic bench's random traffic ends with a retention sequence, on the control's RTL and its
synthesised netlist at both supply ranges: every word written, entry, VDD off for 1 us with VDDA
on and the other pins unknown, the exit's reset with CE unknown, SLP falling, the first read at
exactly t_wake, every word read back (128 checks of Q over the four runs, none failed, no pin
violation). The model's check bench runs 71 retention cases at each supply range: a full
retention cycle keeps every word; an access in retention, one 1 ps before t_wake and one after VDD
came back without the exit's reset leave their word and Q unknown and count one violation; VDD
off with SLP low, or VDDA off, loses the words (logic,
CI).

**On transistors.** The bench `retention` runs the whole macro with the extracted array through the
sequence above: the 256 storage pairs preloaded with seeded words, one idle cycle, SLP up, VDD and
then VDDA down, a 40 us hold at 0.34 V, VDDA and then VDD back, the exit's reset, SLP down, two idle
cycles, then reads of words 15, 0 and 9, a write and its read. Every storage node is compared with
its preload at the end of the hold, before the first access and at the end. While VDD is off no
device drives a VDD node above it: over the hold SO stays within 0.8 mV and PCHB at or below VSS
(3.5 mV at ff with VDDA at 1.32 V); while VDDA rises with VDD still off, PCHB is coupled to at most
274 mV (tt) for the 200 ns of the rise.

## Figures

All at 0.9 V unless named. CI: this landing's `.ci/run` (README, Results).

| figure | value | condition | run, from |
|---|---|---|---|
| access, CLK rise to Q 50% | at most 3.03 ns | worst of five corners at -40 and 85 C (ss, -40 C); one sg13g2_inv_1 and no wire on each Q | access, CI, extracted |
| access | 2.27 ns / 2.00 ns | tt, -40 C / 85 C | access, CI, extracted |
| access | 3.03 / 2.67, 1.67 / 1.52, 2.27 / 2.01, 2.26 / 2.01 ns | ss, ff, sf, fs at -40 / 85 C | access, CI, extracted |
| read word line to Q, one column | 1.61 ns; mean + 3 sigma 1.68 ns over 16 mismatch samples (the replica column's devices drawn too) | ss, -40 C | column, CI, schematic |
| write: word line to the cell's flip | 0.28 ns (mean + 3 sigma 0.34) in a 9.6 ns word-line pulse | ss, -40 C, 30 mismatch samples | write, CI, schematic |
| read energy | 2.58 pJ a read (mean of 10; largest 2.72): over the specification's 2.5 | 1.2 V, tt, 27 C, the checkerboard's traffic, all 16 D pins moving in every read | energy, CI, extracted |
| write energy | 1.85 pJ a write (mean of 10) | 1.2 V, tt, 27 C, the checkerboard's ten writes, D still through eight of them; D pins that move in a cycle add to its energy | energy, CI, extracted |
| idle cycle (CE = 0), CLK running | 0.64 pJ a cycle | 1.2 V, tt, 27 C | energy, CI, extracted |
| leakage, the array alone | 2.13 nA a bit (0.039 at tt, 0.0006 at ss) | 1.32 V, ff, 85 C, worse of all 0s and all 1s | array_leak, CI, extracted array |
| leakage on VDDA (array, precharge and restore, senses' and replica's front ends, SLP's buffer) | 2.94 nA a bit | 1.32 V, ff, 85 C, worse of all 0s and all 1s | leakage, CI, extracted |
| standby of the whole macro, (VDDA + VDD) / 256 | 6.36 nA a bit (1627 nA): VDDA 753 nA, VDD 874 nA | 1.32 V, ff, 85 C, CLK stopped low, 150 ns after the last edge | leakage, CI, extracted |
| retention (SLP = 1, VDD off) | 9.61 pA a bit at VDDA 0.34 V, tt, 27 C; 2.05 nA a bit at VDDA 1.32 V, ff, 85 C | see Retention (SLP) | retention, CI, extracted |
| hold margin | 388.5 mV (mean 407.1, sigma 6.1 over 100 mismatch samples, mean - 3 sigma) | ss, -40 C | hold, CI, schematic |
| read held with CLK high | RBL at 0.999 VDD after 2 us | 0.9 V fs and 1.32 V ff, 85 C | column_keep, CI, schematic |
| setup and hold that the pins saw | 0.96 ns and 0.43 ns (1.2 V, tt); 1.97 ns and 0.42 ns (ss) | the checkerboard's stimulus | checkerboard, CI, extracted |
| VDDA - VDD of +50 and -50 mV | reads right; one column's VDDA idle current 37 to 40 nA at ff (38.7 with none) | every corner | column, CI, schematic |

The standby is over the specification's 5 nA a bit, which binds the array's row (met); the project
holds the whole macro to it too, and that row is open (README, Open items). So is the read energy
(README, Open items): the replica column and the output enables add about 0.46 pJ a read. A user that idles long
puts the macro in retention (SLP), where it keeps its words on picoamperes.

![The hold butterfly at ss, 0.9 V, -40 C, with each lobe's largest square](plots/butterfly_ss.png)

## Failure rates

From the Python cell model (model/cell.py), fitted afresh by each bench to the bitcell's
transistors at the row's corner, and the Gibbs-sampling estimator (model/estimator.py: starts from a
linear model and random rays, one chain a mode in spherical coordinates, then importance sampling
from a mixture over the modes). Each device's local shift is in units of its sigma, the threshold
equivalent of the kit's four mismatch terms. The intervals are 95%. "Evaluations" counts model
evaluations: the Gibbs estimator's two stages, and what plain Monte Carlo (from the binomial) and
minimum-norm importance sampling (run on the same model and seed, from a start of its own) need for
the same interval; ESS is the second stage's effective sample size. These are model figures, not
transistor runs; the model's read current agrees with the transistors within 6.6% at every
held-out point, out to the 2 uA point and the points turned 20 and 40 degrees from it (model, CI).
Each rate's model is run on transistors at the estimator's most likely failure point x* (of each
lobe, for hold) and refitted along x* until the two failure boundaries lie within 0.05 sigma there
(the rows allow 0.1); the distance is printed beside each rate (design notes, The model checked at
its own failure points).

| figure | value | condition | evaluations: Gibbs (stage 1 + 2) / Monte Carlo / min-norm IS; ESS, modes | run, from |
|---|---|---|---|---|
| read current below 20.18 uA (the model's 1e-3 threshold) | 1.061e-3 [1.014, 1.107]e-3; brute force 1.065e-3 [1.002, 1.131]e-3 over 10^6 draws; the model 0.034 sigma from the transistors at x* | ss, 0.9 V, -40 C | 2,584 + 4,000 / 1.9e6 / 8,030; ESS 1,342, 2 modes | rare, CI, model checked on transistors |
| read current below 4.75 uA, the read current that just meets the 6 ns access | 2.79e-56 [2.64, 2.95]e-56, nearest failure 15.8 sigma out; the model 0.027 sigma from the transistors at x* (0.165 as first fitted, one refit) | ss, 0.9 V, -40 C | 2,614 + 4,000 / 4.7e58 / 25,563; ESS 989, 2 modes | rare_access, CI, model checked on transistors (the current from column runs) |
| hold: a lobe of the butterfly closed | 2.95e-173 [2.73, 3.17]e-173, nearest failure 28.1 sigma out; the model 0.050 sigma from the transistors at x* | ss, 0.8 V, -40 C | 10,624 + 8,000 / 2.4e175 / 105,728; ESS 885 and 607 (the lobes), 2 modes a lobe | rare_hold, CI, model checked on transistors |
| a read of 0 whose sense has not tripped when the output enable QLEN falls | 2.16e-10 [1.56, 2.77]e-10 a bit at ss (x* at 6.25 sigma), 1.49e-13 at sf, 2.65e-34 at fs; the timing model 0.011, 0.009 and 0.019 sigma from the transistors at x* | 0.9 V; ss and sf at -40 C, fs at 85 C | 19,883, 29,708 and 19,282 (Gibbs); ESS 48, 18 and 10 | read_sae, CI, a timing model of 27 devices fitted to 29 column runs a corner and checked on transistors |
| retention supply V_ret: the lowest VDDA (10 mV grid) with a hold rate below 1e-9 a bit | tt 0.20, ss 0.24, ff 0.21, sf 0.29, fs 0.26 V; at sf 1.58e-10 [1.53, 1.63]e-10 at 0.29 V, 1.94e-9 at 0.28 V | each corner at its own temperature | | v_ret, sim, model checked on transistors at each supply tried |

The rate at the access current was 7.79e-31 before the read model was refitted with rays where one
device is weaker and the other stronger (design notes, Cell model); the earlier estimator on the new
fit gives 1.76e-31 [1.70, 1.82]e-31 (a scratch run), so the change is the refit's, not the
estimator's. At ss the refitted model is within 1.8% of the transistors at every held-out point.
At the rate's own x* it read 0.8% high (0.081 sigma, model optimistic); refitted along x* it lies
0.011 sigma from the transistors there, and the rate is 3.93e-31.

The access current: the column bench's circuit (extracted bit-line loads, precharge, keeper,
sense, the replica column and the control from kit cells) reads a 0 from its far cell with that
cell's RD weakened in steps; 6 ns from CLK to Q is reached at 244 mV on RD's threshold, where one
cell's DC read current is 4.75 uA against 25.22 nominal (rare_access, CI, schematic column). With
the replica-timed output, a cell that slow lifts Q when QLEN falls and drops it once its sense
trips, so this current bounds the access, not a read that moves Q once (the rate at the enable,
above, holds that). That run carries the sense's dynamic trip (RBL at 0.18 VDD when the sense
output crosses half, against a static trip near 0.6) and the keeper's current against the weak
cell (design review R15). The column's nominal CLK to Q is 3.10 ns against the macro's 3.03 ns at
the same corner.

The hold rate rests on the model's lobes fitted out to +24 and -20 sigma a device; the nearest
failure lies inside that range (design notes, Cell model).

![Read current: the model's spread against 100 transistor samples at ss, and the model against transistors at held-out points at each corner](plots/iread_model.png)

![The estimator against brute force on the read-current model at ss](plots/rare_vs_brute.png)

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
