// dactyl: behavioural model of the whole macro, the user's view (architecture sections 2 and 8).
//
// Ports: CLK RST_N CE WE SLP A[3:0] D[15:0] Q[15:0], and under USE_POWER_PINS the supplies VDDA
// VDD VSS (1 on, 0 off; without the define, all on).
// One access a cycle, on the rising edge of CLK: CE = 0 idle, CE = 1 and WE = 1 write D to word A,
// CE = 1 and WE = 0 read word A to Q. RST_N low at an edge makes that cycle idle, whatever CE says:
// it clears only the latched CE and WE (design review R3) and has CE's setup and hold (R16).
// SLP = 1 holds every word line at VSS: retention, in which VDD may be off and VDDA low (still 1
// here).
//
// The control is the real RTL, rtl/dactyl_ctrl.sv, with the kit's clock gate and buffer
// (sg13g2_lgcp_1, sg13g2_buf_4: their Verilog models come from the kit at run time). Around it
// stand behavioural models of the analog blocks, with delays from the datasheet and from the
// decoder's transistor runs:
//   row decoder   word lines from AL gated by WCLK and RCLK; the dummy word line DWL falls last;
//                 LOPEN = not CLK and not DWL; WDEN = WSEL and (CLK or DWL); PCHB = CLK or DWL or WDEN
//                 (SLP high clamps WWL, RWL and DWL low)
//   write drivers and array   16 words of 16 bits, unknown at power-up; a write word line with
//                 WDEN high writes DL into its row
//   senses and output stages   read bit-lines from the rows whose read word line is high; the
//                 macro enables its output stages from a replica read column while RCLK is high,
//                 so Q moves at most once; here Q is unknown from T_QHOLD after CLK rises and
//                 valid T_ACCESS after it, a bound on that one move
//
// What a real macro would corrupt, this model makes unknown (X), so that a broken control or a
// user's timing error shows up as wrong data:
//   at the pins   a setup or hold violation of A, D, CE, WE or RST_N around CLK rising, or a period
//                 or clock phase shorter than the datasheet's, makes the latched value of that pin
//                 unknown for the access (the word lines, the data written and Q follow);
//   retention     an access (CLK rising, CE and RST_N not low) with SLP not low, a supply off,
//                 VDD back but not yet the exit's reset (RST_N low over a CLK low phase and its
//                 rise), or sooner than T_WAKE after SLP fell: its word and Q unknown; SLP moving
//                 with CLK high or within a period of an access's rise: the access under way;
//   supplies      VDDA off, or VDD off with SLP low, loses every word; Q is unknown while VDD is
//                 off and until the next read;
//   inside        the latched address or data (AL, DL) moving while a word line is high, or the
//                 write drivers letting go or the precharge turning on under a live word line,
//                 makes every word touched in the access unknown, and Q too if the output latch
//                 is open; a write word line shorter than the cell's flip time leaves its word
//                 unknown.
// Each event at the pins or in retention is counted in pin_violations, inside in
// internal_violations (a supply turned off is none); the first five of each kind are reported.
//
// Timing figures (ns), for the supply range that LOW_VDD names:
//                              0.9 V to below 1.08 V   1.08 V to 1.32 V   source
//   minimum period, 50% duty        20                    10              datasheet
//   setup of A D CE WE RST_N         2                     1              datasheet
//   hold of A D CE WE RST_N          0.4                   0.4            datasheet
//   access, CLK rise to Q valid      3.10                  3.10           datasheet's 3.03 (worst corner,
//                                                                          0.9 V), rounded up; one
//                                                                          sg13g2_inv_1 on each Q
//   Q held after CLK rise            0.25                  0.25           below the earliest Q move (the
//                                                                          replica's enable, ff)
//   t_wake, SLP falling to access   40                    40              datasheet (two 0.9 V periods)
// The decoder's delays below are its slowest corner at 0.9 V (benches/rowdec.sp, ss, -40 C); the
// 1.08 V range keeps them: a later end of the access only narrows the latches' open phase, which
// the bench's inputs still meet at the setup time.
`timescale 1ns / 1ps

module dactyl #(
    parameter int LOW_VDD = 1,      // 1: 0.9 V to below 1.08 V; 0: 1.08 V to 1.32 V
    parameter int VERBOSE = 1       // 1: report the first few violations of each kind
) (
`ifdef USE_POWER_PINS
    inout  wire         VDDA,
    inout  wire         VDD,
    inout  wire         VSS,
