// dactyl_ctrl: the control logic of the dactyl SRAM macro (architecture sections 2 and 3).
//
// Input latches for A, D, CE and WE, transparent while LOPEN is high. The row decoder makes
// LOPEN = not CLK and not DWL, so the latches close shortly after CLK rises and open again only
// after the dummy word line (and so every word line) has fallen (design review R1).
//
// RST_N clears only the latched CE and WE, and only through the latches' open phase: it enters as
// part of their D input, so a reset asserted while CLK is high changes nothing until LOPEN opens,
// and never moves an address or data bit under a live word line (design review R3).
//
// WCLK and RCLK are CLK gated by the kit's latch-based clock gate (its enable latch is open while
// CLK is low, so a gated clock is a whole CLK pulse or nothing). RCLK also runs across the columns
// to the replica read column, so a kit buffer drives it. WSEL (= ce_l & we_l) tells the row decoder
// to raise WDEN for a write.
module dactyl_ctrl (
    input  logic        CLK,
    input  logic        LOPEN,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  AL,
    output logic [15:0] DL,
    output logic        WCLK,
    output logic        RCLK,
    output logic        WSEL
);
    logic ce_l, we_l;
    logic wen, ren, rclk_g;

    // input latches: open while LOPEN is high
    always_latch begin
        if (LOPEN) begin
            AL   = A;
            DL   = D;
            ce_l = CE & RST_N;
            we_l = WE & RST_N;
        end
    end

    assign wen  = ce_l & we_l;
    assign ren  = ce_l & ~we_l;
    assign WSEL = wen;

    // clock gates (kit cells, instantiated by name so that synthesis keeps them)
    sg13g2_lgcp_1 u_wgate (.GCLK(WCLK),   .CLK(CLK), .GATE(wen));
    sg13g2_lgcp_1 u_rgate (.GCLK(rclk_g), .CLK(CLK), .GATE(ren));
    sg13g2_buf_4  u_rbuf  (.X(RCLK), .A(rclk_g));
endmodule
