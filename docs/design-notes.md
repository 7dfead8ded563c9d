# dactyl design notes

Each design failure met while building the macro, with its cause and its fix. Figures are schematic
simulations (ngspice through `signoff sim`) unless a line says otherwise; the bench and corner are
named beside each.

## Bitcell

- **Leakage over budget (a one-cell scratch deck at ff 1.32 V 85 C, not kept; the leakage bench
  now holds the array).** The first cut (PD 0.40/0.15, RA and RD
  0.50/0.13) leaked 3.38 nA a bit against the 2 nA budget. Cause: in this kit an off sg13_lv_nmos
  leaks more when longer (1.9, 2.7, 5.4 and 9.9 nA/um at L = 0.13, 0.15, 0.20 and 0.30 um: its
  threshold falls with length), and barely less when narrower than 0.3 um. Fix: every NMOS at
  L = 0.13 um, PD and PG 0.20 um, RA narrowed to 0.35 um and RD widened to 0.60 um to keep the read
  current at ss (20.5 uA against the 15 uA budget), and the pull-ups long (0.15/0.30 um: 0.71 nA to
  0.24 nA). 1.89 nA a bit after the fix.
- **The planned circuit fault "RD at twice its length" moves the read current the wrong way.** For
  the same cause, RD at L = 0.26 um gives 21.5 uA at ss, more than the nominal 20.45 uA (a one-cell
  scratch deck of the read current at ss, not kept), so it could never fail a goal of at least 15 uA. The fault stays listed in signoff/pending
  until the cell model exists and a slip that the model does see is chosen.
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
