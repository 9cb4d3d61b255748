`timescale 1ns / 1ps

// Calibration runs through codelock_tdc_norm with known words
module tdc_cal_tb;

    `include "tdc_norm_harness.svh"
    `include "checks.svh"

    localparam logic [1:0] D  = 2'b01;
    localparam logic [1:0] K1 = 2'b10;
    localparam logic [1:0] K2 = 2'b11;

    // A run's words read `ones` fine ones, the first `extra` of them one more, and
    // the samplers read `octant`, the first `others` of them `other`.
    task automatic run(input logic [1:0] mode, input int ones, input int extra, input int octant,
                       input int other = 0, input int others = 0, input int words = 16,
                       input int without_done = 0);
        coarse = ring(3);
        fine   = '1;
        done   = 1'b1;
        start_run(mode);
        for (int i = 0; i < without_done + words; i++) begin
            int n = i - without_done;
            coarse = ring(n >= 0 && n < others ? other : octant);
            fine   = 40'((41'd1 << (n >= 0 && n < extra ? ones + 1 : ones)) - 41'd1);
            done   = n >= 0;
            #1;
            take_word();
        end
        end_run();
    endtask

    // one more cycle for the results to land
    task automatic settle();
        take_word();
        take_word();
    endtask

    task automatic expect_result(input string name, input logic expected_done, input logic expected_valid,
                                 input int expected_d, input int expected_k, input int expected_zero);
        tally(cal_done === expected_done && cal_valid === expected_valid && int'(measured_d) == expected_d &&
              int'(measured_k) == expected_k && int'(measured_zero) == expected_zero,
              $sformatf("%s: done %b valid %b D %0d K %0d zero %0d, expected %b %b %0d %0d %0d", name,
                        cal_done, cal_valid, measured_d, measured_k, measured_zero, expected_done,
                        expected_valid, expected_d, expected_k, expected_zero));
    endtask

    initial begin
        // design defaults until a calibration lands
        reset_decoder();
        expect_result("defaults after reset", 1'b0, 1'b0, 160, 136, 0);

        // D 20.5 steps at octant 1, K1 10 and K2 21 (K 11, route offset -1)
        run(D, 20, 8, 1);
        settle();
        expect_result("after the D run alone", 1'b0, 1'b0, 160, 136, 0);
        run(K1, 10, 0, 3);
        settle();
        expect_result("after the K1 run", 1'b0, 1'b0, 160, 136, 0);
        run(K2, 21, 0, 3);
        expect_result("results wait one edge", 1'b0, 1'b0, 160, 136, 0);
        settle();
        expect_result("known words", 1'b1, 1'b1, 164, 88, 1);

        // means with fractions, rounded half up
        reset_decoder();
        run(K2, 21, 12, 3);
        run(D, 20, 1, 6);
        run(K1, 10, 8, 3);
        settle();
        expect_result("fractions, any order", 1'b1, 1'b1, 161, 90, 6);

        // the zero octant by majority over two neighbours, across the wrap
        reset_decoder();
        run(D, 20, 0, 0, 7, 6);
        run(K1, 10, 0, 3);
        run(K2, 21, 0, 3);
        settle();
        expect_result("zero octant across the wrap", 1'b1, 1'b1, 160, 88, 0);

        // K2 over four spacings instead of two: a factor of two in K
        reset_decoder();
        run(D, 20, 0, 1);
        run(K1, 9, 0, 3);
        run(K2, 33, 0, 3);
        settle();
        expect_result("K2 word over four spacings", 1'b1, 1'b0, 160, 136, 0);

        // K1 and K2 swapped, K negative
        reset_decoder();
        run(D, 20, 0, 1);
        run(K1, 21, 0, 3);
        run(K2, 10, 0, 3);
        settle();
        expect_result("K1 and K2 swapped", 1'b1, 1'b0, 160, 136, 0);

        // K below 4 steps, with a plausible offset
        reset_decoder();
        run(D, 20, 0, 1);
        run(K1, 3, 0, 3);
        run(K2, 6, 0, 3);
        settle();
        expect_result("K of 3 steps", 1'b1, 1'b0, 160, 136, 0);

        // D words at the late end of the vernier, K2 words at the early end
        reset_decoder();
        run(D, 0, 8, 1);
        run(K1, 10, 0, 3);
        run(K2, 21, 0, 3);
        settle();
        expect_result("D word at the late end", 1'b1, 1'b0, 160, 136, 0);
        reset_decoder();
        run(D, 20, 0, 1);
        run(K1, 20, 0, 3);
        run(K2, 40, 0, 3);
        settle();
        expect_result("K2 word at the early end", 1'b1, 1'b0, 160, 136, 0);

        // D words that disagree on the octant by more than one
        reset_decoder();
        run(D, 20, 0, 1, 4, 4);
        run(K1, 10, 0, 3);
        run(K2, 21, 0, 3);
        settle();
        expect_result("D octants apart", 1'b1, 1'b0, 160, 136, 0);

        // a run with fifteen words: never finishes
        reset_decoder();
        run(D, 20, 0, 1);
        run(K1, 10, 0, 3, 0, 0, 15);
        run(K2, 21, 0, 3);
        settle();
        expect_result("fifteen K1 words", 1'b0, 1'b0, 160, 136, 0);

        // words without done are skipped, not counted
        reset_decoder();
        run(D, 20, 0, 1, 0, 0, 16, 3);
        run(K1, 10, 0, 3);
        run(K2, 21, 0, 3);
        settle();
        expect_result("words without done skipped", 1'b1, 1'b1, 160, 88, 1);

        // a failed calibration keeps the values in use, a new run clears the flags
        run(K1, 9, 0, 3);
        run(K2, 33, 0, 3);
        settle();
        expect_result("failed recalibration keeps the values", 1'b1, 1'b0, 160, 88, 1);
        start_run(K1);
        end_run();
        expect_result("new run clears the flags", 1'b0, 1'b0, 160, 88, 1);
        run(K1, 10, 0, 3);
        run(K2, 22, 0, 3);
        settle();
        expect_result("recalibrated K", 1'b1, 1'b1, 160, 96, 1);

        // a start in normal mode starts nothing
        reset_decoder();
        start_run(2'b00);
        tally(norm.cal.collecting === 1'b0, "start in normal mode began a run");

        report();
        $finish;
    end

endmodule
