// dactyl_tb: self-checking bench of the control logic inside the macro's behavioural model
// (architecture section 8; rtl/dactyl.sv around rtl/dactyl_ctrl.sv).
//
// Traffic: CYCLES clock cycles at the datasheet's minimum period for the supply range (LOW_VDD),
// from a fixed seed. The first 16 cycles write every word; then each cycle is a read (40%), a
// write (35%), an idle cycle with CE = 0 (13%) or a reset cycle with RST_N low (12%, CE and WE
// random, so that a reset meets live writes and reads, design review R3). The pins a cycle does not
// use (A and D of an idle cycle, D of a read, all but RST_N in a reset cycle) are driven unknown or
// random. Each group of pins (A; D; CE and WE; RST_N) takes, each cycle, one of four timings for
// its change from the last cycle's value to this cycle's:
//   hold   at the datasheet's hold time after the last CLK rise (a user's flip-flops), exactly
//   setup  unknown or random from the hold time on, then the new value exactly at the setup time
//          before this cycle's CLK rise
//   fall   the old value held through CLK falling, then the new value 50 ps after it, while the
//          last access's word line is still high (design review R1; the datasheet allows it)
//   late   unknown or random from the hold time on, then the new value at a random time between
//          CLK falling and the setup time
// RST_N thus moves at its setup and hold limits like CE (design review R16).
//
// Scoreboard: a reference memory updated at each CLK rise by the cycle's own pins (an access when
// CE and RST_N are both high there). Checks, each counted once if it fails:
//   - after a read, Q equals the word 1 ps after T_ACCESS and again at CLK falling;
//   - in every cycle after the first read, Q still holds the last read's word 1 ps before
//     T_QHOLD after CLK rises (Q holds through idle, write and reset cycles).
// An unknown Q where the scoreboard expects data fails the check like a wrong bit.
//
// Retention, after the traffic, on a clock of its own held low between its cycles: every word
// written afresh, an idle cycle, SLP up, the pins unknown and VDD off for 1 us with VDDA on, RST_N
// low and VDD up, the exit's reset cycle (CE unknown), SLP down, and from exactly t_wake on every
// word read back at the minimum period, Q checked as above (retention_checks; failures count them
// too). Needs USE_POWER_PINS.
//
// Prints `logic.failures = N` and the traffic's counts; the model prints its violations.
`timescale 1ns / 1ps

module dactyl_tb #(
    parameter int LOW_VDD = 1,
    parameter int CYCLES  = 20000,
    parameter int SEED    = 7
);
    localparam real T      = LOW_VDD ? 20.0 : 10.0;   // minimum period
    localparam real TSU    = LOW_VDD ? 2.0 : 1.0;     // setup
    localparam real TH     = 0.4;                     // hold
    localparam real TACC   = 3.10;                    // access
    localparam real TQH    = 0.25;                    // Q held after CLK rises
    localparam real TFALL  = 0.05;                    // "fall" timing: after CLK falls
    localparam real TEPS   = 0.001;                   // 1 ps
    localparam real TWAKE  = 40.0;                    // SLP falling to the first access

    logic        CLK = 1'b0;
    logic        RST_N, CE, WE;
    logic        SLP = 1'b0;
    logic [3:0]  A;
    logic [15:0] D;
    wire  [15:0] Q;
    logic        vdda = 1'b1, vdd = 1'b1;
    wire         VDDA = vdda, VDD = vdd, VSS = 1'b0;

    dactyl #(.LOW_VDD(LOW_VDD)) dut (
        .VDDA(VDDA), .VDD(VDD), .VSS(VSS),
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .SLP(SLP), .A(A), .D(D), .Q(Q)
    );

    // ---- a fixed-seed generator (xorshift32), the same on any simulator -------------------------
    int unsigned rng = SEED;
    function automatic int unsigned rnd();
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return rng;
    endfunction
    function automatic int unsigned pick(input int unsigned n);   // 0 .. n-1
        return rnd() % n;
    endfunction

    // ---- the cycle plan --------------------------------------------------------------------------
    typedef enum int {OP_READ, OP_WRITE, OP_IDLE, OP_RESET} op_t;
    typedef enum int {TM_HOLD, TM_SETUP, TM_FALL, TM_LATE} tm_t;

    typedef struct packed {
        op_t         op;
        logic        rst_n, ce, we;
        logic [3:0]  a;
        logic [15:0] d;
        tm_t         tm_a, tm_d, tm_c, tm_r;
    } cyc_t;

    function automatic cyc_t plan(input int k);
        cyc_t c;
        int unsigned p;
        if (k < 16) c.op = OP_WRITE;
        else begin
            p = pick(100);
            c.op = (p < 40) ? OP_READ : (p < 75) ? OP_WRITE : (p < 88) ? OP_IDLE : OP_RESET;
        end
        c.rst_n = 1'b1;
        c.a = (k < 16) ? 4'(k) : 4'(pick(16));
        c.d = 16'(rnd());
        case (c.op)
            OP_READ:  begin c.ce = 1'b1; c.we = 1'b0; if (pick(2)) c.d = 'x; end
            OP_WRITE: begin c.ce = 1'b1; c.we = 1'b1; end
            OP_IDLE:  begin
                c.ce = 1'b0; c.we = pick(3) == 0 ? 1'bx : 1'(pick(2));
                if (pick(2)) c.a = 'x;
                if (pick(2)) c.d = 'x;
            end
            OP_RESET: begin
                c.rst_n = 1'b0;
                c.ce = pick(4) == 0 ? 1'bx : 1'(pick(2));
                c.we = pick(4) == 0 ? 1'bx : 1'(pick(2));
                if (pick(4) == 0) c.a = 'x;
                if (pick(4) == 0) c.d = 'x;
            end
        endcase
        if (k < 16) begin
            c.tm_a = TM_HOLD; c.tm_d = TM_HOLD; c.tm_c = TM_HOLD; c.tm_r = TM_HOLD;
        end else begin
            c.tm_a = tm_t'(pick(4)); c.tm_d = tm_t'(pick(4));
            c.tm_c = tm_t'(pick(4)); c.tm_r = tm_t'(pick(4));
        end
        return c;
    endfunction

    // filler between the hold time and the new value: unknown or random
    function automatic logic [15:0] filler();
        return pick(2) ? 16'bx : 16'(rnd());
    endfunction

    // ---- drive one group of pins for the next cycle, starting at the last CLK rise -------------
    // g: 0 A, 1 D, 2 CE and WE, 3 RST_N
    task automatic put(input int g, input logic [15:0] v);
        case (g)
            0: A = v[3:0];
            1: D = v;
            2: begin CE = v[1]; WE = v[0]; end
            3: RST_N = v[0];
        endcase
    endtask

    task automatic drive(input int g, input tm_t tm, input logic [15:0] v, input real late);
        case (tm)
            TM_HOLD:  begin #(TH) put(g, v); end
            TM_SETUP: begin #(TH) put(g, filler()); #(T - TSU - TH) put(g, v); end
            TM_FALL:  begin #(T / 2 + TFALL) put(g, v); end
            TM_LATE:  begin #(TH) put(g, filler()); #(late - TH) put(g, v); end
        endcase
    endtask

    function automatic real late_time();
        // between CLK falling (after it, by TFALL) and the setup time, on the 1 ps grid
        int unsigned span;
        span = int'((T / 2 - TSU - TFALL) * 1000.0);
        return T / 2 + TFALL + real'(pick(span + 1)) / 1000.0;
    endfunction

    // ---- clock -----------------------------------------------------------------------------------
    // cycle k's CLK rises at (k + 1) T; 50% duty; one idle cycle after the last, then the
    // retention phase drives CLK
    initial begin
        repeat (CYCLES + 1) begin
            #(T / 2) CLK = 1'b0;
            #(T / 2) CLK = 1'b1;
        end
        #(T / 2) CLK = 1'b0;
    end

    // ---- stimulus and scoreboard ----------------------------------------------------------------
    logic [15:0] ref_mem [16];
    logic [15:0] last_q;
    logic        q_defined = 1'b0;
    int failures = 0, checks = 0, ret_checks = 0;
    int n_read = 0, n_write = 0, n_idle = 0, n_reset = 0, n_reset_access = 0;
    int n_tm [4] = '{0, 0, 0, 0};

    task automatic check_q(input logic [15:0] want, input string when, input int k);
        checks++;
        if (Q !== want) begin
            failures++;
            if (failures <= 10)
                $display("FAIL cycle %0d (%s) at %.3f ns: Q = %h, expected %h", k, when, $realtime, Q, want);
        end
    endtask

    // What each cycle's checks expect, written by the main process at the cycle's CLK rise and
    // read by the checker at least T_QHOLD - 1 ps later.
    logic        exp_read [CYCLES];   // the cycle is a read
    logic [15:0] exp_word [CYCLES];   // the word it reads
    logic        exp_held [CYCLES];   // Q holds a defined word from an earlier read
    logic [15:0] exp_last [CYCLES];   // that word

    initial begin : checks_of_q
        for (int k = 0; k < CYCLES; k++) begin
            @(posedge CLK);
            #(TQH - TEPS);
            if (exp_held[k]) check_q(exp_last[k], "held", k);
            #(TACC + TEPS - (TQH - TEPS));
            if (exp_read[k]) check_q(exp_word[k], "T_ACCESS", k);
            #(T / 2 - TACC - TEPS);
            if (exp_read[k]) check_q(exp_word[k], "CLK falling", k);
        end
    end

    // ---- retention --------------------------------------------------------------------------------
    // one cycle of the retention phase's clock, from its rise: the next cycle's pins at the hold
    // time, and Q checked at T_ACCESS and at CLK falling when the cycle reads `want`
    int rk = CYCLES + 1;   // the retention phase's cycles, numbered on from the traffic's
    task automatic mcycle(input logic rd, input logic [15:0] want, input logic rst_n,
                          input logic ce, input logic we, input logic [3:0] a, input logic [15:0] d);
        CLK = 1'b1;
        #(TH) begin RST_N = rst_n; CE = ce; WE = we; A = a; D = d; end
        #(TACC + TEPS - TH) if (rd) begin ret_checks++; check_q(want, "retention, T_ACCESS", rk); end
        #(T / 2 - TACC - TEPS) if (rd) begin ret_checks++; check_q(want, "retention, CLK falling", rk); end
        CLK = 1'b0;
        #(T / 2);
        rk++;
    endtask

    // starts with CLK low, at least a period after the last rise, the pins of an idle cycle set
    task automatic retention();
        logic [15:0] w [16];
        foreach (w[i]) w[i] = 16'(rnd());
        CE = 1'b1; WE = 1'b1; A = 4'd0; D = w[0];
        #(T / 2);
        for (int i = 0; i < 16; i++)
            if (i < 15) mcycle(1'b0, 'x, 1'b1, 1'b1, 1'b1, 4'(i + 1), w[i + 1]);
            else mcycle(1'b0, 'x, 1'b1, 1'b0, 1'bx, 'x, 'x);
        foreach (ref_mem[i]) ref_mem[i] = w[i];
        // entry: an idle cycle, CLK held low, SLP up, the user's pins and VDD down
        mcycle(1'b0, 'x, 1'b1, 1'b0, 1'bx, 'x, 'x);
        SLP = 1'b1;
        #(T) begin RST_N = 1'bx; CE = 1'bx; end
        vdd = 1'b0;
        #(1000.0);
        // exit: RST_N low, VDD up, the reset cycle, SLP down, the first read at t_wake
        RST_N = 1'b0;
        #(T) vdd = 1'b1;
        #(T);
        mcycle(1'b0, 'x, 1'b1, 1'b0, 1'bx, 'x, 'x);
        SLP = 1'b0;
        #(TSU) begin CE = 1'b1; WE = 1'b0; A = 4'd0; end
        #(TWAKE - TSU);
        for (int i = 0; i < 16; i++)
            if (i < 15) mcycle(1'b1, ref_mem[i], 1'b1, 1'b1, 1'b0, 4'(i + 1), 'x);
            else mcycle(1'b1, ref_mem[i], 1'b1, 1'b0, 1'bx, 'x, 'x);
        mcycle(1'b0, 'x, 1'b1, 1'b0, 1'bx, 'x, 'x);
    endtask

    initial begin : main
        cyc_t c;
        real lt;
        foreach (ref_mem[i]) ref_mem[i] = 'x;
        // before cycle 0: the pins of cycle 0 from time 0
        c = plan(0);
        A = c.a; D = c.d; CE = c.ce; WE = c.we; RST_N = c.rst_n;
        for (int k = 0; k < CYCLES; k++) begin
            @(posedge CLK);
            // the scoreboard takes this cycle's pins as the datasheet says they are sampled:
            // an access when CE and RST_N are both high at the rise
            exp_held[k] = q_defined;
            exp_last[k] = last_q;
            exp_read[k] = (c.rst_n === 1'b1 && c.ce === 1'b1 && c.we === 1'b0);
            exp_word[k] = ref_mem[c.a];
            if (c.rst_n === 1'b1 && c.ce === 1'b1 && c.we === 1'b1) ref_mem[c.a] = c.d;
            if (exp_read[k]) begin
                last_q = exp_word[k];
                q_defined = 1'b1;
            end
            case (c.op)
                OP_READ: n_read++;
                OP_WRITE: n_write++;
                OP_IDLE: n_idle++;
                OP_RESET: begin n_reset++; if (c.ce === 1'b1) n_reset_access++; end
            endcase
            // the next cycle's pins, each group at its own timing
            if (k + 1 < CYCLES) begin
                c = plan(k + 1);
                lt = late_time();
                n_tm[c.tm_a]++; n_tm[c.tm_d]++; n_tm[c.tm_c]++; n_tm[c.tm_r]++;
                fork
                    drive(0, c.tm_a, {12'b0, c.a}, lt);
                    drive(1, c.tm_d, c.d, lt);
                    drive(2, c.tm_c, {14'b0, c.ce, c.we}, lt);
                    drive(3, c.tm_r, {15'b0, c.rst_n}, lt);
                join_none
            end
        end
        // the last cycle's pins are held; the next rise is idle
        #(TH) begin CE = 1'b0; RST_N = 1'b1; A = 'x; D = 'x; WE = 'x; end
        #(2 * T - TH);
        retention();
        $display("logic.cycles = %0d", CYCLES);
        $display("logic.reads = %0d", n_read);
        $display("logic.writes = %0d", n_write);
        $display("logic.idles = %0d", n_idle);
        $display("logic.resets = %0d", n_reset);
        $display("logic.resets_over_access = %0d", n_reset_access);
        $display("logic.timing_hold = %0d", n_tm[TM_HOLD]);
        $display("logic.timing_setup = %0d", n_tm[TM_SETUP]);
        $display("logic.timing_fall = %0d", n_tm[TM_FALL]);
        $display("logic.timing_late = %0d", n_tm[TM_LATE]);
        $display("logic.checks = %0d", checks);
        $display("logic.retention_checks = %0d", ret_checks);
        $display("logic.pin_violations = %0d", dut.pin_violations);
        $display("logic.internal_violations = %0d", dut.internal_violations);
        $display("logic.failures = %0d", failures);
        $finish;
    end
endmodule
