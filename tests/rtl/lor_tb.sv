`timescale 1ns / 1ps

// Loss of reference in codelock_lor: the flag's divider edge, the hold without a
// reference edge, the release after eight good words, and the time-out before tracking
module lor_tb;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n;
    logic       word_done = 1'b0;
    logic       armed = 1'b1;
    logic       tracking = 1'b1;
    logic [3:0] timeout = 4'd6;
    logic       lor;
    logic       hold;
    logic [3:0] div_gray;

    codelock_lor dut (
        .ref_clk, .ref_rst_n (rst_n), .div_clk, .div_rst_n (rst_n), .word_done,
        .armed, .tracking, .timeout, .lor, .hold, .div_gray
    );

    // Reference edges at multiples of 25 ns while ref_on, the divider rising
    // 0.2 ns later with its own period, and done on every word while done_on.
    logic ref_on = 1'b1;
    logic done_on = 1'b1;
    real  div_half = 12.5;

    always begin
        #12.5;
        if (ref_on)
            ref_clk = 1'b1;
        #12.5;
        if (ref_clk) begin
            ref_clk   = 1'b0;
            word_done = done_on;
        end
    end

    initial begin
        #12.7;
        forever begin
            div_clk = 1'b1;
            #(div_half);
            div_clk = 1'b0;
            #(div_half);
        end
    end

    `include "checks.svh"

    // lor after the last edge: the falling divider edge that takes the count,
    // half a divider cycle to the second stage, then one rising edge more than
    // the limit. That is 52.4 ns at 10 ns with a limit of three and 109.9 ns at
    // 27 ns with two, with this bench's phases.
    localparam real FAST_LOR = 52.4;
    localparam real SLOW_LOR = 109.9;

    realtime last_ref;
    realtime lor_rise;
    int      edges_after_lor;

    always @(posedge ref_clk) begin
        last_ref = $realtime;
        if (!lor)
            edges_after_lor++;
    end

    int      lor_rises;

    always @(posedge lor) begin
        lor_rise = $realtime;
        lor_rises++;
    end

    initial begin
        rst_n = 1'b0;
        #40;
        @(negedge ref_clk);
        rst_n = 1'b1;

        // tracking, reference present
        lor_rises = 0;
        repeat (30) @(posedge ref_clk);
        expect_range("no lor with the reference present", lor_rises, 0, 0);

        // Stop after an edge. The first missing edge is 25 ns later. Its toggle
        // would have been seen through the synchroniser on the second divider
        // edge after it, and lor rises two silent cycles on, 75.2 ns after the
        // missing edge, with no reference edge.
        @(posedge ref_clk);
        #1;
        ref_on = 1'b0;
        #200;
        expect_range("lor after the first missing edge (ns)", lor_rise - (last_ref + 25.0), 75.1, 75.3);
        expect_range("hold set without a reference edge", hold, 1, 1);
        expect_range("no reference edge since the stop (ns)", $realtime - last_ref, 200, 202);

        // return: lor clears, the hold waits for eight good words
        edges_after_lor = 0;
        ref_on = 1'b1;
        wait (!lor);
        edges_after_lor = 0;
        wait (!hold);
        expect_range("edges with lor low before the release", edges_after_lor, 8, 8);

        // words without done count as missing edges
        repeat (10) @(posedge ref_clk);
        @(negedge ref_clk);
        done_on = 1'b0;
        lor_rise = 0;
        #150;
        expect_range("lor from words without done", lor, 1, 1);
        done_on = 1'b1;
        wait (!hold);

        // Before tracking a Gray count takes raw edges. Two silent divider cycles
        // flag a loss where the band search has the divider under twice the
        // reference, three where it may run faster.
        tracking = 1'b0;
        timeout  = 4'd12;
        div_half = 5.0;
        repeat (4) @(posedge ref_clk);
        lor_rises = 0;
        repeat (40) @(posedge ref_clk);
        expect_range("no lor, divider at 2.5 times", lor_rises, 0, 0);
        timeout  = 4'd8;
        div_half = 6.6;
        repeat (4) @(posedge ref_clk);
        lor_rises = 0;
        repeat (40) @(posedge ref_clk);
        expect_range("no lor, divider at 1.9 times", lor_rises, 0, 0);
        timeout  = 4'd6;
        div_half = 31.25;
        repeat (4) @(posedge ref_clk);
        lor_rises = 0;
        repeat (40) @(posedge ref_clk);
        expect_range("no lor, divider at 0.4 times", lor_rises, 0, 0);
        div_half = 80.0;
        repeat (4) @(posedge ref_clk);
        lor_rises = 0;
        repeat (40) @(posedge ref_clk);
        expect_range("no lor, six or seven edges a divider cycle", lor_rises, 0, 0);

        timeout  = 4'd12;
        div_half = 5.0;
        repeat (10) @(posedge ref_clk);
        #1;
        ref_on = 1'b0;
        #200;
        expect_range("lor before tracking, divider at 2.5 times", lor, 1, 1);
        expect_range("lor after the last edge, 2.5 times (ns)", lor_rise - last_ref, FAST_LOR - 0.1, FAST_LOR + 0.1);
        ref_on = 1'b1;
        wait (!lor);

        timeout  = 4'd6;
        div_half = 13.5;
        repeat (10) @(posedge ref_clk);
        #1;
        ref_on = 1'b0;
        #200;
        expect_range("lor before tracking, divider at 0.93 times", lor, 1, 1);
        expect_range("lor after the last edge, 0.93 times (ns)", lor_rise - last_ref, SLOW_LOR - 0.1, SLOW_LOR + 0.1);

        // disarmed
        armed = 1'b0;
        #100;
        expect_range("lor clears when disarmed", lor, 0, 0);

        report();
        $finish;
    end

endmodule
