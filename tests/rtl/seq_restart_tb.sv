`timescale 1ns / 1ps

// Restarts of codelock_seq: a new ratio in tracking, in hold and in calibration,
// and enable dropped while the gains are rescaled
module seq_restart_tb;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               enable = 1'b0;
    logic [4:0]         ratio = 5'd16;
    logic               hold_request = 1'b0;
    logic [3:0]         div_count = '0;
    logic               search_start;
    logic               search_gain = 1'b0;
    logic               search_finished = 1'b0;
    logic               scale_start;
    logic               scale_busy = 1'b0;
    logic               scale_done = 1'b0;
    logic [1:0]         tdc_cal;
    logic               norm_load;
    logic [3:0]         state;

    /* verilator lint_off PINCONNECTEMPTY */
    codelock_seq dut (
        .clk, .rst_n, .enable, .ratio, .manual (1'b0), .preset (1'b0), .hold_request,
        .lor_hold (1'b0), .bias_ok (1'b1), .div_count, .word_done (1'b1), .word_valid (1'b1),
        .word_error (13'sd0), .settled_code (8'd128), .search_start, .search_gain,
        .search_finished, .search_no_band (1'b0), .scale_start, .scale_design_k (),
        .scale_busy, .scale_done, .k_cal (9'd136), .dco_gain (8'd66), .tdc_cal,
        .cal_start (), .cal_done (1'b1), .cal_valid (1'b1), .measured_k (9'd136),
        .norm_load, .design_norm (), .bias_en (), .dco_en (), .filter_load (),
        .filter_run (), .filter_settle (), .searching (), .tracking (), .armed (),
        .cal_fail (), .state
    );
    /* verilator lint_on PINCONNECTEMPTY */

    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] CALIBRATE = 4'd6;
    localparam logic [3:0] TRACK     = 4'd7;
    localparam logic [3:0] HOLD      = 4'd8;

    always #12.5 clk = ~clk;

    // ring that always starts
    always @(posedge clk)
        div_count <= div_count + 4'd1;

    // Band search stand-in: gain measurement 20 cycles after a start, finished 5
    // cycles later. A new start begins it again.
    int search_cycles = -1;
    int searches = 0;

    always @(posedge clk) begin
        search_finished <= 1'b0;
        if (search_start) begin
            search_cycles = 0;
            searches++;
        end else if (search_cycles >= 0) begin
            search_cycles++;
        end
        search_gain <= search_cycles >= 20 && search_cycles < 25;
        if (search_cycles == 25) begin
            search_finished <= 1'b1;
            search_cycles = -1;
        end
    end

    // gain scaling stand-in, done 6 cycles after its start
    int scale_cycles = -1;

    always @(posedge clk) begin
        scale_done <= 1'b0;
        if (scale_start)
            scale_cycles = 0;
        else if (scale_cycles >= 0)
            scale_cycles++;
        scale_busy <= scale_cycles >= 0;
        if (scale_cycles == 6) begin
            scale_done <= 1'b1;
            scale_busy <= 1'b0;
            scale_cycles = -1;
        end
    end

    `include "checks.svh"

    // waits up to a number of cycles for a state
    task automatic reach(input logic [3:0] wanted, input int limit);
        for (int i = 0; i < limit && state != wanted; i++)
            @(posedge clk);
        #1;
    endtask

    // A restart that never comes would leave a wait below hanging.
    initial begin
        #50000;
        tally(1'b0, "stopped after 50 us");
        report();
        $finish;
    end

    int searches_before;

    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // A start runs the search once, pulls in over 32 words, takes 51
        // calibration words and rescales: well within 400 cycles.
        enable = 1'b1;
        reach(TRACK, 400);
        expect_value("first start tracks", int'(state), int'(TRACK));
        expect_value("one search", searches, 1);

        // new N in tracking
        @(negedge clk);
        ratio = 5'd18;
        repeat (2) @(posedge clk);
        #1;
        expect_value("new N in tracking: search", int'(state), int'(SEARCH));
        expect_value("new N in tracking: second search", searches, 2);
        reach(TRACK, 400);
        expect_value("tracks at the new N", int'(state), int'(TRACK));

        // A new N in hold waits for the release.
        @(negedge clk);
        hold_request = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        ratio = 5'd14;
        repeat (10) @(posedge clk);
        #1;
        expect_value("new N in hold: held", int'(state), int'(HOLD));
        expect_value("new N in hold: no search", searches, 2);
        @(negedge clk);
        hold_request = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        expect_value("hold released: search", int'(state), int'(SEARCH));
        expect_value("hold released: third search", searches, 3);

        // A new N in the K1 run of the calibration leaves the calibration mode.
        wait (tdc_cal == 2'b10);
        @(negedge clk);
        ratio = 5'd16;
        repeat (2) @(posedge clk);
        #1;
        expect_value("new N in calibration: search", int'(state), int'(SEARCH));
        expect_value("new N in calibration: normal mode", int'(tdc_cal), 0);
        expect_value("new N in calibration: fourth search", searches, 4);

        // Enable dropped while the gains are rescaled from the measured K. The
        // scaling ends while the sequencer is off, and the next start must still
        // reach tracking.
        wait (norm_load);
        wait (scale_start);
        @(negedge clk);
        enable = 1'b0;
        repeat (10) @(posedge clk);
        #1;
        expect_value("disabled in calibration: off", int'(state), int'(OFF));
        expect_value("disabled in calibration: normal mode", int'(tdc_cal), 0);
        searches_before = searches;
        @(negedge clk);
        enable = 1'b1;
        reach(TRACK, 400);
        expect_value("enabled again: tracks", int'(state), int'(TRACK));
        expect_value("enabled again: one more search", searches, searches_before + 1);

        report();
        $finish;
    end

endmodule
