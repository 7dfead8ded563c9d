# dactyl design notes

Each design failure met while building the macro, with its cause and its fix. Figures are schematic
simulations (ngspice through `signoff sim`) unless a line says otherwise; the bench and corner are
named beside each.

## Bitcell

- **Leakage over budget (a one-cell scratch deck at ff 1.32 V 85 C, not kept; the leakage bench
  now holds the array).** The first cut (PD 0.40/0.15, RA and RD 0.50/0.13) leaked 3.38 nA a bit against the 2 nA budget. Cause: in this kit an off sg13_lv_nmos
  leaks more when longer (1.9, 2.7, 5.4 and 9.9 nA/um at L = 0.13, 0.15, 0.20 and 0.30 um: its
  threshold falls with length), and barely less when narrower than 0.3 um. Fix: every NMOS at
  L = 0.13 um, PD and PG 0.20 um, RA narrowed to 0.35 um and RD widened to 0.60 um to keep the read
  current at ss (20.5 uA against the 15 uA budget), and the pull-ups long (0.15/0.30 um: 0.71 nA to
  0.24 nA). 1.89 nA a bit after the fix.
- **The planned circuit fault "RD at twice its length" moves the read current the wrong way.** For
  the same cause, RD at L = 0.26 um gives 21.5 uA at ss, more than the nominal 20.45 uA (a one-cell
  scratch deck of the read current at ss, not kept), so it could never fail a goal of at least
  15 uA. With the cell model it is replaced by RD at half its width, which the model does see
  (Cell model, below).
- **ngspice control syntax.** `<` and `>` inside `let` and `if` are taken as redirection (use `lt`,
  `gt`), and a vector from `op` is gone once `dc` has run.

## Column (precharge, write driver, sense)

- **Sense trip too low (column, ss and fs).** A single short or long NMOS in the skewed inverter
  tripped at only 0.48 to 0.52 VDD at ss and fs: at 0.9 V the current ratio saturates, and a longer
  NMOS lowered the trip when cold. Fix: two short NMOS in series against a 1.5 um PMOS: 0.55 to
  0.63 VDD over the five corners.
- **Read 1 lost with CLK held high (second review, case 3).** Without a keeper, with the other 15
  cells of the column storing 0 and CLK held high, the floating RBL falls and Q drops to 0 after
  1.23 us at ff (1.32 V, 85 C) and 2.73 us at fs (0.9 V, 85 C) (column_keep, a scratch copy without
  the keeper). Fix: a 0.15/2 um PMOS keeper on RBL from VDD, gated by the sense output SO; it gives
  75 to 120 times the leakage of the 15 cells and costs about 0.1 ns of read delay at ss.
- **Keeper bench too slow.** With a 50 ps print step the 2 us run took 2 to 2.5 minutes a corner
  (ngspice caps its internal step at the print step); a 0.5 ns step gives the same figures in 14 s.
- **A cut last cycle.** The clock source started a fifth cycle that the stop time cut short and the
  post script broke on it; the deck now stops before that edge.

## Macro benches

- **Read energy inflated by the bench, not the macro (energy, tt).** With the checkerboard's
  stimulus, which drives every input to a distractor (complement address and data, WE inverted) in
  the low phase and back at the setup time, the read energy came to 2.48 pJ: each input toggles
  twice a cycle through the input latches, which are open in the low phase, and the predecoders.
  That stimulus exists to test the orderings (second review, case 2), not to model a user's traffic.
  Fix: the energy bench drives each input once a cycle, at the hold time after CLK rises, as the
  architecture's bench timing says: 1.86 pJ (energy, tt).
- **Macro benches slow (R9).** The checkerboard took about 137 s for 40 ns of simulated time with
  ngspice's default sparse solver; `.options klu` in the configuration's [spice] section gives the
  same waveforms in about 66 s (checkerboard, tt, first 40 ns).
- **ngspice `shell` and redirection.** A `shell` line in a .control block writes its redirection
  only when the whole command is in single quotes (`shell 'date +%s.%N > time0.txt'`); the
  checkerboard's time per cycle is read from those two files.
- **A planted decoder slip ended the scoring instead of failing it (checkerboard, fault
  al_bus_reversed, tt).** In the first whole `signoff run`, the fault's post script stopped with
  "cycle 2: no WWL or WDEN fall". Ordering (3) looked for the cycle's own write word line, which a
  reversed AL bus never raises, so function_tt had no value and the fault was not counted as
  caught. Fix: ordering (3) is taken on the write word lines that did rise, and a write that raises
  none is left to bits_ok. Re-run on the fault's waveform, the post script scores 32 of 160 bits.
- **Whole sign-off over the CI budget (R9).** The first whole `signoff run` took 37 min on 8 cores:
  26 min for the rows and 11 min for the planted faults, because the decoder slip runs the
  checkerboard again at tt, alone. The leakage bench also ran past its 10 minutes. Causes:
  - The leakage deck's operating point, with 1,024 storage nets set by .ic, took minutes of gmin
    stepping. A one-macro copy spent 44 s in the operating point against 3 s for 2 ns of
    transient.
  - The checkerboard read each pattern in 8 reads, 3 of them spacers.

  Fixes:
  - The leakage and access benches start their transients from their preloads (`uic`). Access at
    tt moved by at most 7 ps, and leakage takes 1.8 min.
  - The checkerboard writes each second-pattern word just after that word's first-pattern read, so
    reads alternate in data without spacers: 23 cycles instead of 28, and every read still changes
    all 16 outputs.

  Tried and dropped:
  - A 300 or 500 ps print step (ngspice's largest step): "timestep too small" at the first CLK edge
    at tt.
  - A 200 ps step: 10% fewer iterations.
  - Gear integration on the checkerboard: 20% more iterations.

  Most of the time goes into loading the matrix, that is, evaluating the PSP devices: 117 s of
  138 s in a 60 ns checkerboard run at tt (`rusage`).

  After these fixes, a first clean-clone CI run took 28.0 min. A second, on the same benches, took
  31.0 min, with most runs 10 to 25% slower. The rows took 21.5 min of it. The row decoder's bench was the last
  to finish: 12.7 min, for 11,066 equations against the whole macro's 12,381, because its load was
  the whole 256-cell array. Fix: each row's 16 cells are now one dactyl_bitcell with m=16. With
  the bit-lines held, they are the same circuit. Against 16 separate instances, the 50% delay
  through 2 kohm was the same to 1 fs, and the bench's figures moved by at most 1.6 ps. The bench
  now takes 4.1 min alone. The 1.08 V checkerboard moved to the first of the project's rows, so that
  it starts earlier.
  The next clean-clone CI run took 26.7 min: 17.0 min for the rows, 8.5 min for the faults.
- **The idle supply current rings under trapezoidal integration (leakage, ff).** The sampled VDDA
  current of an idle macro swung from point to point: one sample read 1.74 uA, while the 5 ns mean
  around it was 0.56 uA. This is the trapezoidal rule on capacitance tied to an ideal source. The
  5 ns mean gave 2.09 nA a bit from an operating-point start and 2.19 nA from a `uic` start. Fix:
  Gear integration in the leakage deck. The current then decays smoothly, and VDDA falls from 2.23
  to 2.17 nA a bit over the last 14 ns. The periphery's VDD current is still falling at the end of
  the run, by 7% in 12 ns, so the datasheet gives it as an upper figure.

## Repairs of the first cut (design review R10 to R19)

Runs named `sim` are one `signoff sim signoff/dactyl.toml BENCH --corner C` on the schematic, before
the macro took the extracted array unless a line says so.

- **Ordering (7) had 26 ps at ff (checkerboard, ff, sim).** With PCHB = CLK or DWL or WDEN and a
  1 um WDEN NMOS in OPN's NOR3, restore turned on 26 ps after WDEN passed 10%. Cause: OPN starts
  to rise as soon as that NMOS weakens, near its threshold, while WDEN's slow tail is still above
  10%. Tried: the NMOS at 2 um, 31 ps. Fix: OPN's PMOS stack from 3 to 2 um (a slower rise; restore
  has nanoseconds to spare in the low phase) and WDEN's last NMOS from 1.5 to 3 um (a short tail):
  78 ps (checkerboard, ff, sim) and 82 ps on the decoder alone (ordering, ff, sim).
- **The leakage window came too early (leakage, ff, sim).** The bench took its window 10 to 15 ns
  after the last clock edge. There the decoder drew 421 nA, against 288 nA in an operating point of
  the decoder alone (a scratch deck, not kept). Cause: stacks of off devices and the header rails
  settle over tens of nanoseconds. Fix: the macro idles 150 ns before the window, with the step
  allowed to grow to 1 ns; the run also got shorter (59 s against 1.8 min).
