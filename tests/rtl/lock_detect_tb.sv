`timescale 1ns / 1ps

// Lock and unlock counts of codelock_lock_detect
module lock_detect_tb;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               run = 1'b1;
    logic signed [12:0] error = '0;
    logic               valid = 1'b0;
    logic               locked;

    codelock_lock_detect dut (.*);

    always #12.5 clk = ~clk;

    `include "checks.svh"

    task automatic expect_lock(input string name, input logic expected);
        tally(locked === expected, $sformatf("%s: locked %b, expected %b", name, locked, expected));
    endtask

    `include "words.svh"

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // 64 words within +-4 steps lock, 63 do not
        words(32, 63);
        expect_lock("63 words at +4 steps", 1'b0);
        words(-32, 1);
        expect_lock("64th word at -4 steps", 1'b1);

        // a run broken by a word outside +-4 steps or without done starts again
        @(negedge clk);
        run = 1'b0;
        words(0, 1);
        expect_lock("cleared when stopped", 1'b0);
        run = 1'b1;
        words(0, 40);
        words(33, 1);
        words(0, 63);
        expect_lock("run broken at 4 1/8 steps", 1'b0);
        words(0, 1);
        expect_lock("64 words after the break", 1'b1);
        run = 1'b0;
        words(0, 1);
        run = 1'b1;
        words(0, 50);
        words(0, 1, 1'b0);
        words(0, 63);
        expect_lock("run broken by a word without done", 1'b0);
        words(0, 1);
        expect_lock("64 words after the missing word", 1'b1);

        // four words beyond +-16 steps in a row drop it, three and words at
        // exactly 16 steps do not
        words(129, 3);
        words(128, 1);
        words(-129, 3);
        expect_lock("three outside, one at 16 steps, three outside", 1'b1);
        words(-129, 1);
        expect_lock("fourth word outside", 1'b0);

        report();
        $finish;
    end

endmodule