`endif
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic        SLP,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);
    // ---- the datasheet's timing ----------------------------------------------------------------
    localparam real T_PERIOD = LOW_VDD ? 20.0 : 10.0;
    localparam real T_SETUP  = LOW_VDD ? 2.0 : 1.0;
    localparam real T_HOLD   = 0.4;
    localparam real T_ACCESS = 3.10;
    localparam real T_QHOLD  = 0.25;
    localparam real T_WAKE   = 40.0;

    // ---- the decoder's and the array's delays ----------------------------------------------------
    // From the row decoder's bench at its slowest (benches/rowdec.sp, ss, 0.9 V, -40 C, schematic,
    // one `signoff sim` run): CLK rising to the last word line at 50%, 1.36 to 1.74 ns; CLK falling
    // to the last word line below 10%, 1.41 to 1.71 ns; CLK falling to LOPEN rising, 2.30 to
    // 2.61 ns; CLK rising to LOPEN falling, 0.16 ns. The write's flip from the write bench.
    localparam real T_WL_ON     = 1.74;  // gated clock rising to the word line at 50%
    localparam real T_WL_OFF    = 1.71;  // gated clock falling to the word line below 10%
    localparam real T_DWL_OFF   = 2.30;  // gated clock falling to the dummy word line low
    localparam real T_LOPEN_ON  = 0.30;  // DWL falling to LOPEN rising (the latches open)
    localparam real T_LOPEN_OFF = 0.16;  // CLK rising to LOPEN falling (the latches shut)
    localparam real T_GATE      = 0.15;  // WDEN and PCHB gates
    localparam real T_FLIP      = 0.34;  // write word line up to the cell's flip (ss, mean + 3 sigma)
    // read word line up to the sense output, so that Q is valid T_ACCESS after CLK rises
    localparam real T_RWL_SO    = T_ACCESS - T_QHOLD - T_WL_ON;

    localparam int NW = 16;  // words (rows)
    localparam int NB = 16;  // bits a word (columns)
    localparam int REPORTS = 5;

    // ---- the supplies --------------------------------------------------------------------------
`ifdef USE_POWER_PINS
    wire vdda_on = (VDDA === 1'b1) && (VSS === 1'b0);
    wire vdd_on  = (VDD === 1'b1) && (VSS === 1'b0);
