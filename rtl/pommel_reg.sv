//------------------------------------------------------------------------------
// pommel_reg.sv  three-wire serial control register
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module pommel_reg (
    input  logic csn,    // chip select, active low
    input  logic sclk,
    input  logic sdi,    // MSB first
    input  logic rst_n,  // asynchronous, active low
    output logic hiz,    // bit 0
    output logic test    // bit 1
);

    localparam logic [3:0] FRAME_BITS = 4'd8;
    localparam logic [3:0] COUNT_MAX  = 4'd15;         // saturates: long frames stay long
    localparam logic [7:0] WRITABLE   = 8'b0000_0011;  // bits 7:2 reserved, stored as 0

    logic [7:0] shift_q;
    logic [3:0] count_q;
    logic       seen_q;    // sclk domain copy of mark_q
    logic       mark_q;    // csn domain frame marker
    logic [7:0] ctrl_q;
    logic       frame_ok;

    // Two clocks, sclk and csn rising, with rst_n the only asynchronous control. A frame's start
    // is marked without a csn-driven clear: csn rising sets mark_q unequal to seen_q, and the next
    // frame's first sclk finds them unequal and restarts the count at 1. The control word samples
    // count_q and seen_q, which are quiet while csn is high, so no flop races its own clear.

    //---- sclk domain -------------------------------------------------------------
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift_q <= '0;
            count_q <= '0;
            seen_q  <= 1'b0;
        end else if (!csn) begin
            shift_q <= {shift_q[6:0], sdi};
            if (seen_q != mark_q) begin       // first clock of a frame
                seen_q  <= mark_q;
                count_q <= 4'd1;
            end else if (count_q != COUNT_MAX) begin
                count_q <= count_q + 4'd1;
            end
        end
    end

    //---- csn domain --------------------------------------------------------------
    // A frame counts only if a clock came since the last csn rising, and FRAME_BITS came.
    assign frame_ok = (seen_q == mark_q) && (count_q == FRAME_BITS);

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

    //---- outputs -----------------------------------------------------------------
    assign hiz  = ctrl_q[0];
    assign test = ctrl_q[1];

endmodule