- **The whole macro's standby is over 5 nA a bit (R10; leakage, ff 1.32 V 85 C, sim).** The
  leakage bench now prints every block's supply from a split-supply copy of the macro
  (dactyl_macro_split, typed from the same body). Before any change, in the old window: array
  219 nA, precharge 337, senses' front ends 98 (on VDDA), control 468, decoder 682, senses' latches
  135, write drivers 15; 7.63 nA a bit. Three recorded attempts:
  1. A header on the word-line drivers: the 16 output PMOS of each word-line kind (and the dummy's)
     take their source from a rail fed by one 6 um PMOS on the row enable (WENB, RENB, DEN), two
     gates before the driver turns on. Decoder 682 to 421 nA, 6.61 nA a bit in the old window;
     5.97 nA a bit in the settled one (decoder 305 nA). Kept. With attempt 3, access at ss, -40 C
     went from 2.66 to 2.89 ns (access, ss, sim), within 6 ns.
  2. The sense front end's PMOS as two 3 um devices in series (a stack): the front ends from 98 to
     50 nA, 5.78 nA a bit, but RWL to Q at ss from 1.30 to 1.63 ns against the 1.7 ns budget
     (column, ss, sim). Not kept.
  3. The word-line drivers' first NMOS from 0.6 to 0.3 um and the sense's Q driver from 0.8/0.4 to
     0.5/0.25 um, each off in every idle row or column: decoder 288 nA, senses' latches 116 nA,
     5.83 nA a bit; RWL to Q at ss 1.31 ns (column, ss, sim). Kept.

  Then the read at ss needed the senses' Q drivers back (next item): with them and the wider
  transmission gate the whole macro idles at 6.01 nA a bit (leakage, ff, sim, extracted array).

  Analysis: one sg13g2_dlhq_1 draws 17 nA idle at ff, 1.32 V, 85 C (operating point of the kit
  cell alone, a scratch deck), so the control's 22 input latches take 374 nA, and the array with
  its precharge 530 nA: 3.53 nA a bit before any other block. The rest of the periphery would have
  to fit in 376 nA and draws 636 nA. The row standby_macro stays in signoff/pending at 6.01 nA a
  bit, its best figure 5.83. What could close it: power-gating the decoder's static gates and the
  senses' latches in idle, or a control with fewer or lower-leakage latches than the kit's.
- **The read under mismatch reached its budget on the extracted bit-line (column, ss, CI).** With
  the extracted RBL (11.8 fF of wire against 9 fF estimated) RWL to Q at ss went from 1.31 to
  1.44 ns, and its mean + 3 sigma over 16 samples to 1.698 ns against 1.7 (read_delay_3sigma,
  met by 2 ps). Cause: at ss, -40 C the skewed inverter's PMOS turns on only once RBL is near half
  of VDD (its threshold is about half of 0.9 V; design review R15), so SO rises late and slowly,
  and the transmission gate (0.3 um) and the narrowed Q driver (attempt 3 above) added to it.
  Tried on scratch copies (column, ss, sim): a third series NMOS in the skewed inverter, 1.449 ns
  (slower); the Q driver back at 0.8/0.4 um, 1.429; the PMOS at 2 um, 1.431; both, 1.420; the
  transmission gate at 0.6 um with the Q driver back, 1.380; that and the PMOS at 2 um, 1.367.
  Fix: the transmission gate at 0.6 um and the Q driver at 0.8/0.4 um: 1.38 ns, mean + 3 sigma
  1.627 ns (column, ss and fs, 16 samples, sim), at 23 nA more idle current.
- **The row decoder's bench stopped on its own loads (rowdec, every corner).** The word-line loads
  typed from the cell (benches/wl_loads.inc, which replaced the m=16 bitcell instances, R17) name
  their storage nets wlq and wlqb, while the stimulus generator still set v(q) and v(qb) by .ic:
  ngspice stopped with an .ic syntax error. The crossings' typical reference run showed it. Fix:
  the generator writes the new names.
- **A planted fault stopped applying (first clean-clone CI of this work).** The lane swap's patch
  was made against cells/gen_macro.py before its wire loads were split (wire_array); its context
  no longer matched, patch refused it, and signoff reported an error for that fault instead of a
  catch, which failed the run. Fix: the patch renewed against the generator as it is, and a test
  (tests/test_faults.py) that every planted bug still applies to the tree and says in its first
  line what it is.
- **A deck cannot name a listed cell's inner subcircuit (write, ss, sim).** dactyl_rowdec_drv was
  an unknown subcircuit: signoff supplies only the listed cells that a deck names. Fix: the write
  deck includes cells/dactyl_rowdec.sp, whose listed dactyl_rowdec signoff then drops, keeping the
  inner subcircuits. When the driver took its header rail (VH), the write deck ties VH to VDD.
- **The ordering bench was too slow for mismatch (ordering, ss and ff, sim).** With LOPEN loaded by
  16 spare kit latches, as the row decoder's bench does it, a run took 24.7 s at ss and 22.2 s at
  ff, 19 of 22 s in the PSP devices. Fix: the word-line loads as the kit's devices with m=16 (whose
  mismatch the kit scales as 16 devices'), and the spare latches as their gate input stage: 17.3 s
  at ss and 14.2 s at ff.
- **Ordering margins depend on the time step (ordering, ss and ff, sim).** Against a 10 ps step
  with reltol=1e-4, a 400 ps step read margins up to 90 ps low, Gear integration read orderings (2)
  and (7) up to 64 ps low, and the 100 ps step used reads 4 to 33 ps low, never high. Cause: a 90%
  crossing is interpolated across a long step at the bend. Kept: the 100 ps step, whose error is
  on the safe side, as its deck says.

## Drawn array (layout/dactyl_array.tcl)

Failures met while drawing, each found by Magic's DRC, the kit's KLayout deck through `signoff run
signoff/dactyl_array.toml`, or LVS:

1. *Gat.d and Cnt.e at RA (first bit cell, Magic DRC).* RA's diffusion reached under its own poly pad
   (0.06 um from it, rule 0.07) and contact (0.13, rule 0.14). Fix: the read stack lowered 0.05 um.
2. *Act.c at RD's drain.* The stack's middle narrowed from RD's 0.60 um to RA's 0.35 um only 0.07 um
   past RD's gate; the kit wants 0.23 um of full-width diffusion beyond a gate. Fix: the middle
   stays 0.60 um wide for 0.23 um and RA's gate moves 0.52 um from RD's. The cell grew from 5.54 to
   5.64 um wide.
3. *NW.e and Cnt.b in the tie column.* The N-well tie stood 0.15 um inside the well's end (rule
   0.24) and mirrored rows' tie contacts 0.14 um apart (rule 0.18). Fix: ties 0.24 um in from the
   sides, contacts 0.19 um from the cell edge.
4. *LVS: "port VDD lacks 448 sg13_lv_pmos".* Each row pair's VDD rail and well was a net of its own.
   Fix: VSS and VDD straps on Metal2 in every tie column, with a via to every rail; the tie column
   grew from 0.80 to 1.00 um.
5. *pSD.k (implant area at least 0.25 um2).* The substrate ties at the array's top and bottom edges,
   not merged with a mirrored row's, had too small an implant. Fix: ties 0.70 x 0.34 um.
6. *M1.c1.* The Metal1 patch ended at a tie contact's edge with no end cap. Fix: patch widened.
7. *Implant outside the cell.* Magic draws pSD 0.03 um beyond a tie, so edge ties grew the array's
   box (3419.1 against 3413.4 um2 drawn). Fix: the substrate tie 0.105 um inside the edge.
8. *The array_leak deck's `let vtop = {vdd}`.* Braces are not substituted in .control; the run
   errored and signoff voided it. Fix: the supply read from a saved node.
9. *array_leak at ss, -40 C.* ngspice's default solver had not found the idle array's operating
   point after 17 minutes. Fix: KLU in the array's configuration; operating point and 5 ns of
   transient then took 3.7 s.

