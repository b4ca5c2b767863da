// pommel_reg: three-wire serial control register of pommel-drive (vddl, 1.2 V domain).
//
// Frame: while csn is low, sdi is sampled on each rising sclk, MSB first, into an 8-bit
// shift register; a saturating counter counts the clocks. On csn rising the frame is
// applied only if exactly 8 clocks came; a frame of any other length (0 included) is
// dropped and the control word kept.
// Register map: bit 0 hiz (output high impedance), bit 1 test (itest carries Iq/100),
// bits 7:2 reserved, stored as 0.
// rst_n is asynchronous, active low: control word 0 (normal operation), counter and
// shift register cleared.
//
// Clocking: two clocks, sclk (frame logic) and csn rising (control word). rst_n is the
// only asynchronous control. A frame's start is marked without a csn-driven clear: on
// csn rising, mark_q is set unequal to seen_q; the first sclk of the next frame finds
// them unequal and restarts the count at 1. The control word samples count_q and
// seen_q, which are quiet while csn is high, so no flop races its own clear.

`timescale 1ns/1ps

module pommel_reg (
    input  logic csn,    // chip select, active low
    input  logic sclk,   // serial clock, sdi sampled on its rising edge
    input  logic sdi,    // serial data, MSB first
    input  logic rst_n,  // asynchronous reset, active low
    output logic hiz,    // bit 0: output stage high impedance
    output logic test    // bit 1: quiescent current mirrored to the test pin
);

    localparam logic [3:0] FRAME_BITS = 4'd8;
    localparam logic [3:0] COUNT_MAX  = 4'd15;         // saturates: long frames stay long
    localparam logic [7:0] WRITABLE   = 8'b0000_0011;  // bits 7:2 reserved, stored as 0

    logic [7:0] shift_q;  // frame shift register, MSB first
    logic [3:0] count_q;  // clocks in the current frame
    logic       seen_q;   // sclk domain: copy of mark_q taken at a frame's first clock
    logic       mark_q;   // csn domain: set unequal to seen_q when a frame ends
    logic [7:0] ctrl_q;   // applied control word
    logic       frame_ok;

    // sclk domain: shift and count while selected.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift_q <= '0;
            count_q <= '0;
            seen_q  <= 1'b0;
        end else if (!csn) begin
            shift_q <= {shift_q[6:0], sdi};
            if (seen_q != mark_q) begin       // first clock of a new frame
                seen_q  <= mark_q;
                count_q <= 4'd1;
            end else if (count_q != COUNT_MAX) begin
                count_q <= count_q + 4'd1;
            end
        end
    end

    // A frame counts only if a clock came since the last csn rising, and exactly 8 came.
    assign frame_ok = (seen_q == mark_q) && (count_q == FRAME_BITS);

    // csn domain: apply on csn rising, then mark the next frame's start.
    always_ff @(posedge csn or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_q <= '0;
            mark_q <= 1'b0;
        end else begin
            if (frame_ok)
                ctrl_q <= shift_q & WRITABLE;
            mark_q <= ~seen_q;
        end
    end

    assign hiz  = ctrl_q[0];
    assign test = ctrl_q[1];

endmodule
