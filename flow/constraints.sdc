# Timing constraints of dactyl_ctrl, the control logic of the dactyl macro, as the macro uses it
# (architecture sections 2, 3 and 8; docs/datasheet.md). Units: ns, pF.
#
# The kit has Liberty only at 1.08 V (slow, 125 C), 1.2 V (typical) and 1.32 V (fast, -40 C), so
# this block is timed in the datasheet's 1.08 V to 1.32 V range, where its minimum period is 10 ns,
# its setup 1 ns and its hold 0.4 ns. The range below 1.08 V (20 ns, 2 ns, 0.4 ns) has no Liberty:
# the transistor benches of the whole macro (checkerboard, access, rowdec, ordering) time it there.
#
# Figures from the row decoder's bench (benches/rowdec.sp, schematic, one `signoff sim` run each at
# ss 1.08 V -40 C and ff 1.32 V 85 C, the slowest and fastest corners of this range), CLK at its
# 50% point to the named edge:
#   CLK falling to LOPEN rising (DWL down, then the NOR that makes LOPEN)   0.55 ff to 1.40 ss
#   CLK rising to LOPEN falling (one NOR)                                   0.045 ff to 0.088 ss
#   CLK rising to the word-line enables (WENB, RENB) past 90%               0.10 ff, 0.24 ss at the earliest

# ---- CLK: the datasheet's minimum period at the Liberty's supplies, 50% duty -------------------------
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]

# ---- LOPEN: made by the row decoder from CLK, LOPEN = not CLK and not DWL ----------------------------
# A clock of CLK's period on its own port. Its ideal edges are CLK's falling edge (LOPEN rises after
# it: the latches open) and CLK's next rising edge (LOPEN falls after it: the latches shut), and
# the decoder's delays after them are the source latencies, early at ff and late at ss.
create_clock -name lopen -period $clk_period -waveform [list [expr {$clk_period / 2}] $clk_period] \
    [get_ports LOPEN]
set_clock_latency -source -rise -early 0.55  [get_clocks lopen]
set_clock_latency -source -rise -late  1.40  [get_clocks lopen]
set_clock_latency -source -fall -early 0.045 [get_clocks lopen]
set_clock_latency -source -fall -late  0.088 [get_clocks lopen]
# OpenSTA takes the early figures where they are the worse (the latches shutting early for setup,
# opening early for the hold of the paths they launch) and the late ones elsewhere: the spread
# spans both corners, a margin on any one of them.
#
# Time borrowing: the input latches are transparent while LOPEN is high, and the datasheet's setup
# puts the inputs inside that window (they arrive 1 ns before CLK rises, the latches open 0.55 to
# 1.40 ns after CLK falls). Each latch passes its input on at once, borrowing from its open phase,
# and the path goes on through Q to AL, DL, WSEL and the clock gates' enables, timed below against
# CLK's next rise. A latch may borrow up to its open phase less its setup time (OpenSTA's default
# limit, from this clock's waveform and latencies); the margin left to that limit is what
# flow/sta.tcl reports at a latch's D.

# CLK and LOPEN come from the macro's own circuits: CLK through the user's driver (the benches' kit
# inverter chain, 100 ps edges), LOPEN from the decoder's NOR gate into the latches' gate pins.
set_input_transition 0.10 [get_ports CLK]
set_input_transition 0.15 [get_ports LOPEN]

# ---- inputs: the datasheet's setup and hold at the macro's pins -----------------------------------------
# A user's flip-flops launch them on CLK rising: they may arrive as late as the setup time (1 ns)
# before the next rise, and change as early as the hold time (0.4 ns) after a rise. RST_N has CE's
# setup and hold (design review R16). Edges of 100 ps, as the benches' kit buffers give them.
set data_inputs [get_ports {A[*] D[*] CE WE RST_N}]
set_input_delay -clock clk -max [expr {$clk_period - 1.0}] $data_inputs
set_input_delay -clock clk -min 0.4 $data_inputs
set_input_transition 0.10 $data_inputs

# ---- outputs: what the row decoder and the write drivers need, against CLK rising ------------------
# AL feeds the predecoders (two inverters and a NAND2 into a 30 fF line), which must settle before
# the word-line enable falls (ordering 6): about 0.55 ns at ss 1.08 V (the bench's inputs at the
# setup time settle the predecode lines 0.80 ns later, of which the kit latch's D to Q is about
# 0.25 ns), against an enable that falls 0.24 ns after CLK rises at the earliest. AL is due
# 0.55 - 0.24 = 0.31 ns, taken as 0.35 ns, before CLK rises.
set_output_delay -clock clk -max 0.35 [get_ports {AL[*]}]
# DL and WSEL feed the write drivers' NMOS and the WDEN gate, WDEN = WSEL and (CLK or DWL), which
# starts from CLK itself: both are due when CLK rises, with no credit for the gate's delay.
set_output_delay -clock clk -max 0.0 [get_ports {DL[*] WSEL}]
# No hold requirement on AL, DL and WSEL: they move only when the latches open, on LOPEN, which
# the decoder raises after every word line is down (ordering 4, held at every corner by the
# transistor benches); nothing inside this block can move them sooner.
# WCLK and RCLK are CLK through the kit's clock gates: clocks for the decoder, not data.

# Loads (0.2 fF/um of wire; gate capacitance about 1.5 fF/um of nmos, 1.3 of pmos):
#   AL: two address inverters (1.8 um of gate) and about 20 um of wire
#   DL: its column's write driver (2.1 um of gate) and up to the array's width, 95 um
#   WSEL: the WDEN gate and about 20 um
#   WCLK: the write enable inverter and the dummy row's NOR2 (7 um of gate), about 20 um
#   RCLK: the same plus the 16 sense latches' clock inputs and 95 um across the columns
set_load 0.007 [get_ports {AL[*]}]
set_load 0.022 [get_ports {DL[*]}]
set_load 0.008 [get_ports WSEL]
set_load 0.014 [get_ports WCLK]
set_load 0.060 [get_ports RCLK]

# ---- a 5% derate on every cell and wire delay, early and late --------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05
