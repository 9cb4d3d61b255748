`timescale 1ns / 1ps

// Pull-in settling of codelock_seq: calibration waits for 32 small words with a
// steady integrator, and the code then holds at the integrator's value
module seq_pull_in_tb;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               enable = 1'b0;
    logic               bias_ok = 1'b1;
    logic [3:0]         div_count = '0;
    logic               word_valid = 1'b0;
    logic signed [12:0] word_error = '0;
    logic [7:0]         settled_code = 8'd128;
    logic               search_gain = 1'b0;
    logic               search_finished = 1'b0;
    logic               scale_done = 1'b0;
    logic [1:0]         tdc_cal;
    logic               filter_run;
    logic               filter_settle;
    logic [3:0]         state;

    /* verilator lint_off PINCONNECTEMPTY */
    codelock_seq dut (
        .clk, .rst_n, .enable, .ratio (5'd16), .manual (1'b0), .preset (1'b0),
        .hold_request (1'b0), .lor_hold (1'b0), .bias_ok, .div_count,
        .word_done (word_valid), .word_valid, .word_error, .settled_code,
        .search_start (), .search_gain, .search_finished,
        .search_no_band (1'b0), .scale_start (), .scale_design_k (), .scale_busy (1'b0),
        .scale_done, .k_cal (9'd136), .dco_gain (8'd66), .tdc_cal, .cal_start (),
        .cal_done (1'b0), .cal_valid (1'b0), .measured_k (9'd136), .norm_load (),
        .design_norm (), .bias_en (), .dco_en (), .filter_load (), .filter_run,
        .filter_settle, .searching (), .tracking (), .armed (), .cal_fail (), .state
    );
    /* verilator lint_on PINCONNECTEMPTY */

    localparam logic [3:0] PULL_IN   = 4'd5;
    localparam logic [3:0] CALIBRATE = 4'd6;

    always #12.5 clk = ~clk;

    `include "checks.svh"

    // one word a cycle, with the integrator's code stepping by drift every eight words
    task automatic words(input int error, input int count, input int drift = 0);
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            word_valid = 1'b1;
            word_error = 13'(error);
            if (i % 8 == 7)
                settled_code = 8'(int'(settled_code) + drift);
        end
        @(negedge clk);
        word_valid = 1'b0;
    endtask

    // the first cycle in CALIBRATE, or -1
    int entered;
    int cycle;

    always @(posedge clk) begin
        cycle++;
        if (state == CALIBRATE && entered < 0)
            entered = cycle;
    end

    initial begin
        entered = -1;
        cycle   = 0;
        rst_n   = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // bias, ring start, band search and gain scaling
        @(negedge clk);
        enable = 1'b1;
        repeat (4) @(negedge clk);
        div_count = 4'd1;
        wait (state == 4'd3);
        @(negedge clk);
        search_gain = 1'b1;
        @(negedge clk);
        search_gain     = 1'b0;
        search_finished = 1'b1;
        @(negedge clk);
        search_finished = 1'b0;
        @(negedge clk);
        scale_done = 1'b1;
        @(negedge clk);
        scale_done = 1'b0;
        expect_value("pull-in reached", int'(state), int'(PULL_IN));
        expect_value("filter runs in pull-in", int'(filter_run), 1);

        // A reference slewing through the lock point: 20 small words between large
        // ones never settle.
        repeat (4) begin
            words(20, 20);
            words(200, 1);
        end
        expect_value("slewing words do not settle", int'(state), int'(PULL_IN));

        // small words over which the integrator moves three codes
        words(-16, 40, 1);
        expect_value("moving integrator does not settle", int'(state), int'(PULL_IN));

        // 32 small words with a steady integrator
        words(200, 1);
        words(-20, 31);
        expect_value("31 words do not settle", int'(state), int'(PULL_IN));
        words(8, 3);
        expect_value("32 words settle", int'(state), int'(CALIBRATE));
        expect_value("D mode set", int'(tdc_cal), 1);
        expect_value("filter stopped", int'(filter_run), 0);
        expect_value("code held at the integrator", int'(filter_settle), 1);

        report();
        $finish;
    end

endmodule
