//------------------------------------------------------------------------------
// reg_tb.sv  self-checking frame bench of pommel_reg
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module reg_tb;

    localparam int FRAMES = 400;       // random frames a seed
    localparam int SHOW   = 20;        // mismatches printed in full

    logic csn   = 1'b1;
    logic sclk  = 1'b0;
    logic sdi   = 1'b0;
    logic rst_n = 1'b1;
    wire  hiz, test;
    wire  hiz_ref, test_ref;

    int checks   = 0;
    int failures = 0;
    int seeds[3] = '{11, 4242, 90125};
    int seed;
    int half_ns  = 50;                 // 10 MHz sclk unless a random frame slows it

    pommel_reg dut (.csn, .sclk, .sdi, .rst_n, .hiz, .test);
    reg_model  ref_model (.csn, .sclk, .sdi, .rst_n, .hiz(hiz_ref), .test(test_ref));

    //---- compare ---------------------------------------------------------------
    task automatic check(input string step);
        checks++;
        if (hiz !== hiz_ref || test !== test_ref) begin
            failures++;
            if (failures <= SHOW)
                $display("miss at %0t ns, %s: hiz %b test %b, expected %b %b",
                         $time, step, hiz, test, hiz_ref, test_ref);
        end
    endtask

    //---- bus steps -------------------------------------------------------------
    // hiz and test are compared a nanosecond after every edge and at the end of every wait.
    task automatic wait_check(input int ns, input string step);
        #(ns);
        #1 check(step);
    endtask

    task automatic set_csn(input logic level);
        csn = level;
        #1 check(level ? "csn rising" : "csn falling");
    endtask

    // One clock, mode 0: sdi set while sclk is low, sampled on the rising edge.
    task automatic clock(input logic bit_value);
        sdi = bit_value;
        wait_check(half_ns - 1, "sdi set");
        sclk = 1'b1;
        #1 check("sclk rising");
        #(half_ns - 1);
        sclk = 1'b0;
        #1 check("sclk falling");
    endtask

    // A frame of n clocks carrying the low n bits of data, MSB first.
    task automatic frame(input int n, input logic [31:0] data);
        set_csn(1'b0);
        wait_check(half_ns - 1, "lead");
        for (int i = n - 1; i >= 0; i--)
            clock(data[i]);
        wait_check(half_ns - 1, "lag");
        set_csn(1'b1);
        wait_check(2 * half_ns - 1, "idle");
    endtask

    // csn low for a short time, with a few clocks or none.
    task automatic glitch(input int width_ns, input int clocks, input logic [7:0] data);
        csn = 1'b0;
        #(width_ns);
        for (int i = clocks - 1; i >= 0; i--)
            clock(data[i]);
        csn = 1'b1;
        #1 check("glitch end");
        wait_check(half_ns - 1, "after glitch");
    endtask

    // A frame cut by a reset pulse after k clocks; the frame then goes on with m more clocks.
    task automatic reset_in_frame(input int k, input int m, input logic [31:0] data,
                                  input bit release_before_end);
        set_csn(1'b0);
        wait_check(half_ns - 1, "lead");
        for (int i = k - 1; i >= 0; i--)
            clock(data[m + i]);
        rst_n = 1'b0;
        #1 check("reset in frame");
        if (release_before_end) begin
            wait_check(half_ns - 1, "reset held");
            rst_n = 1'b1;
            #1 check("reset released in frame");
        end
        for (int i = m - 1; i >= 0; i--)
            clock(data[i]);
        wait_check(half_ns - 1, "lag");
        set_csn(1'b1);
        if (!release_before_end) begin
            wait_check(half_ns - 1, "reset held");
            rst_n = 1'b1;
            #1 check("reset released");
        end
        wait_check(2 * half_ns - 1, "idle");
    endtask

    // sclk pulses while csn is high, as when the bus serves another device.
    task automatic foreign_clocks(input int n, input logic [7:0] data);
        for (int i = n - 1; i >= 0; i--)
            clock(data[i]);
        wait_check(half_ns - 1, "idle");
    endtask

    //---- directed frames -------------------------------------------------------
    task automatic directed();
        // every control word, then each back again
        for (int w = 0; w < 4; w++)
            frame(8, w);
        for (int w = 3; w >= 0; w--)
            frame(8, w);

        // one clock short or long, around every word
        for (int w = 0; w < 4; w++) begin
            frame(8, w);
            frame(7, 3 - w);
            frame(9, 3 - w);
            frame(9, 2 * w + 1);
            frame(7, 3);
        end

        // empty and very long frames, the counter's saturation and wrap
        frame(8, 8'h01);
        frame(0, 0);
        frame(1, 0);
        frame(15, 16'h7ffe);
        frame(16, 16'hfffe);
        frame(24, 24'h000002);
        frame(17, 17'h1fffe);
        frame(8, 8'h02);

        // reserved bits written, alone and with each control bit
        frame(8, 8'hfc);
        frame(8, 8'hfd);
        frame(8, 8'h80);
        frame(8, 8'hfe);
        frame(8, 8'h00);
        frame(8, 8'hff);

        // back to back, with the shortest idle between frames
        for (int w = 0; w < 8; w++) begin
            logic [7:0] word;
            word = {{6{w[2]}}, w[1:0]};
            set_csn(1'b0);
            wait_check(half_ns - 1, "lead");
            for (int i = 7; i >= 0; i--)
                clock(word[i]);
            wait_check(half_ns - 1, "lag");
            set_csn(1'b1);
            wait_check(half_ns - 1, "short idle");
        end

        // csn glitches: no clock, one clock, a whole frame after a short lead, a frame cut in two
        frame(8, 8'h03);
        glitch(5, 0, 0);
        glitch(20, 0, 0);
        glitch(40, 1, 8'h00);
        frame(8, 8'h00);
        glitch(10, 8, 8'h03);
        wait_check(half_ns, "idle");
        set_csn(1'b0);
        wait_check(half_ns - 1, "lead");
        for (int i = 7; i >= 4; i--)
            clock(1'b1);
        set_csn(1'b1);
        glitch(5, 0, 0);
        set_csn(1'b0);
        for (int i = 3; i >= 0; i--)
            clock(1'b1);
        wait_check(half_ns - 1, "lag");
        set_csn(1'b1);
        wait_check(2 * half_ns - 1, "idle");

        // clocks while deselected must not count
        frame(8, 8'h01);
        foreign_clocks(8, 8'h02);
        frame(4, 4'h2);
        foreign_clocks(4, 4'h2);
        frame(8, 8'h02);

        // reset in mid-frame, released during the frame or after it
        frame(8, 8'h03);
        reset_in_frame(4, 4, 8'h03, 1'b0);
        frame(8, 8'h03);
        reset_in_frame(4, 8, 12'h003, 1'b1);
        frame(8, 8'h03);
        reset_in_frame(4, 4, 8'h03, 1'b1);
        frame(8, 8'h03);
        reset_in_frame(8, 0, 8'h03, 1'b0);
        frame(8, 8'h01);
        reset_in_frame(0, 8, 8'h02, 1'b1);
    endtask

    //---- seeded random frames --------------------------------------------------
    function automatic int pick(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic random_frames(input int n);
        int kind, length;
        logic [31:0] data;
        for (int f = 0; f < n; f++) begin
            half_ns = pick(0, 3) == 0 ? pick(50, 200) : 50;
            kind    = pick(0, 99);
            data    = $random(seed);
            if (kind < 55)
                length = 8;
            else if (kind < 75)
                length = pick(7, 9);
            else if (kind < 85)
                length = pick(0, 24);
            else
                length = -1;

            if (length >= 0)
                frame(length, data);
            else if (kind < 90)
                glitch(pick(2, 60), pick(0, 2), data[7:0]);
            else if (kind < 95)
                reset_in_frame(pick(0, 8), pick(0, 9), data, pick(0, 1));
            else
                foreign_clocks(pick(1, 9), data[7:0]);
        end
        half_ns = 50;
    endtask

    //---- run -------------------------------------------------------------------
    initial begin
        rst_n = 1'b1;
        #10 rst_n = 1'b0;
        wait_check(90, "power-on reset");
        rst_n = 1'b1;
        wait_check(99, "reset released");

        directed();
        foreach (seeds[s]) begin
            seed = seeds[s];
            random_frames(FRAMES);
        end

        if (checks == 0)
            $fatal(1, "no compares were made");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung run fails with no figure.
    initial begin
        #20ms $fatal(1, "reg_tb did not finish");
    end

endmodule
