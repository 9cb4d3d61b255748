`timescale 1ns / 1ps

// Gains of codelock_gain_scale from K and the DCO gain, worked by hand
module gain_scale_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [8:0]  k = '0;
    logic [7:0]  dco_gain = '0;
    logic        busy;
    logic        done;
    logic [11:0] kp;
    logic [11:0] ki;

    codelock_gain_scale dut (.*);

    always #12.5 clk = ~clk;

    `include "checks.svh"

    task automatic expect_digits(input string name, input logic [11:0] actual,
                                 input logic [11:0] expected);
        tally(actual === expected, $sformatf("%s: s %b b %0d a %0d, expected s %b b %0d a %0d", name,
                                             actual[11:10], actual[9:5], actual[4:0],
                                             expected[11:10], expected[9:5], expected[4:0]));
    endtask

    task automatic scale(input int k_eighths, input int gain);
        int cycles;

        @(negedge clk);
        k        = 9'(k_eighths);
        dco_gain = 8'(gain);
        start    = 1'b1;
        @(negedge clk);
        start  = 1'b0;
        cycles = 0;
        while (!done && cycles < 200) begin
            @(negedge clk);
            cycles++;
        end
        tally(done && cycles < 100,
              $sformatf("gains for K %0d and G %0d: done after %0d cycles", k_eighths, gain, cycles));
    endtask

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // 59055800 / (66 * 90) = 9942, nearest 2^13 + 2^11; KI 9942 * 3 / 64 = 466, 2^9 - 2^5
        scale(90, 66);
        expect_digits("KP at K 90, G 66", kp, {2'b01, 5'd11, 5'd13});
        expect_digits("KI at K 90, G 66", ki, {2'b11, 5'd5, 5'd9});

        // design K: 59055800 / 8976 = 6579, nearest 2^12 + 2^11; KI 308, nearest 2^8 + 2^6
        scale(136, 66);
        expect_digits("KP at K 136, G 66", kp, {2'b01, 5'd11, 5'd12});
        expect_digits("KI at K 136, G 66", ki, {2'b01, 5'd6, 5'd8});

        // a fast corner: 59055800 / (112 * 40) = 13182, nearest 2^13 + 2^12 (12288);
        // KI 617, nearest 2^9 + 2^7 (640)
        scale(112, 40);
        expect_digits("KP at K 112, G 40", kp, {2'b01, 5'd12, 5'd13});
        expect_digits("KI at K 112, G 40", ki, {2'b01, 5'd7, 5'd9});

        report();
        $finish;
    end

endmodule