`else
    wire vdda_on = 1'b1;
    wire vdd_on  = 1'b1;
`endif

    // ---- the control: the real RTL ---------------------------------------------------------------
    logic [3:0]  AL;
    logic [15:0] DL;
    logic        WCLK, RCLK, WSEL, LOPEN;

    dactyl_ctrl u_ctrl (
        .CLK(CLK), .LOPEN(LOPEN), .RST_N(RST_N), .CE(CE), .WE(WE), .A(A), .D(D),
        .AL(AL), .DL(DL), .WCLK(WCLK), .RCLK(RCLK), .WSEL(WSEL)
    );

    // ---- state of the blocks below (declared here, used by the checks) -------------------------
    logic [NW-1:0] wwl, rwl;          // write and read word lines
    logic          dwl, wden, pchb;   // dummy word line, write-driver enable, precharge (low: on)
    logic [NB-1:0] mem [NW];          // the array
    logic [NB-1:0] so = 'x;           // the senses' outputs
    logic          w_bad = 1'b0;      // the write in progress is corrupt
    logic          r_bad = 1'b0;      // the read in progress is corrupt
    logic [NB-1:0] q_lat = 'x;        // the output latches

    // ---- timing checks at the pins ---------------------------------------------------------------
    // Times in integer picoseconds, so that a change exactly at a limit meets it.
    function automatic longint ps(input realtime t);
        return longint'(t * 1000.0);
    endfunction

    localparam longint P_SETUP = longint'(T_SETUP * 1000.0);
    localparam longint P_HOLD = longint'(T_HOLD * 1000.0);
    localparam longint P_PERIOD = longint'(T_PERIOD * 1000.0);
    localparam longint P_HALF = P_PERIOD / 2;
    localparam longint P_WAKE = longint'(T_WAKE * 1000.0);
    localparam longint NEVER = -64'sd1000000000;

    int pin_violations = 0;
    int internal_violations = 0;

    // Latched pins made unknown for the current access by a violation; cleared when the input
    // latches open again (LOPEN rising), since they then take the pins afresh.
    logic [3:0]  xa = '0;
    logic [15:0] xd = '0;
    logic        xc = 1'b0;   // CE, WE or RST_N, or the clock itself: the whole access

    longint t_rise = NEVER, t_fall = NEVER;
    longint t_a[4], t_d[NB], t_ce = NEVER, t_we = NEVER, t_rst = NEVER;
    longint t_access = NEVER;     // the last access's CLK rise
    longint t_slp_fall = NEVER;   // SLP's last fall
    longint t_rst_low = 0;        // RST_N low since (if low)
    longint t_vdd_on = 0;         // VDD on since (if on)
    logic   ctrl_lost = 1'b0;     // VDD was off and the exit's reset has not come yet
    initial begin
        foreach (t_a[i]) t_a[i] = NEVER;
        foreach (t_d[i]) t_d[i] = NEVER;
    end

    task automatic pin_violation(input string what);
        pin_violations++;
        if (VERBOSE && pin_violations <= REPORTS)
            $display("dactyl: %.3f ns: %s", $realtime, what);
    endtask

    function automatic logic setup_bad(input longint t_change, input longint now);
        return (now - t_change) < P_SETUP;
    endfunction

    function automatic logic hold_bad(input longint now);
        return (t_rise != NEVER) && (now - t_rise) < P_HOLD;
    endfunction

    always @(posedge CLK) begin : clk_rise
        longint now;
        now = ps($realtime);
        if (t_rise != NEVER && now - t_rise < P_PERIOD) begin
            pin_violation("CLK period shorter than the minimum");
            xc = 1'b1; xa = '1; xd = '1;
        end
        if (t_fall != NEVER && now - t_fall < P_HALF) begin
            pin_violation("CLK low phase shorter than half the minimum period");
            xc = 1'b1; xa = '1; xd = '1;
        end
        for (int i = 0; i < 4; i++)
            if (setup_bad(t_a[i], now)) begin xa[i] = 1'b1; pin_violation($sformatf("setup of A[%0d]", i)); end
        for (int i = 0; i < NB; i++)
            if (setup_bad(t_d[i], now)) begin xd[i] = 1'b1; pin_violation($sformatf("setup of D[%0d]", i)); end
        if (setup_bad(t_ce, now))  begin xc = 1'b1; pin_violation("setup of CE"); end
        if (setup_bad(t_we, now))  begin xc = 1'b1; pin_violation("setup of WE"); end
        if (setup_bad(t_rst, now)) begin xc = 1'b1; pin_violation("setup of RST_N"); end
        // the exit's reset: RST_N low over the CLK low phase (since VDD came on) and at this edge
        if (ctrl_lost && vdd_on && RST_N === 1'b0 &&
            t_rst_low <= ((t_fall > t_vdd_on) ? t_fall : t_vdd_on))
            ctrl_lost = 1'b0;
        if (CE !== 1'b0 && RST_N !== 1'b0) begin
            if (SLP !== 1'b0)
                bad_access("an access in retention (SLP not low)");
            else if (!vdda_on || !vdd_on)
                bad_access("an access with a supply off");
            else if (ctrl_lost)
                bad_access("an access after VDD was off, before the exit's reset");
            else if (t_slp_fall != NEVER && now - t_slp_fall < P_WAKE)
                bad_access("an access sooner than t_wake after SLP fell");
            t_access = now;
        end
        t_rise = now;
    end

    always @(negedge CLK) begin : clk_fall
        longint now;
        now = ps($realtime);
        if (t_rise != NEVER && now - t_rise < P_HALF) begin
            pin_violation("CLK high phase shorter than half the minimum period");
            corrupt_access("CLK high phase short");
        end
        t_fall = now;
    end

    for (genvar i = 0; i < 4; i++) begin : g_chk_a
        always @(A[i]) begin
            t_a[i] = ps($realtime);
            if (hold_bad(t_a[i])) begin xa[i] = 1'b1; pin_violation($sformatf("hold of A[%0d]", i)); end
        end
    end
    for (genvar i = 0; i < NB; i++) begin : g_chk_d
        always @(D[i]) begin
            t_d[i] = ps($realtime);
            if (hold_bad(t_d[i])) begin xd[i] = 1'b1; pin_violation($sformatf("hold of D[%0d]", i)); end
        end
    end
    always @(CE) begin
        t_ce = ps($realtime);
        if (hold_bad(t_ce)) begin xc = 1'b1; pin_violation("hold of CE"); end
    end
    always @(WE) begin
        t_we = ps($realtime);
        if (hold_bad(t_we)) begin xc = 1'b1; pin_violation("hold of WE"); end
    end
    always @(RST_N) begin
        t_rst = ps($realtime);
        if (RST_N === 1'b0) t_rst_low = t_rst;
        if (hold_bad(t_rst)) begin xc = 1'b1; pin_violation("hold of RST_N"); end
    end
    // SLP moves only with CLK low and a period after the last access's CLK rise (its setting at
    // time 0 aside)
    always @(SLP) begin : slp_change
        longint now;
        now = ps($realtime);
        if (now > 0) begin
            if (CLK !== 1'b0) pin_violation("SLP moved while CLK was high");
            else if (t_access != NEVER && now - t_access < P_PERIOD)
                pin_violation("SLP moved within a period of an access");
            if (SLP === 1'b0) t_slp_fall = now;
        end
        if (SLP !== 1'b0 && (wwl !== '0 || rwl !== '0 || dwl !== 1'b0)) corrupt_access("SLP rose");
    end

    // An access that retention forbids: its word (every word if A is unknown) and Q unknown, and
    // the gated clocks and WSEL unknown for it.
    task automatic bad_access(input string what);
        pin_violation(what);
        xc = 1'b1;
        if ($isunknown(A)) foreach (mem[r]) mem[r] = 'x;
        else mem[A] = 'x;
        so = 'x;
        q_lat = 'x;
    endtask

    // What the blocks below see of the control's outputs: unknown where a pin was violated.
    logic [3:0]  al_v;
    logic [15:0] dl_v;
    logic        wclk_v, rclk_v, wsel_v;
    always_comb begin
        for (int i = 0; i < 4; i++) al_v[i] = xa[i] ? 1'bx : AL[i];
        for (int i = 0; i < NB; i++) dl_v[i] = xd[i] ? 1'bx : DL[i];
        // a gated clock is low while CLK is low whatever its enable; high or not, unknown, if not
        wclk_v = (xc && CLK !== 1'b0) ? 1'bx : WCLK;
        rclk_v = (xc && CLK !== 1'b0) ? 1'bx : RCLK;
        wsel_v = xc ? 1'bx : WSEL;
    end

    // ---- row decoder (behavioural) ---------------------------------------------------------------
    for (genvar r = 0; r < NW; r++) begin : g_rows
        assign #(T_WL_ON, T_WL_OFF) wwl[r] = wclk_v & (al_v == 4'(r)) & ~SLP;
        assign #(T_WL_ON, T_WL_OFF) rwl[r] = rclk_v & (al_v == 4'(r)) & ~SLP;
    end
    // the dummy row copies a row's enable path on a heavier load: up with the rows, down last
    assign #(T_WL_ON, T_DWL_OFF) dwl = (wclk_v | rclk_v) & ~SLP;
    // the latches shut shortly after CLK rises and open only once DWL is down (design review R1)
    assign #(T_LOPEN_ON, T_LOPEN_OFF) LOPEN = ~CLK & ~dwl;
    // write drivers from CLK, ahead of the word line, until DWL is down (R12)
    assign #(T_GATE) wden = wsel_v & (CLK | dwl);
    // precharge and restore off from CLK rising until DWL and WDEN are down
    assign #(T_GATE) pchb = CLK | dwl | wden;

    always @(posedge LOPEN) begin
        xa = '0; xd = '0; xc = 1'b0;
    end

    // ---- array, write drivers ---------------------------------------------------------------------
    initial foreach (mem[r]) mem[r] = 'x;   // unknown at power-up

    // the supplies: VDDA off loses the words, and so does VDD off with the word lines not clamped;
    // VDD off loses the output latches and the control's latched CE and WE
    always @(vdda_on or vdd_on or SLP) begin
        if (!vdda_on || (!vdd_on && SLP !== 1'b1)) foreach (mem[r]) mem[r] = 'x;
    end
    always @(vdd_on) begin
        if (!vdd_on) begin
            if ($realtime > 0) ctrl_lost = 1'b1;   // not the supplies' settling at time 0
            so = 'x;
            q_lat = 'x;
        end else t_vdd_on = ps($realtime);
    end

    realtime       t_wwl_on [NW];

    task automatic internal_violation(input string what);
        internal_violations++;
        if (VERBOSE && internal_violations <= REPORTS)
            $display("dactyl: %.3f ns: %s", $realtime, what);
    endtask

    // Every word touched by the access in progress becomes unknown, and so does Q if its latch is
    // open (or might be).
    task automatic corrupt_access(input string why);
        for (int r = 0; r < NW; r++)
            if (wwl[r] !== 1'b0) mem[r] = 'x;
        w_bad = 1'b1;
        r_bad = 1'b1;
        so = 'x;
    endtask

    always @(al_v) begin
        if (wwl !== '0 || rwl !== '0) begin
            internal_violation("the latched address moved under a live word line");
            corrupt_access("AL moved");
        end
    end
    always @(dl_v) begin
        if (wwl !== '0) begin
            internal_violation("the latched data moved under a live write word line");
            corrupt_access("DL moved");
        end
    end
    always @(wden) begin
        if (wden !== 1'b1 && wwl !== '0) begin
            internal_violation("the write drivers let go under a live write word line");
            corrupt_access("WDEN fell");
        end
    end
    // precharge and restore on (PCHB low) against a live word line: a read disturb on a cell sized
    // for writes, and a read bit-line pulled both ways (orderings 1 and 2)
    always @(pchb or wwl or rwl) begin
        if (pchb !== 1'b1 && (wwl !== '0 || rwl !== '0)) begin
            internal_violation("precharge on under a live word line");
            corrupt_access("PCHB low");
        end
    end

    // A pulse writes its row at its end, if it was high (never unknown) for the cell's flip time,
    // with the drivers on and the data still throughout; any unknown on the line during the pulse
    // (the row may or may not have been selected) leaves the word unknown.
    logic [NW-1:0] w_unk = '0;
    for (genvar r = 0; r < NW; r++) begin : g_write
        always @(wwl[r]) begin
            case (wwl[r])
                1'b1: begin
                    t_wwl_on[r] = $realtime;
                    if (wden !== 1'b1) begin
                        internal_violation("a write word line rose without the write drivers");
                        w_bad = 1'b1;
                    end
                end
                1'b0: begin
                    if (w_unk[r] || w_bad || $isunknown(dl_v) || !vdda_on ||
                        ($realtime - t_wwl_on[r]) < T_FLIP)
                        mem[r] = 'x;
                    else
                        mem[r] = dl_v;
                    w_unk[r] = 1'b0;
                end
                default: begin
                    mem[r] = 'x;
                    w_unk[r] = 1'b1;
                end
            endcase
        end
    end

    // ---- read bit-lines, senses and output latches --------------------------------------------------
    // so: the senses' outputs. Known only T_RWL_SO after a read word line rose with the others
    // still, and unknown whenever no read is under way (the read bit-lines carry no word then).
    // Each change of the read word lines starts a new read (r_gen); its result, scheduled through
    // r_done, counts only if no later change came before it.
    int unsigned r_gen = 0;
    int unsigned r_done = 0;

    function automatic logic [NB-1:0] read_bitlines();
        // a read bit-line stays high unless a cell on a live read word line stores 0
        logic [NB-1:0] rbl;
        rbl = '1;
        if (!vdda_on) return 'x;
        for (int r = 0; r < NW; r++)
            if (rwl[r] !== 1'b0) rbl = rbl & ((rwl[r] === 1'b1) ? mem[r] : (mem[r] | 'x));
        return rbl;
    endfunction

    always @(rwl) begin
        r_gen = r_gen + 1;
        so = 'x;
        if (rwl !== '0 && !$isunknown(rwl)) r_done <= #(T_RWL_SO) r_gen;
    end
    always @(r_done) begin
        if (r_done == r_gen && !r_bad) so = read_bitlines();
    end

    always @(negedge dwl) begin
        // end of the access: the next one starts clean
        w_bad = 1'b0;
        r_bad = 1'b0;
    end

    // output stage and its hold latch, enabled while RCLK is high (on VDD)
    logic [NB-1:0] q_out = 'x;
    always @(rclk_v or so) begin
        if (rclk_v === 1'b1) q_lat = so;
        else if (rclk_v !== 1'b0) q_lat = 'x;
    end
    always @(q_lat) q_out <= #(T_QHOLD) q_lat;
    assign Q = vdd_on ? q_out : 'x;

    // the checks' totals, once at the end of the simulation
    final begin
        if (VERBOSE)
            $display("dactyl: %0d pin violations, %0d internal violations",
                     pin_violations, internal_violations);
    end
endmodule
