// dactyl_checks_tb: a test of the behavioural model's own timing checks (rtl/dactyl.sv), so that
// the logic bench's inputs "exactly at the setup and hold limits" mean something: a pin that moves
// exactly at its limit must leave the access right, and one that moves 1 ps inside the limit must
// leave unknown what a real macro could corrupt.
//
// Each case writes a word and reads it back (or only reads), one pin moved at a chosen time around
// the CLK rise of the access; CLK at the minimum period for LOW_VDD. Expected: the word read right
// (the limit met) or unknown bits on Q (the limit missed by 1 ps).
//
// Then retention, on a clock held low between its cycles: a full retention cycle (VDD off, VDDA
// kept, the exit's reset, the first read exactly at t_wake) keeps every word, and so does one with
// VDD kept; an access in retention, one 1 ps before t_wake and one after VDD came back without the
// exit's reset (or after one short of the CLK low phase) leave Q and their word unknown, the other
// words kept, and each counts one pin violation (the one in retention with every word line held
// low); VDD off with SLP low, or VDDA off, loses the words, and Q is unknown while VDD is off;
// SLP moving while CLK is high, or 1 ps inside a period of an access's CLK rise, counts one (at the
// period, none). Needs USE_POWER_PINS. Prints `logic.model_check_cases = N` and
// `logic.model_check_failed = N`; tb/run.sh fails the logic bench unless none failed.
`timescale 1ns / 1ps

module dactyl_checks_tb #(
    parameter int LOW_VDD = 1
);
    localparam real T    = LOW_VDD ? 20.0 : 10.0;
    localparam real TSU  = LOW_VDD ? 2.0 : 1.0;
    localparam real TH   = 0.4;
    localparam real TACC = 3.10;
    localparam real PS   = 0.001;
    localparam real TWAKE = 40.0;
    localparam real T_WL_UP = 2.0;   // past the model's CLK rise to word line, 1.74 ns

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1, CE = 1'b0, WE = 1'b0;
    logic        SLP = 1'b0;
    logic [3:0]  A = 4'd0;
    logic [15:0] D = 16'd0;
    wire  [15:0] Q;
    logic        vdda = 1'b1, vdd = 1'b1;
    wire         VDDA = vdda, VDD = vdd, VSS = 1'b0;

    dactyl #(.LOW_VDD(LOW_VDD), .VERBOSE(0)) dut (
        .VDDA(VDDA), .VDD(VDD), .VSS(VSS),
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .SLP(SLP), .A(A), .D(D), .Q(Q)
    );

    logic free = 1'b1;            // the free clock; the retention cases drive CLK themselves
    always #(T / 2) if (free) CLK = ~CLK;   // rises at T, 2T, ...

    typedef enum int {P_NONE, P_A_SETUP, P_D_SETUP, P_CE_SETUP, P_RST_SETUP, P_D_HOLD, P_A_HOLD, P_WE_HOLD, P_RST_HOLD} pin_t;

    int cases = 0, failed = 0;
    real rise = 0.0;               // the CLK rise of the access under test

    task automatic wait_to(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // idle cycles, all pins steady and known, so that each case starts clean
    task automatic settle();
        wait_to($realtime + 0.0);
        @(posedge CLK); #(TH);
        CE = 1'b0; WE = 1'b0; RST_N = 1'b1;
        @(posedge CLK); #(TH);
        @(posedge CLK);
        rise = $realtime + T;      // the next rise
    endtask

    // a read of word a at the rise after next, its Q checked at T_ACCESS
    task automatic read_back(input logic [3:0] a, input logic [15:0] want, input logic expect_x,
                             input string name);
        @(posedge CLK); #(TH);
        CE = 1'b1; WE = 1'b0; A = a;
        @(posedge CLK); #(TH);
        CE = 1'b0;
        #(TACC - TH + PS);
        cases++;
        if (expect_x ? !$isunknown(Q) : (Q !== want)) begin
            failed++;
            if (expect_x) $display("MODEL CHECK FAILED: %s: Q = %h, expected unknown bits", name, Q);
            else $display("MODEL CHECK FAILED: %s: Q = %h, expected %h", name, Q, want);
        end
    endtask

    // write d to word a at `rise`, every pin set at the hold time of the rise before, except the
    // one named, which moves from its old value to the case's at rise + dt (dt < 0: before)
    task automatic write_case(input logic [3:0] a, input logic [15:0] d, input pin_t pin,
                              input real dt);
        wait_to(rise - T + TH);
        CE = 1'b1; WE = 1'b1; A = a; D = d; RST_N = 1'b1;
        case (pin)
            P_A_SETUP: begin A = a ^ 4'b0001; wait_to(rise + dt); A = a; end
            P_D_SETUP: begin D = ~d; wait_to(rise + dt); D = d; end
            P_CE_SETUP: begin CE = 1'b0; wait_to(rise + dt); CE = 1'b1; end
            P_RST_SETUP: begin RST_N = 1'b0; wait_to(rise + dt); RST_N = 1'b1; end
            P_D_HOLD: begin wait_to(rise + dt); D = ~d; end
            P_A_HOLD: begin wait_to(rise + dt); A = a ^ 4'b0001; end
            P_WE_HOLD: begin wait_to(rise + dt); WE = 1'b0; end
            P_RST_HOLD: begin wait_to(rise + dt); RST_N = 1'b0; end
            default: ;
        endcase
        wait_to(rise + TH);
        CE = 1'b0; WE = 1'b0; RST_N = 1'b1;
    endtask

    task automatic one(input pin_t pin, input real dt, input logic expect_x,
                       input logic [3:0] a, input logic [15:0] d);
        string name;
        name = $sformatf("%s at %.3f ns", pin.name(), dt);
        settle();
        write_case(a, d, pin, dt);
        read_back(a, d, expect_x, name);
    endtask

    // ---- retention, on a clock held low between its cycles --------------------------------------
    typedef enum int {C_NONE, C_WORD, C_UNKNOWN} chk_t;

    function automatic logic [15:0] word(input logic [15:0] seed, input int a);
        return seed ^ (16'h1111 * 16'(a + 1));
    endfunction

    task automatic expect_q(input chk_t chk, input logic [15:0] want, input string name);
        cases++;
        if (chk == C_UNKNOWN ? !$isunknown(Q) : (Q !== want)) begin
            failed++;
            if (chk == C_UNKNOWN) $display("MODEL CHECK FAILED: %s: Q = %h, expected unknown bits", name, Q);
            else $display("MODEL CHECK FAILED: %s: Q = %h, expected %h", name, Q, want);
        end
    endtask

    task automatic expect_count(input int got, input int want, input string name);
        cases++;
        if (got != want) begin
            failed++;
            $display("MODEL CHECK FAILED: %s: %0d pin violations, expected %0d", name, got, want);
        end
    endtask

    // one cycle from CLK low: the pins set, CLK up half a period later and down a period later,
    // Q checked at T_ACCESS
    task automatic mcyc(input logic rst_n, input logic ce, input logic we, input logic [3:0] a,
                        input logic [15:0] d, input chk_t chk, input logic [15:0] want,
                        input string name);
        RST_N = rst_n; CE = ce; WE = we; A = a; D = d;
        #(T / 2) CLK = 1'b1;
        #(TACC + PS) if (chk != C_NONE) expect_q(chk, want, name);
        #(T / 2 - TACC - PS) CLK = 1'b0;
    endtask

    task automatic idle();
        mcyc(1'b1, 1'b0, 1'bx, 'x, 'x, C_NONE, 'x, "");
    endtask

    task automatic read(input logic [3:0] a, input chk_t chk, input logic [15:0] want,
                        input string name);
        mcyc(1'b1, 1'b1, 1'b0, a, 'x, chk, want, name);
        idle();
    endtask

    task automatic write_all(input logic [15:0] seed);
        for (int a = 0; a < 16; a++) mcyc(1'b1, 1'b1, 1'b1, 4'(a), word(seed, a), C_NONE, 'x, "");
        idle();
    endtask

    // an idle cycle, then SLP up a period and a half after the last access's rise
    task automatic entry();
        idle();
        SLP = 1'b1;
        #(T);
    endtask

    task automatic vdd_off(input string name);
        RST_N = 1'bx; CE = 1'bx; WE = 1'bx; A = 'x; D = 'x;
        vdd = 1'b0;
        #(PS) expect_q(C_UNKNOWN, 'x, {name, ": Q as VDD goes off"});
        #(500.0) expect_q(C_UNKNOWN, 'x, {name, ": Q while VDD is off"});
    endtask

    // VDD up with CLK low, then the exit's reset cycle (RST_N low over the low phase and the rise)
    task automatic vdd_on_reset();
        RST_N = 1'b0; CE = 1'b0;
        #(T) vdd = 1'b1;
        #(T);
        mcyc(1'b0, 1'bx, 1'bx, 'x, 'x, C_NONE, 'x, "");
    endtask

    // SLP down with CLK low, then a wait such that the next mcyc rises `early` before t_wake
    task automatic exit_wake(input real early);
        #(T / 4) SLP = 1'b0;
        #(TWAKE - T / 2 - early);
    endtask

    task automatic read_all(input logic [15:0] seed, input string name);
        for (int a = 0; a < 16; a++)
            mcyc(1'b1, 1'b1, 1'b0, 4'(a), 'x, C_WORD, word(seed, a), $sformatf("%s: word %0d", name, a));
        idle();
    endtask

    task automatic retention_cases();
        int pv;
        string n;
        // the clock handed over while it is low
        @(negedge CLK) free = 1'b0;

        n = "full retention cycle, VDD off";
        write_all(16'h3C5A); pv = dut.pin_violations;
        entry(); vdd_off(n); vdd_on_reset(); exit_wake(0.0);
        read_all(16'h3C5A, n);
        expect_count(dut.pin_violations - pv, 0, n);

        n = "retention with VDD kept";
        write_all(16'hA55A); pv = dut.pin_violations;
        entry(); #(500.0); exit_wake(0.0);
        read_all(16'hA55A, n);
        expect_count(dut.pin_violations - pv, 0, n);

        n = "a write in retention";
        write_all(16'h0F0F); pv = dut.pin_violations;
        entry();
        fork
            mcyc(1'b1, 1'b1, 1'b1, 4'd5, 16'hFFFF, C_UNKNOWN, 'x, {n, ": Q"});
            // the clamps: no word line up at its time
            begin
                #(T / 2 + T_WL_UP);
                cases++;
                if ({dut.wwl, dut.rwl, dut.dwl} !== '0) begin
                    failed++;
                    $display("MODEL CHECK FAILED: %s: word lines WWL %h RWL %h DWL %b, expected low",
                             n, dut.wwl, dut.rwl, dut.dwl);
                end
            end
        join
        idle(); exit_wake(0.0);
        read(4'd5, C_UNKNOWN, 'x, {n, ": its word"});
        read(4'd6, C_WORD, word(16'h0F0F, 6), {n, ": another word"});
        expect_count(dut.pin_violations - pv, 1, n);

        n = "a read 1 ps before t_wake";
        write_all(16'h1234); pv = dut.pin_violations;
        entry(); exit_wake(PS);
        read(4'd7, C_UNKNOWN, 'x, {n, ": Q"});
        read(4'd7, C_UNKNOWN, 'x, {n, ": its word"});
        read(4'd8, C_WORD, word(16'h1234, 8), {n, ": another word"});
        expect_count(dut.pin_violations - pv, 1, n);

        n = "a read after VDD came back, before the exit's reset";
        write_all(16'h5678); pv = dut.pin_violations;
        entry(); vdd_off(n);
        RST_N = 1'b1; CE = 1'b0;
        #(T) vdd = 1'b1;
        #(T) exit_wake(0.0);
        read(4'd4, C_UNKNOWN, 'x, {n, ": Q"});
        expect_count(dut.pin_violations - pv, 1, n);
        vdd_on_reset();
        read(4'd4, C_UNKNOWN, 'x, {n, ": its word after the reset"});
        read(4'd10, C_WORD, word(16'h5678, 10), {n, ": another word after the reset"});

        n = "a read after a reset short of the low phase";
        write_all(16'h7531); pv = dut.pin_violations;
        entry(); vdd_off(n);
        RST_N = 1'b1; CE = 1'b0;
        #(T) vdd = 1'b1;
        #(T) mcyc(1'b0, 1'b0, 1'bx, 'x, 'x, C_NONE, 'x, "");
        exit_wake(0.0);
        read(4'd11, C_UNKNOWN, 'x, {n, ": Q"});
        expect_count(dut.pin_violations - pv, 1, n);
        vdd_on_reset();
        read(4'd12, C_WORD, word(16'h7531, 12), {n, ": another word after the reset"});

        n = "VDD off with SLP low";
        write_all(16'h9ABC); pv = dut.pin_violations;
        idle(); vdd_off(n); vdd_on_reset();
        read(4'd0, C_UNKNOWN, 'x, {n, ": word 0"});
        read(4'd15, C_UNKNOWN, 'x, {n, ": word 15"});
        expect_count(dut.pin_violations - pv, 0, n);

        n = "VDDA off in retention";
        write_all(16'hDEF0); pv = dut.pin_violations;
        entry();
        vdda = 1'b0;
        #(500.0) vdda = 1'b1;
        #(T) exit_wake(0.0);
        read(4'd2, C_UNKNOWN, 'x, {n, ": word 2"});
        read(4'd9, C_UNKNOWN, 'x, {n, ": word 9"});
        expect_count(dut.pin_violations - pv, 0, n);

        n = "SLP up while CLK is high";
        write_all(16'h2222); pv = dut.pin_violations;
        RST_N = 1'b1; CE = 1'b0;
        #(T / 2) CLK = 1'b1;
        #(T / 4) SLP = 1'b1;
        #(T / 4) CLK = 1'b0;
        #(T) exit_wake(0.0);
        read(4'd3, C_WORD, word(16'h2222, 3), {n, ": a word"});
        expect_count(dut.pin_violations - pv, 1, n);

        n = "SLP up 1 ps inside a period of an access";
        write_all(16'h4444); pv = dut.pin_violations;
        mcyc(1'b1, 1'b1, 1'b0, 4'd1, 'x, C_WORD, word(16'h4444, 1), {n, ": the read"});
        #(T / 2 - PS) SLP = 1'b1;
        #(T) exit_wake(0.0);
        expect_count(dut.pin_violations - pv, 1, n);

        n = "SLP up a period after an access";
        write_all(16'h6666); pv = dut.pin_violations;
        mcyc(1'b1, 1'b1, 1'b0, 4'd1, 'x, C_WORD, word(16'h6666, 1), {n, ": the read"});
        #(T / 2) SLP = 1'b1;
        #(T) exit_wake(0.0);
        read(4'd1, C_WORD, word(16'h6666, 1), {n, ": the word after"});
        expect_count(dut.pin_violations - pv, 0, n);
    endtask

    initial begin
        // a good base: every word written right
        for (int w = 0; w < 16; w++) one(P_NONE, 0.0, 1'b0, 4'(w), 16'h1111 * 16'(w));
        // setup: exactly at the limit (met) and 1 ps late (missed)
        one(P_A_SETUP,  -TSU,      1'b0, 4'd2, 16'hA5A5);
        one(P_A_SETUP,  -TSU + PS, 1'b1, 4'd2, 16'h5A5A);
        one(P_D_SETUP,  -TSU,      1'b0, 4'd3, 16'hC3C3);
        one(P_D_SETUP,  -TSU + PS, 1'b1, 4'd3, 16'h3C3C);
        one(P_CE_SETUP, -TSU,      1'b0, 4'd4, 16'h0FF0);
        one(P_CE_SETUP, -TSU + PS, 1'b1, 4'd4, 16'hF00F);
        one(P_RST_SETUP, -TSU,      1'b0, 4'd5, 16'h1357);
        one(P_RST_SETUP, -TSU + PS, 1'b1, 4'd5, 16'h2468);
        // hold: exactly at the limit (met) and 1 ps early (missed)
        one(P_A_HOLD,   TH,        1'b0, 4'd6, 16'h7E7E);
        one(P_A_HOLD,   TH - PS,   1'b1, 4'd6, 16'hE7E7);
        one(P_D_HOLD,   TH,        1'b0, 4'd7, 16'h9999);
        one(P_D_HOLD,   TH - PS,   1'b1, 4'd7, 16'h6666);
        one(P_WE_HOLD,  TH,        1'b0, 4'd8, 16'hABCD);
        one(P_WE_HOLD,  TH - PS,   1'b1, 4'd8, 16'hDCBA);
        one(P_RST_HOLD, TH,        1'b0, 4'd9, 16'h4321);
        one(P_RST_HOLD, TH - PS,   1'b1, 4'd9, 16'h8765);
        retention_cases();
        $display("logic.model_check_cases = %0d", cases);
        $display("logic.model_check_failed = %0d", failed);
        $finish;
    end
endmodule
