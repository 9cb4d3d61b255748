`timescale 1ns / 1ps

// DCO start through codelock_ctrl: a ring that never gives a divider edge is
// parked and restarted twice and then fails with cal_fail 3, and a ring that
// starts on its second try goes on to the band search
module seq_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
    logic        bus_write = 1'b0;
    logic [2:0]  bus_addr = '0;
    logic [31:0] bus_wdata = '0;
    logic        bias_ok = 1'b0;
    logic [7:0]  coarse = 8'b1110_0001;
    logic [39:0] fine = 40'h0_000f_ffff;
    logic [1:0]  div_s = 2'b00;
    logic        done = 1'b1;

    `include "ctrl_outputs.svh"

    always #12.5 ref_clk = ~ref_clk;

    // The ring model runs from the try given in start_try on, counted from 1.
    int tries = 0;
    int start_try = 0;

    always @(posedge dco_en)
        tries++;

    always begin
        #12.5;
        if (dco_en && start_try != 0 && tries >= start_try)
            div_clk = ~div_clk;
    end

    `include "checks.svh"
    `include "bus.svh"

    // length of every low stretch of dco_en after the first start, in reference cycles
    int parks = 0;
    int park_cycles = 0;
    int longest_park = 0;

    always @(posedge ref_clk) begin
        if (state == 4'd2 && !dco_en)
            park_cycles++;
        else if (park_cycles != 0) begin
            parks++;
            if (park_cycles > longest_park)
                longest_park = park_cycles;
            park_cycles = 0;
        end
    end

    int cycles;

    initial begin
        rst_n = 1'b0;
        #30;
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        // ring that never starts
        write(3'd0, 32'h0000_0041);
        repeat (4) @(posedge ref_clk);
        expect_value("waits for bias_ok", int'(state), 1);
        expect_value("bias enabled", int'(bias_en), 1);
        expect_value("ring off before bias_ok", int'(dco_en), 0);
        bias_ok = 1'b1;
        cycles = 0;
        while (state != 4'd9 && cycles < 200) begin
            @(posedge ref_clk);
            cycles++;
        end
        #1;
        expect_value("fail state", int'(state), 9);
        expect_value("cal_fail after three starts", int'(cal_fail), 3);
        expect_value("ring tried three times", tries, 3);
        expect_value("parks between the tries", parks, 2);
        expect_value("each park one reference cycle", longest_park, 1);
        expect_value("code parked at mid-scale", int'(code), 128);
        expect_value("ratio from CTRL", int'(ratio), 16);
        bus_addr = 3'd4;
        #1;
        expect_value("STATUS state and cal_fail", int'(bus_rdata[7:2]), 9 << 2 | 3);

        // tries counted from the first start: 3 tries of 8 cycles and 2 parks, plus
        // the bias synchroniser
        expect_value("cycles from bias_ok to fail within 30", int'(cycles <= 30), 1);

        // disable, then a ring that starts on its second try
        write(3'd0, 32'h0000_0040);
        repeat (2) @(posedge ref_clk);
        expect_value("off when disabled", int'(state), 0);
        expect_value("cal_fail cleared", int'(cal_fail), 0);
        tries = 0;
        parks = 0;
        start_try = 2;
        write(3'd0, 32'h0000_0041);
        cycles = 0;
        while (state != 4'd3 && state != 4'd9 && cycles < 200) begin
            @(posedge ref_clk);
            cycles++;
        end
        expect_value("band search after a restart", int'(state), 3);
        expect_value("one park before the start", parks, 1);
        expect_value("no cal_fail", int'(cal_fail), 0);

        report();
        $finish;
    end

endmodule
