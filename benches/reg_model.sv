//------------------------------------------------------------------------------
// reg_model.sv  behavioural reference of the serial register
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module reg_model (
    input  logic csn,
    input  logic sclk,
    input  logic sdi,
    input  logic rst_n,
    output logic hiz,
    output logic test
);

    // A frame is the list of sdi bits taken at rising sclk edges while csn is low and rst_n is
    // released. It begins empty when csn falls or reset is asserted, and it is applied when csn
    // rises if it holds exactly 8 bits, of which the last two sent are test and hiz.
    bit frame[$];
    bit word_hiz;
    bit word_test;

    assign hiz  = word_hiz;
    assign test = word_test;

    // reset
    always @(rst_n)
        if (rst_n !== 1'b1) begin
            frame.delete();
            word_hiz  = 1'b0;
            word_test = 1'b0;
        end

    // frame start
    always @(negedge csn)
        frame.delete();

    // bits
    always @(posedge sclk)
        if (csn === 1'b0 && rst_n === 1'b1)
            frame.push_back(sdi);

    // frame end
    always @(posedge csn)
        if (rst_n === 1'b1) begin
            if (frame.size() == 8) begin
                word_test = frame[6];
                word_hiz  = frame[7];
            end
            frame.delete();
        end

endmodule
