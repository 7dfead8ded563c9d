// dactyl_reset_tb: the reset test of the control logic inside the macro's behavioural model
// (architecture section 8; design review R3 and R16).
//
// What must be known after reset, and why:
//   - the control's outputs that gate the array, WCLK, RCLK and WSEL, and through them every word
//     line (WWL, RWL), the dummy word line, WDEN, PCHB and LOPEN: with these known and low, no
//     word line can rise and no cell can be written, whatever the data inputs do;
//   - Q, from the first read after reset on (its word written after reset).
// What is not: AL and DL follow A and D through the open latches and are unknown while A and D
// are; the word lines ignore them while WCLK and RCLK are low. Q of a macro never read is not set
// by any circuit: RST_N clears only the latched CE and WE, and the output latches power up
// unknown; the array's words too, until written.
//
// Sequence, at the datasheet's minimum period for the supply range (LOW_VDD), CLK starting low:
//   1. power-up: every latch unknown, RST_N low, CE, WE, A and D unknown, 4 cycles;
//   2. RST_N rises at the hold time after a CLK rise, CE low, A, D and WE still unknown: 2 idle
//      cycles;
//   3. write 0x1234 to word 5, then read it;
//   4. write 0xBEEF to word 9 with RST_N falling at the hold time after that write's CLK rise (the
//      write stands); the next cycle presents a write of 0x0000 to word 9 under reset (it must not
//      happen) with A and D unknown in the cycle after; RST_N rises again;
//   5. read word 9 (0xBEEF) and word 5 (0x1234).
// From the first CLK rise on, the gating signals are checked at every change and at both CLK
// edges; Q is checked at T_ACCESS after each read and at the next CLK rise. Prints
// `logic.reset_unknown = N` (checks that found an unknown) and `logic.reset_wrong = N` (a known
// but wrong Q; tb/run.sh sums it over the runs, and the project row logic_reset_wrong holds it at 0).
`timescale 1ns / 1ps

module dactyl_reset_tb #(
    parameter int LOW_VDD = 1
);
    localparam real T    = LOW_VDD ? 20.0 : 10.0;
    localparam real TSU  = LOW_VDD ? 2.0 : 1.0;
    localparam real TH   = 0.4;
    localparam real TACC = 3.10;
    localparam real TEPS = 0.001;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0, CE = 1'bx, WE = 1'bx;
    logic [3:0]  A = 'x;
    logic [15:0] D = 'x;
    wire  [15:0] Q;

    dactyl #(.LOW_VDD(LOW_VDD)) dut (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .SLP(1'b0), .A(A), .D(D), .Q(Q)
    );

    int unknown = 0, wrong = 0, checks = 0;
    logic watching = 1'b0;

    // the signals that must stay known after reset
    wire [37:0] gating = {dut.WCLK, dut.RCLK, dut.WSEL, dut.LOPEN, dut.dwl, dut.wden, dut.pchb,
                          dut.wwl, dut.rwl};

    task automatic check_gating(input string when);
        checks++;
        if ($isunknown(gating)) begin
            unknown++;
            if (unknown <= 10)
                $display("UNKNOWN at %.3f ns (%s): WCLK %b RCLK %b WSEL %b LOPEN %b DWL %b WDEN %b PCHB %b WWL %h RWL %h",
                         $realtime, when, dut.WCLK, dut.RCLK, dut.WSEL, dut.LOPEN, dut.dwl,
                         dut.wden, dut.pchb, dut.wwl, dut.rwl);
        end
    endtask

    always @(gating) if (watching) check_gating("change");
    always @(CLK) if (watching) check_gating(CLK ? "CLK rising" : "CLK falling");

    task automatic check_q(input logic [15:0] want, input string when);
        checks++;
        if ($isunknown(Q)) begin
            unknown++;
            $display("UNKNOWN Q at %.3f ns (%s): %h", $realtime, when, Q);
        end else if (Q !== want) begin
            wrong++;
            $display("WRONG Q at %.3f ns (%s): %h, expected %h", $realtime, when, Q, want);
        end
    endtask

    // one cycle: wait for CLK to rise, then set the next cycle's pins at the hold time
    task automatic next(input logic rst_n, input logic ce, input logic we, input logic [3:0] a,
                        input logic [15:0] d);
        @(posedge CLK);
        #(TH);
        RST_N = rst_n; CE = ce; WE = we; A = a; D = d;
    endtask

    task automatic read_check(input logic [15:0] want);
        // called just after the read's CLK rise
        #(TACC + TEPS - TH) check_q(want, "T_ACCESS");
    endtask

    always #(T / 2) CLK = ~CLK;

    initial begin
        // 1. power-up under reset, everything else unknown
        @(posedge CLK);
        watching = 1'b1;
        check_gating("first CLK rise");
        repeat (3) next(1'b0, 1'bx, 1'bx, 'x, 'x);
        // 2. reset released at the hold time, idle
        next(1'b1, 1'b0, 1'bx, 'x, 'x);
        next(1'b1, 1'b0, 1'bx, 'x, 'x);
        // 3. write word 5, read it
        next(1'b1, 1'b1, 1'b1, 4'd5, 16'h1234);
        next(1'b1, 1'b1, 1'b0, 4'd5, 'x);
        next(1'b1, 1'b0, 1'bx, 'x, 'x);               // the read's rise
        read_check(16'h1234);
        // 4. write word 9; RST_N falls at the write's hold time, presenting a write of 0 to word 9
        next(1'b1, 1'b1, 1'b1, 4'd9, 16'hBEEF);
        next(1'b0, 1'b1, 1'b1, 4'd9, 16'h0000);       // the write's rise; reset from its hold time
        next(1'b0, 1'bx, 1'bx, 'x, 'x);               // the cycle under reset
        next(1'b1, 1'b0, 1'bx, 'x, 'x);
        // 5. read word 9 and word 5
        next(1'b1, 1'b1, 1'b0, 4'd9, 'x);
        next(1'b1, 1'b1, 1'b0, 4'd5, 'x);             // word 9's read
        read_check(16'hBEEF);
        next(1'b1, 1'b0, 1'bx, 'x, 'x);               // word 5's read
        read_check(16'h1234);
        @(posedge CLK);
        check_q(16'h1234, "held");
        #(T);
        $display("logic.reset_checks = %0d", checks);
        $display("logic.reset_wrong = %0d", wrong);
        $display("logic.reset_unknown = %0d", unknown);
        $finish;
    end
endmodule