**Extracted line capacitance against the first cut's estimates** (`signoff extract
signoff/dactyl_array.toml dactyl_array`, Magic, capacitance only; each figure is every capacitor on
the line, coupling included):

| line | extracted | estimate | ratio |
|---|---|---|---|
| WBL | 10.68 to 10.88 fF (mean 10.84) | 8.96 fF | 1.21 |
| WBLB | 8.77 fF | 8.96 fF | 0.98 |
| RBL | 11.65 to 11.85 fF (mean 11.80) | 8.96 fF | 1.32 |
| WWL | 28.08 to 28.45 fF (mean 28.40) | 14.08 fF | 2.02 |
| RWL | 24.39 to 24.47 fF (mean 24.46) | 14.08 fF | 1.74 |

The estimates took a 2.8 um row pitch and a 4.4 um cell; the drawn cell is 2.24 um tall and 5.64 um
wide, with five 1.00 um tie columns (95.24 um word lines), and a word line picks up poly pads, via
pads and 58 Metal2 crossings. The largest couplings: each RBL to the next column's WBL (4.6 fF,
Metal2 lines 0.40 um apart) and the WBL beside a tie column to its VDD strap (4.7 fF). RBL stays
well under the 25 fF of the access budget. Consequences: the dummy word line's wire load went from
1.25 x 14 fF to 1.25 x 28.4 fF (35.5 fF), so that it stays 25% above a real WWL (R13); the block
benches (column, column_keep, rowdec, write, ordering) take the extracted line capacitance in place
of the estimates; the macro's own estimates on the array's lines are off (wire_array = 0).

**Figures with the estimates against the extracted array.** Access at ss, 0.9 V, with the
schematic array and the first cut's estimated line loads (`signoff sim signoff/dactyl.toml access
--corner ss --schematic --at wire_array=1`, on this landing's circuits): 2.881 ns at -40 C and
2.451 ns at 85 C. With the extracted array (CI): 3.103 and 2.634 ns, 0.22 and 0.18 ns longer,
the extracted lines carrying more capacitance (word lines twice the estimate, bit-lines up to 1.3
times). One column's RWL to Q at ss, the extracted RBL against the estimated one: 1.44 against
1.31 ns before the sense's last resize (column, ss, sim).

**The project's rule script against the kit's deck** (scratch runs of the kit's run_drc.py on the
rule script's test cases, not kept). They agree on every compliant case, on N+ wholly beyond 20 um,
on wide lines against narrow ones, and on the real array (nothing found). The script is stricter in
three ways, each as the specification words the rule: the kit passes an N+ area when any part of it
is within 20 um of a tie, the script wants every part; the kit grows ties in eight-sided steps that
reach up to about 8% past 20 um off the axes, the script measures straight-line distance; and the
kit's wide-metal checks found nothing between two lines that are both wide, which the script flags.

## Cell model (model/cell.py, model/fit.py; bench model)

Figures from `signoff sim signoff/dactyl.toml model --corner X`, on the schematic bitcell (the model
bench lists dactyl_bitcell alone), one corner at a time, each run fitting afresh.

- **The architecture's read form missed the fast corner's far tail by 16%.** With
  I = 1/(1/I_RD + 1/I_RA) and each I_k a function of its own shift alone, the least-squares fit
  on ln I over RD alone, RA alone, both together and two mixed directions (from -4 sigma down to
  about 1 uA) held every point at ss, sf and fs within 7%, but at ff (1.32 V, 85 C) it left RD
  alone 40 to 44 sigma out 12 to 16% low and RD and RA together 38 to 40 sigma out 5 to 12%
  high; the failure point at the far threshold (2 uA) lies on RD alone there, and the model read
  15.9% low (tt: 5.1%). Several starts found the same fit; a sharper or softer combination
  (a generalised mean, fitted exponent 0.87), an EKV stack solved for the middle node, and a
  mobility-degradation factor on each device left the same pattern (worst 19 to 29%). Cause:
  the two devices do not act alone. A weak RA leaves the middle node low, so RD works at a low
  drain voltage with little drain-induced threshold lowering; a weak RD alone lets the middle node
  rise and RD gains it back. Fix: RD's shift carries a share of RA's,
  u_RD = s_RD x_RD + eta s_RA x_RA (one more parameter, fitted), and the sweep in steps of 1.5
  sigma out to 70 sigma (it had jumped from 40 to 44 sigma). The fit's worst point at ff went from
  19.3% to 5.7% (rms 2.8 to 2.0%), the far error from 15.9% to 4.3% (eta alone: 6.4%), tt's from
  5.1% to 4.1%.
- **The threshold equivalent.** Each device's sigma comes from its current's sensitivity to the
  kit's four terms (delvto, factuo, w, l; sg13g2_moslv_mismatch.lib), measured by `alter` at the
  corner (benches/model_sens.sp, central differences, one kit sigma each way). At ss: RD
  (0.60/0.13 um) 14.65 mV against delvto's own 13.96 mV (factuo adds 3.70 mV, w 1.74, l 1.68);
  RA (0.35/0.13) 18.71 against 18.28 mV. The hold devices, at the butterfly's trip point (both
  nodes at VDD/2, subthreshold when cold), are nearly delvto alone: PU 10.41 against 10.37 mV.
- **Held-out points (model_iread, at most 10%)**, each (model - transistor) / transistor: the
  nominal point, RD and RA together at +3 and -3 sigma, the most likely failure point of the
  model's 1e-3 threshold (0.1% quantile of 10^6 model draws, seed 20261225), the most likely
  failure point at the far threshold 2 uA (the fit reaches about 1 uA), and each failure point
  turned about the origin (next note); the fit as it now stands (`signoff sim signoff/dactyl.toml
  model --corner X --out build/r23b/X`, schematic bitcell, model):

  | corner | nominal | +3 sigma | -3 sigma | 1e-3 point (beta) | 2 uA point (beta) | worst of 13 | I_nom (model) | 1e-3 threshold |
  |---|---|---|---|---|---|---|---|---|
  | tt 1.2 V 27 C | 0.43% | -0.45% | 1.52% | 0.09% (3.09) | -2.72% (35.0) | 3.15% | 90.76 uA | 79.71 uA |
  | ss 0.9 V -40 C | 0.09% | 0.12% | 0.37% | 0.81% (3.10) | 0.20% (15.1) | 1.84% | 20.47 uA | 15.55 uA |
  | ff 1.32 V 85 C | 0.51% | -0.29% | 1.41% | 0.09% (3.09) | -0.37% (43.8) | 6.62% | 132.26 uA | 119.58 uA |
  | sf 0.9 V -40 C | 0.13% | 0.24% | 0.18% | 0.90% (3.10) | -0.04% (16.8) | 1.75% | 24.30 uA | 18.86 uA |
  | fs 0.9 V 85 C | 0.16% | -0.13% | 0.65% | 0.44% (3.09) | -0.60% (24.2) | 1.69% | 37.37 uA | 31.10 uA |

  The bench takes 10 to 16 s a corner on one core (five ngspice sessions: sensitivities, read
  sweep, 120 butterflies, leakage sweep, held-out points). Its parameters are left in the run
  folder as model_params.json, the held-out points as model_check.csv.
- **Off the fit's rays the model missed ff's far tail by 10.1%.** The five points above lay 0.1
  to 1.7 sigma from a fit point, on or beside the fit's rays. Eight more held-out points
  (model_check, same session) take each failure point turned about the origin, at its own
  radius, by +20, -20, +40 and -40 degrees (counter-clockwise in (x_RD, x_RA), from RD toward RA),
  and model_iread is the worst of all 13. With the fit of the first note (five rays, coupling
  linear in RA's shift), each (model - transistor) / transistor, with the turned 2 uA points'
  distance to the nearest fit point in sigma (`signoff sim signoff/dactyl.toml model --corner X
  --out build/r23/X`, schematic bitcell, model):

  | corner | 2 uA +20 | 2 uA -20 | 2 uA +40 | 2 uA -40 | 1e-3 +20 | 1e-3 -20 | 1e-3 +40 | 1e-3 -40 | worst of 13 |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | -3.89% (11.9) | -1.53% (4.0) | -1.16% (22.4) | 3.35% (3.0) | -0.49% | -0.29% | -0.51% | -0.13% | 4.12% |
  | ss | -3.45% (5.0) | -0.30% (1.6) | -3.67% (9.6) | 1.48% (1.3) | 0.09% | 0.13% | 0.00% | 0.01% | 3.67% |
  | ff | 1.21% (3.4) | -3.19% (13.4) | -5.62% (2.2) | 10.07% (26.8) | -0.41% | -0.19% | -0.42% | 0.00% | 10.07% |
  | sf | -3.53% (5.6) | -0.46% (1.9) | -3.61% (10.7) | 1.31% (1.4) | 0.02% | 0.12% | -0.13% | 0.03% | 3.61% |
  | fs | -2.96% (8.2) | -0.41% (2.7) | -2.45% (15.5) | 1.55% (2.0) | -0.17% | -0.13% | -0.23% | -0.14% | 2.96% |

  The turned 1e-3 points stayed 0.37 to 1.49 sigma from a fit point (off_ray_min_dist 0.367 to
  0.391): at 3.1 sigma the fit's five rays, in steps of 0.5 sigma, leave little room. At ff the
  2 uA point lies near RD alone (43.6, 1.6); turned by -40 degrees it comes to RD 34.5 sigma weaker
  with RA 26.8 sigma stronger, where the fit had no point (it took RA no stronger than -4 sigma),
  and the model read 23.68 uA against the transistors' 21.51 uA: model_iread missed at ff (10.07%
  against at most 10%; a second run gave the same figures). Elsewhere the 2 uA point lies on RA
  alone, and the same turn kept within 3.4%. Cause: every fit ray lay where both devices are
  weaker, so eta, RD's share of RA's shift, was fitted only where RA is weaker and carried
  straight on where RA is far stronger. There the middle node stops rising: on the transistors at
  ff with RD 40 sigma weaker it sits at 0.73 V with RA nominal, 1.27 V with RA 40 sigma stronger
  and 1.30 V (RBL at 1.32 V) at 60 sigma, and ln I, which falls 0.011 a sigma of RA about the
  nominal point, no longer moves past -40 sigma (a scratch sweep at ff, not kept), while the
  linear form kept making RD stronger. Three attempts follow; the third is kept.
- **Attempt 1, rays where one device is weaker and the other stronger (not kept alone).** Three
  more directions in READ_DIRS, (1, -0.5), (1, -1) and (-1, 0.5), on the same steps (413 fit
  points at ff against 243), the coupling still linear: model_iread held at every corner (worst
  tt 3.77%, ss 1.84, ff 6.93 (2 uA -20), sf 1.75, fs 2.03%; `--out build/r23b/try1/X`), but the
  fit's worst point at its own points went from 5.7 to 15.7% at ff (RD 47 sigma weaker with RA 47
  stronger, 0.8 uA) and from 5.8 to 12.6% at tt, fs 6.3 to 11.1%. Cause: one eta cannot serve
  both RA weaker, where RD takes a full share of RA's shift, and RA far stronger, where it takes
  none.
- **Attempt 2, a coupling that fades as RA gets stronger, on the old rays (not kept alone).**
  u_RD = s_RD x_RD + eta g(u_RA), g(u) = (2 / kappa) ln((1 + e^(kappa u)) / 2): g(u) = u at
  kappa = 0, and g's slope is 1 at the nominal point, toward 0 as RA gets far stronger (the middle
  node at RBL) and toward 2 as RA gets far weaker; kappa (0 to 50 /V) fitted with eta. On the five
  old rays the fit at ff has no point that tells kappa apart and takes kappa = 0: the same 10.07%
  (`--out build/r23b/try2/X`); at the other corners kappa 7 to 11 /V, set by the short negative
  steps, moved each corner's worst by at most 0.4 points.
- **Attempt 3, both (kept): the model now holds at every corner.** The three rays of attempt 1
  and the coupling of attempt 2, with the fit started from kappa 0.5 and 3 /V at each of the four
  device starts. Each turned point's error, with the turned 2 uA points' distance to the nearest
  fit point in sigma (fit_dist_far_*_sigma), then the fit at its own points (`signoff sim
  signoff/dactyl.toml model --corner X --out build/r23b/X`, schematic bitcell, model):

  | corner | 2 uA +20 | 2 uA -20 | 2 uA +40 | 2 uA -40 | 1e-3 +20 | 1e-3 -20 | 1e-3 +40 | 1e-3 -40 | worst of 13 | fit rms / max | eta, kappa |
  |---|---|---|---|---|---|---|---|---|---|---|---|
  | tt | -2.30% (11.9) | -0.30% (4.0) | 1.44% (13.9) | 3.15% (3.0) | 0.31% | -0.14% | 0.51% | -0.33% | 3.15% | 2.57 / 8.62% | 0.037, 1.68 /V |
  | ss | -0.67% (5.0) | 1.84% (1.6) | -0.59% (6.2) | 1.78% (1.2) | 1.05% | 0.37% | 1.12% | -0.21% | 1.84% | 2.13 / 8.18% | 0.029, 0 |
  | ff | 5.25% (3.6) | -2.94% (6.5) | -6.62% (2.4) | 1.43% (5.3) | 0.23% | -0.04% | 0.38% | -0.12% | 6.62% | 2.50 / 8.12% | 0.032, 1.74 /V |
  | sf | -0.87% (5.6) | 1.63% (1.9) | -0.43% (6.8) | 1.75% (1.3) | 1.12% | 0.46% | 1.15% | -0.11% | 1.75% | 2.22 / 9.33% | 0.033, 0 |
  | fs | -0.98% (8.2) | 1.09% (2.7) | 0.33% (9.8) | 1.69% (2.0) | 0.66% | 0.10% | 0.77% | -0.28% | 1.69% | 2.22 / 7.96% | 0.043, 1.20 /V |

  ff's -40 degree point (34.4, -27.0) now reads 1.43% high; ff's worst is the +40 degree point
  (32.6, 29.2), 6.62% low (5.62% before). The new rays stay at least 5.3 sigma from every turned
  2 uA point (ff's -40 degree point); the nearest distances, 1.2 to 2.0 sigma at ss, sf and fs,
  are to the old joint and (0.5, 1) rays, as before. The turned 1e-3 points now lie 0.22 to 0.28
  sigma from a fit point (off_ray_min_dist): the new rays' short steps fall around them. The
  price is spread over the fit: its rms at its own points went from 0.9 to 2.0% to 2.1 to 2.6% and its worst from 4.4 to 6.3% to 8.0 to
  9.3%, the largest misfits along (1, -1) at 11 to 26 sigma each way (model 7.4 to 8.6% high),
  along (1, 0.5) at 15 to 28 sigma (6.6 to 8.6% low) and at the rays' ends near 0.8 uA (up to
  9.3%), and the 1e-3 points at ss and sf read 0.8 to 0.9% high (0.1% before). At ss and sf the
  fit takes kappa = 0, the linear coupling. The same form fitted straight to transistor currents
  on a polar grid (every 5 degrees from -50 to 140, on the fit's steps: 954 points at ss, 1683 at
  ff; scratch fits, not kept) leaves about the same rms, 2.1 and 2.6%: what is left is the form
  of each device's current, not where the fit looks.
- **Spread against transistors (R7).** `signoff sim signoff/dactyl.toml iread --corner ss --samples
  100 -j 2` (benches/iread.sp, the kit's four mismatch terms on every device, signoff's fixed
  seeds), against the ss model from `signoff sim signoff/dactyl.toml model --corner ss` over
  10^6 draws (seed 20261225), by `python3 -m model.spread build/signoff/dactyl.sim.iread/spec/iread
  build/signoff/dactyl.sim.model/spec/model/ss/model_params.json docs/data/iread_ss_100.csv`:
  transistors 20.49 uA mean, 1.751 uA sigma (15.61 to 27.49 uA); model 20.44 uA and 1.666 uA (the
  fit of attempt 3 above; 20.42 and 1.687 with the fit before it). The means differ by 0.25%, the
  sigmas by 4.9%, within the 7.1% standard error of a sigma from 100 samples. The 100 values are
  in docs/data/iread_ss_100.csv (sample,iread_ua).
- **The planted RD slip.** RD at half its width (0.30 um, tests/faults/rd_half_width.patch) gives a
  model nominal read current at ss of 13.82 uA against the project row iread_nom_ss (at least
  15 uA; 20.47 uA without it), with the model still within 3.12% of its transistors at all 13
  held-out points (the model bench on a patched copy, ss, with the fit of attempt 3; before it,
  13.87 uA and 0.40% over the first five points). It replaces "RD at twice its length" (Bitcell,
  above).
- **A quadratic hold lobe fitted near the origin was far off where the lobes close.** Each lobe as
  a quadratic in the four storage devices' shifts, fitted to 60 butterflies (each device alone at
  +-2.5 to 12 sigma, 28 points drawn within +-4 sigma), held 3 mV at points drawn N(0, 2^2) but
  missed the smaller lobe by up to 121 mV at ss, 0.8 V (the corner of the hold rate) on points
  out to 28 sigma: a pull-down 25 sigma weaker or stronger nearly closes a lobe (64.9 and 55.8 mV
  on the transistors, -32.5 and 0.5 mV in the model). The fit's curvature, set by a narrow range,
  is wrong out where the estimator looks for hold failures. Fitting the quadratic over the wide range traded
  this for 10 mV near the origin. Fix: each device's cubic term added (19 terms a lobe), and the
  fit points taken out to where the lobes near zero: each device alone at -20 to +24 sigma (a
  pull-down 30 sigma weaker no longer makes an inverter curve at 0.8 V), 60 points drawn
  N(0, 6^2) and 20 within +-3 sigma. On test points not in the fit (scratch runs at ss, 0.8 V,
  not kept): the smaller lobe within 6.2 mV for points drawn N(0, 2^2), within 13.2 mV on points
  drawn N(0, 8^2) and on each device alone 16 sigma stronger and 16 to 28 sigma weaker (a lobe of
  9.4 mV read as 9.2). Worst misfit at the fit points per corner (model
  bench): tt 8.4, ss 17.3, ff 4.9, sf 15.1, fs 9.1 mV; nominal margin 480.1, 411.4, 447.7, 391.6
  and 352.6 mV.
- **Leakage.** The leakage of the cell storing 0 is a sum of subthreshold terms plus a fixed part
  that no threshold moves (junctions and gates); when cold (ss, -40 C: 0.62 pA in all) that part
  is 45% of it. The model bench prints it (leak_nom_pa); no row judges it.

## Estimator and the rare benches (model/estimator.py, model/rare.py)

The method is that of "Efficient Failure Rate Prediction for SRAM Cells via Gibbs Sampling"
(chapters 3 and 4) on x ~ N(0, I_d), failing where the margin is negative. As built:
1. Starts, one a mode: the linear model's start (a + b.x fitted at the origin and +-1 on each axis,
   stepped out along -b until it fails), then the first failing point of each of 8 d random rays
   (radii 1, 1.5, 2.25, .. 37.5, bisected to 3% of the radius), nearest first. A candidate whose
   chord to an earlier start, both ends pushed out by 10% of their radius, stays failing at three
   points joins that start's mode; one that joins none starts a mode, up to 16. More candidates
   than that, joined to none, refuse the estimate with a message.
2. One chain a mode, each confined to its cell of directions (nearer its start's than any other's):
   x = r alpha / |alpha|, r ~ chi(d), alpha ~ N(0, I), alpha0 = 0.1 x0 / |x0|.
3. Each sweep draws r, then alpha_1 .. alpha_d, each from its prior truncated to the failure
   interval on its line that holds the chain's point: bracketed from that point (a first step, the
   line's own from the last sweep, doubled while it fails, up to where the prior's log density has
   fallen by 10; a failing end runs on to the support's end), then drawn by inverse transform
   (survival function on the upper tail side) on the bracket, accepted where it lies between
   failing points already seen or fails itself, the bracket shrunk to it where it passes. After 10
   sweeps, chains whose points are joined (as in 1) are merged; 100 sweeps a chain are kept.
4. g = a mixture over the modes, each (0.9 N(mu_k, 2 S_k) + 0.1 N(mu_k, S_k with eigenvalues at
   least 0.8)); with several modes a pilot of a quarter of the 4,000 draws sets each mode's weight
   to its share of the pilot's rate (at least 0.2 / K). The rate is the mean of I_F f/g over all
   draws, its 95% interval normal, printed with the effective sample size (sum w)^2 / sum w^2.
   Fewer than 10 failing draws, or a mode whose draws never fail, refuse the estimate.
5. A region given in parts (the hold lobes) is estimated part by part and summed.

Figures from the benches rare, rare_access and rare_hold at ss (model; `signoff sim
signoff/dactyl.toml BENCH --corner ss`, the same as this landing's CI) and from `python3
scripts/estimator_study.py --seeds 100 --jobs 8` (the study of the estimator on regions with exact
rates, docs/estimator-study.md).
- **The second stage's g biased the rate low.** With g = N(mu, S) fitted to the Gibbs samples, as
  the method states it, a half-plane's weights f/g have infinite variance: over 100 seeds the 95%
  intervals held the exact rate 81 to 95 times in 100 and every mean error was below zero. Fix: g
  = 0.9 N(mu, 2S) + 0.1 N(mu, S with its eigenvalues at least 0.8), a defensive mixture: 92 to 98
  in 100, no bias. (`defensive=0, inflate=1` gives the method's g back.)
- **The linear start found nothing on the hold lobes.** The fitted lobes are flat to first order
  near the origin in some directions, so the linear model's direction met no failure out to
  37.5 sigma. Fix: random rays, counted in stage 1 (now scanned for every region, for its modes).
- **One chain on a region in two modes gave a confident wrong interval.** The union of two
  half-planes at 4.5 and 4.8 sigma, 90 degrees apart in 6 dimensions, given as one region: the
  chain never left its first arm, -16.5% with 4 of 40 intervals holding (design review, R21). The
  method's own draw takes every failing interval on a line, but the arms never meet on one.
  First fix, not kept: a second chain from a ray that hit the other arm; unconfined, it drifted
  through the arms' overlap into the first arm in some seeds (-19% over 10 seeds, 1 of 10 held).
  Fix: each mode's chain confined to its cell of directions and g a mixture over the modes: two
  modes in every seed, 95 of 100 held, mean error +0.32% (study).
- **Checks of ray points beyond the chains' count that failed.** Letting such a point pass where g
  weighed it at most 100 times the rate refused the outside of an offset disc (g's floor of 0.8
  makes f/g grow without bound far out); a chord or an arc to the chains' samples refused it too,
  or let the union's second arm through to one chain. Fix: 16 chains, and more modes than that
  refuse the estimate (`n_chains=1` on the union is refused; a test).
- **Plain chords split curved regions into many modes.** Two failing points on a ray's boundary
  are joined by no chord when the passing set between them is convex: the read region split into
  6 modes (ESS 430 of 3,000, relative half-width 8.8%) and each hold lobe into 5 (17%). An arc at
  the larger radius joined them, but after burn-in it also joined the union's two arms through
  their overlap in 3 of 100 seeds. Fix: chords with their ends pushed out by 10% of their radius,
  for the starts and for merging after burn-in (read 2 modes, hold 2 a lobe), and a pilot that sets
  each mode's weight in g.
- **A chain crashed on a sliver.** At d = 6, beta 12, one seed met a line whose failure set was
  narrower than the bisection's 1e-3 tolerance. Fix then: the chain keeps its point for that draw.
  The draw has no bisection now; a set that 60 rejected draws never meet keeps the point.
- **One failing draw gave an interval.** A slab 2e-6 sigma thick (exact 2.68e-10): with the
  bracketed draws the chain moves along it, and one second-stage draw of 3,000 failed: 1.26e-11,
  interval [0, 3.7e-11]. Fix: fewer than 10 failing draws refuse the estimate.
- **The cost.** A one-dimensional draw scanned 24 points and bisected every boundary: about 42
  evaluations, 33,956 in stage 1 for a half-plane at 1e-9 in 6 dimensions (design review, R22).
  Bracketing from the chain's point with rejection on the bracket takes 4 to 6, and needs no
  tolerance. The kept samples, burn-in and second stage were then cut as far as the study held
  every region in at least 92 of 100 intervals: K = 60 lost four regions, N = 3,000 one, burn-in
  10 none (study, The cuts): K = 100 after 10 sweeps, N = 4,000; 3,698 + 4,000 evaluations at
  seed 1, 7,725 on average, relative half-width 5.4%. The least-norm failing point a chain
  evaluates comes less close to the true one (0.079 sigma on the region that curves away, against
  0.05 asked; a listed miss of the tests).
- **A thin region with no start was refused without a reason.** A cone of half-angle 0.02 rad in
  3 dimensions, flat outside (design review, R24): no slope for the linear start and no ray meets
  it. Fix: the refusal says why and what to do: none of the 24 rays met a failure, a region
  narrower than a cone of about 24 degrees is likely missed, give a start in it (a test; with a
  start the rate is within 15%).
- **The read margin as a log.** ln(I / I_th) is -inf where the model's current underflows, which
  the estimator rightly refuses as non-finite; the benches use I / I_th - 1.
- **The access row's current without a formula.** The architecture's I_req = C_RBL (VDD - V_trip)
  / (6 ns - t_periphery), with the keeper's current added (R15), needs C_RBL and t_periphery that
  no bench measures apart. rare_access instead runs the column's circuit (benches/column_circuit.inc,
  shared with the column bench) with the far cell's RD threshold raised in eight steps, takes
  CLK to Q and one cell's DC read current at each, and interpolates where CLK to Q reaches 6 ns: 243
  mV, 4.69 uA at ss, 0.9 V, -40 C. The dynamic trip (RBL at 0.20 VDD when the sense output crosses
  half) and the keeper are in the run. From 0.29 V on, the read fails outright within the high
  phase. The column's nominal CLK to Q is 3.07 ns against the macro's 3.10 (access, CI), so the
  column's clock path stands for the macro's. The bench takes about 45 s.
- **Speed, as measured.** Gibbs (both stages) against minimum-norm importance sampling to the same
  interval, each now paying for its own start: at the 1e-3 read threshold 6,585 against 6,780, at
  the access current 5,633 against 28,294, on the hold lobes 19,535 against 66,274; plain Monte
  Carlo would need 1.9e6, 1.2e34 and 3.3e112. On the regions in two arms minimum-norm IS is biased
  (0.77 to 0.83 of the rate) and round a centred disc it never reaches the interval (study).

## The model checked at its own failure points, and V_ret (design review R20, R34; model/check.py, model/vret.py)

Every rate now rests on a model checked on transistors at the estimator's own most likely failure
point x*: the failing point of least norm that the estimator evaluated, carried onto the model's
boundary by the minimum-norm search from it. At x* the bitcell runs through signoff's header and
netlist at the row's corner and supply, and the distance between the two boundaries is the
transistors' margin at x* over the model's gradient there, in sigma (> 0: the transistors still hold
at x*, the model errs on the safe side). Hold: the lobe in volts; where the transistors' lobe has
closed at x*, its value is no margin (see below), and the distance is measured on the neighbours
along x*'s direction instead. Read: ln(I / I_th); the benches' margin I / I_th - 1 has the same zero
and, at x*, where the model's current is I_th, the same gradient, so the two differ only in the
numerator, at second order (0.0198 against 0.02 for a 2% miss); the log is the near-linear one in a
threshold shift, so its first-order step lands nearest the transistors' boundary. Where a distance
exceeds 0.05 sigma (half the rows' 0.1, so that no row is met by chance) the model is refitted along
x* and checked again at the new x*. Rows (project, ss): hold_model_at_x (rare_hold, 0.8 V, the worse
lobe), read_model_at_x (rare_access, the tail rate); v_ret and v_ret_model_at_x at every corner.

- **Before: the hold model missed by 4.5 sigma at x*.** The fit as it was (`signoff sim
  signoff/dactyl.toml rare_hold --corner ss`, commit effbbe2, schematic bitcell, with the check run
  by hand at its x*): lobe q0's x* at 22.57 sigma, (PUL, PDL, PUR, PDR) = (-8.25, +18.21, -4.82,
  +9.31), where the model's lobe is 0 and the transistors' 121.7 mV; the model's gradient there
  27.2 mV a sigma: +4.47 sigma. Lobe q1 at 22.27 sigma: 121.2 mV, +4.43 sigma. Along q0's direction
  the transistors' lobe falls about linearly, 11.6 mV a sigma, from 151 mV at 20 sigma to 0.8 mV at
  33.0, and has vanished at 33.25 (the state's stable point merges with the metastable one): the
  model, 7.4 mV at 22.3 sigma and -69 mV at 25, fell three times as fast out there.
- **A closed lobe read 0, and a stuck inverter was no butterfly.** Past closure meas.snm's square
  reads about 0 (the curves still meet at the other state's corner), and a pull-down that no longer
  pulls down fails its swing check. Fix: meas.snm.signed_lobes, negative for a closed lobe (the
  largest d on its own side of the diagonal Q = QB, taken over the run of d > 0 that holds it), no
  swing asked; equal to snm_lobes wherever both lobes are open (tests). A closed lobe's value is a
  sign only: along q0's direction it went from +0.81 mV at 33.0 sigma to -24.4 mV at 33.25 and
  -112 mV at 33.5. The fit leaves each lobe's closed points out.
- **The hold fit's points now reach as far as the lobes do at the supply.** Fixed steps of -20 to
  +24 sigma stop short of the lobes' closure at 0.8 V (about 28 sigma) and lie far past it at 0.3 V
  (a pull-down 7 sigma weaker closes a lobe at sf, 0.3 V). Each fit first runs the nominal cell and
  each device alone at +-3 sigma: the reach R is the nominal lobe over the norm of its slope, the
  smaller lobe's (37.0 sigma at ss, 0.8 V; 7.0 at sf, 0.3 V); then each device alone at -0.8 R to R,
  60 points in random directions at 0.3 R to R and 20 within +-0.1 R. The price is spread over the
  fit at high supply: at ss, 0.9 V (model bench) its worst point went from 17.3 to 68.2 mV and the
  model's nominal margin from 411.4 to 405.5 mV (transistors: 407.1 mean, hold row); at 0.3 V the
  fit holds its points within 3 mV (sf).
- **Attempt 1, x* and its neighbours joining the fit (not kept).** At ss, 0.8 V, on the old
  points: x* (1 +- 0.05 and 0.1) run on transistors and added with weight 30 (the grid's points
  weigh 1), the fit redone, the check run at the new x*: the worse lobe's distance 4.47, 2.52,
  0.50, 1.78, 0.47, 0.34, 0.30, 0.35 sigma over seven refits (scratch runs, model against
  transistors): stuck near 0.3, the new points pulling against a hundred others. With weight 300
  it swung (2.79, 6.29, 2.84, 4.79, 1.03, 0.51) and at the seventh refit the estimator refused: a
  mode whose draws never failed.
- **Attempt 2, the reach's points and the boundary weighted (not kept).** The reach's points (the note
  above) gave +1.97 and +0.83 sigma at the first x*, and refits as in attempt 1 stuck at
  0.23 to 0.24 after seven; weighting every point by 1 / (lobe / nominal + 0.1)^2 (the boundary
  first) and the ray points 1,000 times gave the worse lobe 1.24, 1.42, 6.02, 0.30, 0.10, 0.11
  sigma: near the row after four refits, but swinging from one to the next. A full cubic in the
  four shifts (35 terms against 19) did no better: 1.19 and 1.89 at first, 0.20 and 0.39 after
  five.
- **Attempt 3 (kept): the ray points join the fit, and the lobe's boundary is moved to the
  transistors' along x*.** For each lobe that misses, the neighbours x* + t u (u = x* / |x*|, t =
  -2, -1, -0.4, 0, 0.4, 1, 2 times |d| held within 0.5 to 4 sigma) run on transistors; where their
  lobe crosses zero (the line through the last two open points, within the bracket of the first
  closed one) is the transistors' boundary r_tr on that ray. The points join the fit, the fit is
  redone, and the lobe takes a radial factor rho (cell.hold_lobes: u = rho s x) that puts the
  refitted model's boundary on that ray at r_tr; the shape elsewhere is the fit's. At a least-norm
  point the normal lies along x*, so the next x* finds the transistors' boundary in one step where
  the fit's shape does not move it. At ss, 0.8 V (`signoff sim signoff/dactyl.toml rare_hold
  --corner ss`, model against transistors):

  | try | q0: beta, distance | q1: beta, distance | rate |
  |---|---|---|---|
  | fit | 26.66, +1.968 | 26.89, +0.830 | 8.65e-157 |
  | refit 1 | 28.92, -0.612 (closed at x*: the ray) | 28.05, +0.046 | 2.76e-173 |
  | refit 2 | 28.31, +0.026 | 28.05, +0.050 | 3.05e-173 [2.83, 3.26]e-173 |

  hold_model_at_x 0.0495 sigma (q1; the transistors' lobe at its x* 1.03 mV against the model's
  gradient 20.9 mV a sigma). The rate at 0.8 V is 3.05e-173, 28.1 sigma out, against 3.49e-110 at
  22.3 sigma before: the model erred on the safe side, as R20 found. The refit without the shape
  (rho alone) reached 0.002 and 0.001 in one step (scratch run), with the model's direction kept.
- **The rates' standard errors underflowed far out.** Squared, 1e-170 is 0: the interval at
  2e-171 read [2.09, 2.09]e-171 with an ESS of 400. Fix: the errors of the passes and the parts add
  by math.hypot (model/estimator.py).
- **Read (the benches rare and rare_access, ss, 0.9 V).** The read model, as fitted, read 0.8% high
  at both failure points: at the 1e-3 threshold (15.55 uA) x* = (0.80, 2.99), 3.096 sigma, the
  transistors 15.43 uA: -0.0825 sigma; at the access current (4.687 uA) x* = (0.43, 11.60), 11.62
  sigma, 4.613 uA: -0.0808 sigma (model optimistic). One refit along x* (x* (1 +- 0.05, 0.1) with
  weight 20 in the ln I fit): -0.0395 sigma at the 1e-3 point (threshold 15.49 uA, transistors
  15.43) and -0.0108 at the access current (x* 11.55 sigma, 4.677 uA against 4.687). (The points
  before the refit are from a scratch run of the same fit at 4.689 uA; the benches print the
  distances before, read_model_dist_fit, and after.) The rate at
  the access current moved from 1.71e-31 to 3.93e-31 [3.76, 4.11]e-31; rare_read 4.12% (1.104e-3
  [1.059, 1.148]e-3 against brute force 1.060e-3 on the refitted model; 0.18% before).
- **V_ret by bisection (bench v_ret, model/vret.py).** The lowest VDDA on a 10 mV grid from 0.15 to
  0.45 V at which the checked hold model's rate, with its whole 95% interval, is below 1e-9 a bit.
  The top is tried first (none meets: refused), then the bottom (it meets: refused), then halving:
  seven supplies a corner. Each is fitted afresh through signoff's header with its `.param vdd` set
  (fit.Corner.at_vdd), at the corner's temperature, checked and refitted as above. The grid first
  ran from 0.20 to 0.60 V: tt met 1e-9 at 0.20 already (6.2e-11) and was refused. Per corner
  (`signoff sim signoff/dactyl.toml v_ret --corner X`, model against transistors):

  | corner | V_ret | rate at V_ret | betas q0, q1 | distance q0, q1 | nominal (model) | 10 mV below | distance there | refits | run |
  |---|---|---|---|---|---|---|---|---|---|
  | tt, 27 C | 0.20 V | 7.20e-11 [6.65, 7.75]e-11 | 6.62, 6.62 | 0 (closed at x*), -0.0003 | 65.5 mV | 1.54e-9 | 0, -0.0007 | 1 | 146 s |
  | ss, -40 C | 0.24 V | 1.88e-10 [1.78, 1.97]e-10 | 6.44, 6.36 | -0.029, +0.020 | 86.1 mV | 2.96e-9 | -0.021, +0.017 | 1 | 148 s |
  | ff, 85 C | 0.21 V | 2.73e-10 [2.56, 2.90]e-10 | 6.43, 6.40 | -0.045, -0.014 | 63.2 mV | 5.87e-9 | -0.033, -0.011 | 0 | 132 s |
  | sf, -40 C | 0.29 V | 1.58e-10 [1.53, 1.63]e-10 | 6.39, 6.42 | +0.029, 0 (closed at x*) | 84.5 mV | 1.94e-9 | +0.023, 0 | 1 | 112 s |
  | fs, 85 C | 0.26 V | 1.23e-10 [1.19, 1.28]e-10 | 6.45, 6.48 | +0.026, +0.0001 | 74.5 mV | 1.62e-9 | +0.013, +0.0004 | 1 | 140 s |

  A distance of 0 is a lobe closed on transistors at x* whose boundary, from its open neighbours,
  lies at x* within the ladder's resolution (the refitted boundary sits on the transistors'). The
  worst is sf at 0.29 V, as the kit notes expected (sf has the least margin at low supply); the row
  v_ret holds at most 0.29 V, and the retention bench runs VDDA at 0.34 V. v_ret_model_at_x is the
  worse of the four lobes at V_ret and 10 mV below (both decide V_ret): at most 0.045 sigma (ff).
  Before the refit trigger was halved to 0.05 sigma, fs ran with no refit and printed 0.0994 sigma
  (q1 at 0.26 V), met by 0.0006: that is why the trigger is half the row's limit. The run times are
  with three corners sharing the machine, one core each.
- **What the check does not cover.** It holds the model's boundary at the least-norm point of each
  lobe; a lobe's second mode (the estimator finds two a lobe) and the neighbourhood away from x*
  rest on the fit's shape. The hold model has the four storage devices only: the pass gates, off
  with their bit-lines at VDDA, are at nominal.

## Retention mode (SLP; cells/dactyl_rowdec.sp, cells/dactyl_precharge.sp, bench retention)

SLP, on VDDA's domain, is buffered by two inverters on VDDA in the decoder; its buffered copy SLPC
holds one clamp NMOS (0.3/0.13) on every word line and on the dummy's, and turns off the write
bit-lines' restore headers in the column slices. The bench `retention` (benches/retention.sp, typed
by benches/gen_retention.py from meas/retention_plan.py) runs the whole macro with the extracted
array: the 256 storage pairs preloaded by .ic with seeded words (default_rng(20261226)), one idle
cycle under reset, SLP up, VDD ramped to 0 and then VDDA to 0.34 V over 1 us each, a 40 us hold,
VDDA and then VDD back over 200 ns each, the exit's reset, SLP down 1.25 periods before the first
access, then reads of words 15, 0 and 9, a write of word 6's complement and its read. Every storage
node is compared with its preload at the hold's end, before the first access and at the end.

- **The retention current needed a lever (retention, tt, 27 C, VDDA 0.40 V, sim).** With the write
  bit-lines held at VDDA by the restore devices (PCHB is low with VDD off), the macro settled at
  2.66 nA, 10.4 pA a bit, against the 10 pA budget. One column in an operating point (16 cells of
  alternate data, precharge, sense and write driver, VDD at 0; a scratch deck, not kept): the cells
  59 pA, the precharge 81 (RBL 35, WBL and WBLB 20 each, into the access gates of the cells' low
  nodes), the sense's front end 33 (its 1.5 um PMOS off); 10.9 pA a bit. Three recorded attempts:
  1. A header 1.0/0.13 on SLPC in series with each write restore PMOS, so that the write bit-lines
     float: they settled at 0.22 V (about VDDA / 2), held there by the header's own leakage against
     the access gates; 10.3 pA a bit in the column at 0.40 V (10.9 held). Not enough.
  2. The restore PMOS themselves off (gate at VDDA), the lines floating at 20 to 70 mV: 9.0 pA a bit
     in the column at 0.35 V (10.3 held), but their gate would need an OR of PCHB and SLPC on VDDA
     in the path that turns restore off before a word line rises (ordering 1). Not built.
  3. Kept: the header long, 1.5/0.30, a third of the short one's leakage. The lines float at about
     50 mV and the column draws 9.6 pA a bit at 0.40 V; the macro 8.76 pA a bit at 0.40 V and 8.22
     at 0.34 V (retention, tt, sim). In access the header is on, about a 0.28 um device with the
     0.5 um restore PMOS: a write bit-line restores in about 1.3 ns at ss, inside the 10 ns low
     phase; write_flip_3sigma at ss stayed 9.175 ns (write, ss, sim).
  Not tried: a header on the sense's skewed inverter (in the read-0 path, which read_delay_3sigma
  holds to 1.7 ns with 93 ps to spare at ss), or RBL let down (SO would rise to VDDA into the
  transmission gate's p+ drain in the n-well on VDD: a forward diode).
- **A 3 us hold read 20% low (retention, tt, sim).** After the ramps the VDD domain's floating
  nodes sit below VSS (PCHB at -0.18 V, pulled down by the 48 precharge gates as VDDA fell) and
  recover over tens of microseconds; VDDA's current rose from 0.80 nA at 1 us into the hold to
  2.63 nA at 12 us. Its mean over the second half of a 3 us hold was 8.29 pA a bit against about
  10.4 settled. Fix: a 40 us hold with steps up to 200 ns, the current taken over its last quarter
  and the drift between that window's halves printed (2.1% at tt). Cold (ss, sf) the cells leak
  femtoamperes and the settling nodes return more charge than they draw: the figure is negative
  there, and no row asks for it.
- **ngspice stopped with 'timestep too small' as VDD came back (retention, ss, sf, fs, sim).** The
  node named changed from run to run (CLK, the clock inverters, SLP's driver); at ss it stopped
  again at the start of VDDA's rise. A longer hold, itl4 = 100 or 50, reltol = 1e-4 or trapezoidal
  integration did not help (scratch copies of the deck, 1 us holds); a longest step of 5 ns did,
  at about three times the run time. Fixes: each supply ramp typed in straight pieces, whose
  corners are time steps of the simulator's (20 on a 1 us fall, 40 on a 200 ns rise); the user's
  drivers and always-on supply kept on, holding the inputs low as a user's isolation would; and,
  after sf stopped once more as VDD woke (at SLP's driver), 10 fF of wire on each source's 50 ohm
  node, whose time constant had been a fraction of a picosecond (the same run then finished).
- **The checkerboard stopped 0.9 ns into its run at ff once SLP had a driver (checkerboard, ff,
  sim).** With SLP held low by a kit buffer behind 50 ohm, as the other inputs are driven, ngspice
  stopped with "timestep too small" at the clock's 50 ohm node (a buffer's gate behind 50 ohm, a
  time constant of a fraction of a picosecond, under the trapezoidal rule). Tried: Gear integration
  in the macro benches' common include, which ran, but a checkerboard cycle then took 22.1 s at tt
  against 18.8 s under the trapezoidal rule (CI of commits 7c7106a and 6c4980d), and the whole CI
  run 31.3 min; 10 fF on the two nodes, which ran (15 ns, a scratch copy). Kept: SLP tied low by the kit's tie cell
  (sg13g2_tielo), as a user who never uses retention ties the pin, and the trapezoidal rule as
  before. The retention bench keeps Gear (its own deck), and drives SLP through a buffer there.
- **An access run counted four clock edges (access, fs, -40 C, CI of commit 7c7106a).** Started
  from its initial conditions (uic), the clock's inverters lifted CLK to 0.47 V for a few
  picoseconds, past its 50% at 0.9 V. Fix: meas.waves.clock_rises takes a 50% rise as an edge only
  where CLK stands above 90% 0.5 ns later (tests); the access and retention measurements use it.
- **The clamps are not what keeps the words.** With SLP's buffer on VDD (the clamps' gate taken
  from the VDD domain; a patched copy, retention, tt, sim), SLPC sits at VSS with VDD off: the word
  lines float, coupled to -21 mV as VDDA fell, every cell is kept and the four accesses are right,
  and the retention current is 6.39 pA a bit, lower than with the clamps (8.22), since the floating
  word lines sit below VSS (drift 6.6%: they creep back). No row catches that slip, so it is not
  planted. The clamps stay: they hold the word lines at VSS whatever the floating domain does.
- **Which slip of the mode a row sees (patched copies, sim).** The restore headers taken from SLP's
  first stage (SLPB, on in retention and off in access): every cell kept and the four accesses
  right (retention, tt), 160 of 160 bits (checkerboard, tt). The lines restored in retention carry
  the first write after exit, and a write still flips a cell against a floating line that sits low.
  Not planted. SLP's buffer one inverter short (SLPC is SLP inverted: the clamps on against the
  drivers in access, the headers off): access at ss, -40 C 3.537 ns (CI of commit 6c4980d), over
  the 3.196 ns of access_with_clamps. Planted as `slp_buffer_inverted` (tests/faults/slp_buffer_inverted.patch).
- **PCHB is coupled above VDD while VDDA rises with VDD still off** (retention, every corner, sim):
  to 274 mV at tt and 182 mV at fs, for the 200 ns of VDDA's rise (ret_pchb_peak_mv); over the hold
  PCHB sits at or below VSS (ret_pchb_max_mv -15 mV at tt, 3.5 mV at ff with VDDA at 1.32 V). SO
  stays below 0.8 mV over the hold and peaks at 102 mV (ss) on the ramps. The p+ drain of PCHB's
  driver in the n-well on VDD is forward biased by at most 0.27 V, for 200 ns: no device drives a VDD
  node above VDD.

## Q moves once: the replica column and the output stage (cells/dactyl_replica.sp, cells/dactyl_sense.sp)

The output latch used to open on RCLK while RBL was still precharged, so Q swung to 1 at the start
of every read of 0 after a 0. Now each sense drives Q through a clocked inverter from SO, enabled
by QLE and QLEN from a replica read column beside column 15: two read stacks (RD tied on, RA on a
replica read word line RWLR that the decoder drives as a read row, with a header of its own) on a
replica bit-line with a column's 16 drains, its wire and an NMOS delay capacitor, into a copy of
the skewed inverter and keeper; then a NAND2 with RCLK (which closes the stages before the
bit-lines recover) and two inverters. QLE comes first and lets a read 0 pull Q low as soon as SO
has risen; QLEN, one gate later, lets a read 1 lift Q and is the deadline: a read of 0 whose SO has
not risen by then lifts Q first (two moves, and at that moment a wrong value).

- **RA widened from 0.35 to 0.50 um (scratch DC grid at ss, 0.9 V, -40 C; the cell alone).** With
  Q gated, the cell at the read's 1e-9 point must itself trip the sense within the column's 1.7 ns.
  RA set that point: the least read current on a sphere of 6 sigma in (RD, RA) was 11.2 of 20.4 uA
  (RA 0.35), 16.0 of 25.2 (RA 0.50) and 18.5 of 27.8 (RA 0.60). RA 0.60 would add about 1.6 pA a bit
  to the retention current (two cells in an operating point at tt, 0.34 V: 4.7 pA at RA 0.35,
  6.7 at 0.50, 8.0 at 0.60), which stood at 8.23 of its 10; 0.50 adds about 1 pA. The array's layout
  takes it in the cell's own height (extracted RBL 11.47 fF, RWL 24.09 fF; the array's leakage at
  ff 2.135 nA a bit against 1.876).
- **Every gate costs about 0.25 ns at ss, 0.9 V, -40 C.** An inverter with a fan-out of five took
  0.21 to 0.30 ns (scratch deck). So each gate between the enable and Q adds to RWL to Q, which the
  column's 1.7 ns holds. Three recorded attempts at the path from the enable to Q (column bench, ss,
  nominal, schematic cells):
  1. SO buffered by two inverters into the old transmission-gate latch, its enable QLE = RCLK and
     SAE from a NAND2 and one 3 um driver, the replica's capacitor 2 x (2.0 x 1.0 um): RWL to Q
     2.44 ns (read_delay_3sigma 2.70). SAE to QLE took 0.46 ns and QLE to Q 0.62 (the local QLE
     inverter, the gate's NMOS passing a high, the latch's feedback, Q's driver).
  2. QLE and QLEN each driven (the NAND2 straight, then an inverter) and a clocked inverter as the
     output stage from the buffered SO: Q 2.10 ns after RWL; still three loaded gates after SAE.
  3. The output stage straight from SO (the two buffer inverters gone; SO carries its 3 um of data
     gate, which the replica's NAND2 copies on SOR), QLE first and QLEN one gate later, the output
     stage 2.0/1.0 um stacks, the replica's capacitor 2 x (1.2 x 1.0 um): RWL to Q 1.668 ns
     (column_delay met) and 1.758 ns at mean + 3 sigma of 16 samples (read_delay_3sigma, over its
     1.7). At the cell's 6-sigma point in (RD, RA) alone, SO rose 0.13 ns before QLEN fell at ss,
     0.19 at sf and 0.29 at fs (scratch runs); the replica's delay is set from that point, and the
     rate with the sense's and replica's own devices is read_sae_rate's.
- **The access at ss, -40 C took 0.25 ns more, and the clamps' row missed (access bench, ss,
  extracted array).** With Q enabled from the replica, access went from 3.13 to 3.378 ns against
  access_with_clamps' 3.196. CLK to RWL was cut in the decoder (scratch runs of the access deck
  first): the word-line driver's first NMOS 0.3 to 0.8 um (its output stage's gate fell slowly;
  RWL 0.12 ns earlier, 3.249 ns), then the enable inverter's NMOS 1.5 to 2.0 um (RENB 0.04 ns
  earlier, RWL 0.08; 3.174 ns, met). Tried and not kept: the control's RCLK buffer left out (RCLK's
  load is now the decoder and the replica's NAND2 alone, but the clock gate's own inverter edged it
  so slowly that RENB fell 0.12 ns later), the RWL drivers' header 6 to 12 um (RENB slower under
  its gate; RWL 0.06 ns later), and the row NOR3's enable PMOS 1.0 to 1.5 um (0.02 ns later).
- **The replica column and the output enables took 0.59 pJ a read, over the specification's 2.5
  (full `signoff run` of the working tree before the fix: read_energy 2.685 pJ at tt, 1.2 V, against
  2.096 in the last CI).** In the column bench's read cycle (tt) the read rose from 0.65 to 1.28 pJ:
  0.165 on VDDA for the replica bit-line with its delay capacitor (about 115 fF, discharged fully),
  0.21 for QLE's and QLEN's loads in the other 15 columns and their wires, 0.03 for RWLR's wire,
  and the rest the enables' drivers and the replica row. The energy bench changes all 16 D pins
  in every read, and the 16 data latches followed them onto the DL lines. Three attempts, the
  first two on the control:
  1. The data latches' enable gated, LOPEN and WE through a kit AND2 (energy bench at tt: 2.28
     pJ): the flow's timer took the AND as a clock gate whose WE moves while LOPEN is high (setup
     slack -3.30 ns at it), and the gate and its clock buffers closed the latches later (hold
     -0.17 ns at DL). Not kept.
  2. D gated by WE ahead of the latches (DL = D and WE): the AND in D's path left DL's output
     setup at -0.07 ns at the slow Liberty corner. Not kept.
  3. Kit latches with reset (sg13g2_dlhrq_1) on the latched WE: transparent on LOPEN as before and
     held at 0 while we_l is low, so no gate stands in D's path or in the latch's enable. Flow:
     setup slack 0.077 ns, hold 0.156 ns; energy bench 2.574 pJ (the latches' input stages still
     follow D in a read). But DL now waits for the latched WE to release the reset: at ss, 1.08 V
     and the 10 ns period, with the inputs at their 1 ns setup, writes missed (checkerboard 56 of
     160 bits), and at tt the checkerboard stopped on a time step too small at DL0. Not kept.
  The control stays as it was. Of the enables' own cost, the drivers of QLE and QLEN went back to
  6/3 and 3/6 um and the output stages' enable devices to 1.5/0.75 um (their data devices stay
  2.0/1.0), with the delay capacitor 2 x 2.5 um: about 0.13 pJ less a read (column bench, tt), with
  column_delay 1.606 ns, read_delay_3sigma 1.684 ns and read_sae_rate 2.2e-10 at ss (sim). The row
  read_energy stays open (signoff/pending); the data latches that follow D in every read are the
  lever that the energy issue takes up.
- **The checkerboard at ff stopped on a time step too small at 0.903 ns ("trouble with node
  clk_r"; CI run of commit de4c9f4).** Nothing moves there: the run had taken one step from 0.828
  ns with ngspice's default step ceiling, a fiftieth of the 250 ns run. The same deck stopped at a
  3 ns end ran through; 10 fF on each 50 ohm source node did not help. Fix: the checkerboard's
  .tran takes a step ceiling of 1 ns; a run to 3 ns of the failing deck passed with it (scratch
  deck, not kept).

## Logic: behavioural model, Icarus benches and the OpenROAD flow (architecture section 8)

Runs named here: `make logic` (tb/run.sh all) and `flow/run.sh` on the commits that brought the logic (and in CI), and the row
decoder's bench at ss 0.9 V, ss 1.08 V and ff 1.32 V (`signoff sim signoff/dactyl.toml rowdec
--corner C`, schematic), whose edges set the model's delays and the SDC's LOPEN.

- **The model wrote a word under an unknown word line (tb/dactyl_checks_tb.sv, first run).** A
  setup or hold violation of CE, WE, RST_N or A made the word line unknown, the model set the word
  unknown, and then the line's fall to 0 wrote DL over it as if a whole pulse had passed: 6 of the
  16 "missed by 1 ps" cases still read the right word. Cause: the write ran on every fall to 0,
  whatever the line had been. Fix: a row whose line was unknown at any time in the pulse stays
  unknown at its end. The check bench found it; without it the logic bench's "exactly at the
  limit" inputs would have proved nothing about the limits.
- **Icarus traps (first runs of the bench, not kept).** Casting a real to an integer rounds, so
  `longint'(0.4 * 1000.0 + 0.5)` gave a 401 ps hold and flagged every input that moved exactly at
  the hold time; `checker` and `until` are keywords of SystemVerilog; a `case` on a string
  compared nothing; the arguments of a task forked with `join_none` are taken when the process
  starts, after the parent had moved on to the next cycle (the scoreboard read the next cycle's
  address); a failed compile left the last good `.vvp`, so tb/run.sh now deletes it first and
  fails on any compile or run error or on a log without its figures.
