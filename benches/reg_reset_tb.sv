//------------------------------------------------------------------------------
// reg_reset_tb.sv  unknown outputs of pommel_reg after reset
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module reg_reset_tb;

    localparam int HALF_NS = 50;

    // inputs unknown at power-on
    logic csn_x, sclk_x, sdi_x, rst_n_x;
    wire  hiz_x, test_x;

    // inputs driven to idle from power-on, rst_n unknown until asserted
    logic csn_d  = 1'b1;
    logic sclk_d = 1'b0;
    logic sdi_d  = 1'b0;
    logic rst_n_d;
    wire  hiz_d, test_d;

    int checks          = 0;
    int unknown_outputs = 0;

    pommel_reg dut_x (.csn(csn_x), .sclk(sclk_x), .sdi(sdi_x), .rst_n(rst_n_x),
                      .hiz(hiz_x), .test(test_x));
    pommel_reg dut_d (.csn(csn_d), .sclk(sclk_d), .sdi(sdi_d), .rst_n(rst_n_d),
                      .hiz(hiz_d), .test(test_d));

    //---- checks ----------------------------------------------------------------
    // Each output is one count when it is x or z; reset must also leave it at 0.
    task automatic check(input string step, input logic hiz, input logic test);
        checks += 2;
        if ($isunknown(hiz)) unknown_outputs++;
        if ($isunknown(test)) unknown_outputs++;
        if ($isunknown({hiz, test}) || {hiz, test} !== 2'b00)
            $display("at %0t ns, %s: hiz %b test %b", $time, step, hiz, test);
    endtask

    task automatic check_both(input string step);
        check({step, ", inputs unknown"}, hiz_x, test_x);
        check({step, ", inputs driven"}, hiz_d, test_d);
    endtask

    //---- bus -------------------------------------------------------------------
    task automatic clock(input logic bit_value);
        sdi_x = bit_value;
        sdi_d = bit_value;
        #(HALF_NS);
        sclk_x = 1'b1;
        sclk_d = 1'b1;
        #(HALF_NS);
        sclk_x = 1'b0;
        sclk_d = 1'b0;
    endtask

    task automatic select(input logic level);
        csn_x = level;
        csn_d = level;
        #(HALF_NS);
    endtask

    task automatic frame(input logic [7:0] word);
        select(1'b0);
        for (int i = 7; i >= 0; i--)
            clock(word[i]);
        select(1'b1);
    endtask

    //---- run -------------------------------------------------------------------
    initial begin
        // power-on: reset asserted, then released with the bus idle
        #100;
        rst_n_x = 1'b0;
        rst_n_d = 1'b0;
        #1 check_both("reset asserted from power-on");

        // unknown clocks and select during reset
        #20 sclk_x = 1'b1;
        #20 csn_x  = 1'b0;
        #20 sclk_x = 1'bx;
        #1 check_both("reset held, unknown edges");

        #40;
        csn_x  = 1'b1;
        sclk_x = 1'b0;
        sdi_x  = 1'b0;
        #100 check_both("reset held, bus idle");
        rst_n_x = 1'b1;
        rst_n_d = 1'b1;
        #1 check_both("reset released");

        // reset in mid-frame after a control word of 11
        frame(8'h03);
        select(1'b0);
        for (int i = 7; i >= 4; i--)
            clock(1'b1);
        rst_n_x = 1'b0;
        rst_n_d = 1'b0;
        #1 check_both("reset in mid-frame");
        clock(1'b1);
        #(HALF_NS) check_both("reset held in frame");
        rst_n_x = 1'b1;
        rst_n_d = 1'b1;
        #1 check_both("reset released in frame");
        select(1'b1);
        #1 check_both("frame end after reset");
        #(HALF_NS) check_both("idle after reset");

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
