// dactyl_checks_tb: a test of the behavioural model's own timing checks (rtl/dactyl.sv), so that
// the logic bench's inputs "exactly at the setup and hold limits" mean something: a pin that moves
// exactly at its limit must leave the access right, and one that moves 1 ps inside the limit must
// leave unknown what a real macro could corrupt.
//
// Each case writes a word and reads it back (or only reads), one pin moved at a chosen time around
// the CLK rise of the access; CLK at the minimum period for LOW_VDD. Expected: the word read right
// (the limit met) or unknown bits on Q (the limit missed by 1 ps). Prints
// `logic.model_check_cases = N` and `logic.model_check_failed = N`; tb/run.sh fails the logic
// bench unless none failed.
`timescale 1ns / 1ps

module dactyl_checks_tb #(
    parameter int LOW_VDD = 1
);
    localparam real T    = LOW_VDD ? 20.0 : 10.0;
    localparam real TSU  = LOW_VDD ? 2.0 : 1.0;
    localparam real TH   = 0.4;
    localparam real TACC = 3.10;
    localparam real PS   = 0.001;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1, CE = 1'b0, WE = 1'b0;
    logic [3:0]  A = 4'd0;
    logic [15:0] D = 16'd0;
    wire  [15:0] Q;

    dactyl #(.LOW_VDD(LOW_VDD), .VERBOSE(0)) dut (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .A(A), .D(D), .Q(Q)
    );

    always #(T / 2) CLK = ~CLK;   // rises at T, 2T, ...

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
        $display("logic.model_check_cases = %0d", cases);
        $display("logic.model_check_failed = %0d", failed);
        $finish;
    end
endmodule