- **The planted latch fault could not be built as first written.** Opening the latches on `!CLK`
  left LOPEN unconnected, and scripts/ctrl_netlist.py refuses an unconnected port. The patch opens
  them on `LOPEN | ~CLK`, the same function (LOPEN is high only while CLK is low), with LOPEN kept.
- **Retention checks that could not fail (tb/dactyl_checks_tb.sv, first runs, before commit
  56d1610).** Each retention rule of the model was taken out in turn in a scratch copy (not kept):
  two went unseen. Q was checked only 500 ns into VDD off, when the output latches' loss had made
  it unknown anyway, so Q driven with VDD off passed; and only resets held over the whole low phase
  or none at all were tried, so a reset that fell within the low phase passed as the exit's. Fix:
  Q is checked 1 ps after VDD falls too, and a case reads after a reset short of the low phase.
  The word-line clamp changes no word (the access in retention is made unknown either way), so a
  case checks the word lines low during that access. Also `+define+USE_POWER_PINS` on iverilog's
  command line is read as a file name; the define is `-D` there.
- **OpenSTA gives a borrowing latch a slack of 0.** The input latches are open when the inputs
  arrive at the setup time, so every latch D pin showed 0 ns and the worst setup slack was 0
  whatever the margins. flow/sta.tcl takes, at a latch that borrows, the borrow it has left (max
  time borrow less actual) and the real slack at every other endpoint; the Q paths are timed on to
  AL, DL, WSEL and the clock gates. A report_checks inside the loop over find_timing_paths freed the
  path ends and crashed openroad: the endpoints are collected first.
