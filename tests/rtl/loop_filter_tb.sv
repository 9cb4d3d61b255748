`timescale 1ns / 1ps

// Step response of codelock_loop_filter with KP = 112, KI = 9, FRAC = 6, BAND_STEP = 108
module loop_filter_tb;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic signed [12:0] error = '0;
    logic               valid = 1'b0;
    logic [7:0]         code;
    logic [6:0]         band;
    logic [7:0]         code_low;
    logic [6:0]         band_low;
    logic [7:0]         code_high;
    logic [6:0]         band_high;

    localparam int KP = 112;
    localparam int KI = 9;
    localparam int FRAC = 6;
    localparam int BAND_STEP = 108;

    codelock_loop_filter #(
        .PRESET_BAND (64), .PRESET_CODE (128),
        .KP (KP), .KI (KI), .FRAC (FRAC), .BAND_STEP (BAND_STEP)
    ) dut (.*);

    // band already at either end, so the integrator must clip instead of carrying
    codelock_loop_filter #(
        .PRESET_BAND (0), .PRESET_CODE (200),
        .KP (KP), .KI (KI), .FRAC (FRAC), .BAND_STEP (BAND_STEP)
    ) bottom_band (.clk, .rst_n, .error, .valid, .code (code_low), .band (band_low));

    codelock_loop_filter #(
        .PRESET_BAND (127), .PRESET_CODE (50),
        .KP (KP), .KI (KI), .FRAC (FRAC), .BAND_STEP (BAND_STEP)
    ) top_band (.clk, .rst_n, .error, .valid, .code (code_high), .band (band_high));

    always #12.5 clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic expect_value(input string name, input int actual, input int expected);
        if (actual == expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %0d, expected %0d", name, actual, expected);
        end
    endtask

    // error in steps, applied in eighths for a number of reference cycles, sampled after
    // the last edge
    task automatic apply(input int value, input int cycles, input logic word_valid = 1'b1);
        repeat (cycles) begin
            @(negedge clk);
            error = 13'(8 * value);
            valid = word_valid;
            @(posedge clk);
            #1;
        end
    endtask

    task automatic apply_eighths(input int value, input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            error = 13'(value);
            valid = 1'b1;
            @(posedge clk);
            #1;
        end
    endtask

    initial begin
        repeat (2) @(posedge clk);
        #1;
        expect_value("preset code", int'(code), 128);
        expect_value("preset band", int'(band), 64);
        @(negedge clk);
        rst_n = 1'b1;

        // DCO fast by 12 steps: proportional kick plus one integrator step
        // integral 8192 - 9*12 = 8084, code (8084 - 112*12 + 32) >> 6 = 105
        apply(12, 1);
        expect_value("kick code", int'(code), 105);
        expect_value("kick band", int'(band), 64);

        // error gone: integral alone, (8084 + 32) >> 6 = 126
        apply(0, 1);
        expect_value("integral after kick", int'(code), 126);

        // dropped words hold the code
        apply(100, 3, 1'b0);
        expect_value("hold on invalid", int'(code), 126);

        // slope: -4 steps for ten cycles adds 360, (8444 + 448 + 32) >> 6 = 139
        apply(-4, 9);
        expect_value("slope after 9 cycles", int'(code), 138);
        apply(-4, 1);
        expect_value("slope after 10 cycles", int'(code), 139);
        apply(0, 1);
        expect_value("slope integral", int'(code), 132);

        // clipping both ways
        apply(-300, 1);
        expect_value("clip high", int'(code), 255);
        apply(300, 1);
        expect_value("clip low", int'(code), 0);

        // DCO slow: 900 a cycle from 8444 passes 16384 on the ninth cycle,
        // band steps down and 16544 - 6912 = 9632 remains
        apply(-100, 8);
        expect_value("band before carry down", int'(band), 64);
        apply(-100, 1);
        expect_value("band after carry down", int'(band), 63);
        apply(0, 1);
        expect_value("code after carry down", int'(code), 151);

        // DCO fast: 9632 - 9900 < 0 on the eleventh cycle, band back up and
        // -268 + 6912 = 6644 remains
        apply(100, 10);
        expect_value("band before carry up", int'(band), 63);
        apply(100, 1);
        expect_value("band after carry up", int'(band), 64);
        apply(0, 1);
        expect_value("code after carry up", int'(code), 104);

        // End bands pinned, integrator clipped at the DAC ends. The bottom band
        // clipped just under 16384 during the carry down, the top band clips at 0 here
        // (1652 - 1800), and -10 steps then gives (90 + 1120 + 32) >> 6 = 19.
        apply(100, 2);
        apply(-10, 1);
        expect_value("code after both", int'(code), 95);
        expect_value("bottom band held", int'(band_low), 0);
        expect_value("bottom band code", int'(code_low), 92);
        expect_value("top band held", int'(band_high), 127);
        expect_value("top band code", int'(code_high), 19);

        // eighths of a step, from reset: integral 65536 - 9*3 = 65509 in 2^-9
        // codes, code (65509 - 112*3 + 256) >> 9 = 127, then (65509 + 256) >> 9 = 128,
        // and 100 cycles of -5/8 add 4500, (70009 + 560 + 256) >> 9 = 138
        @(negedge clk);
        rst_n = 1'b0;
        valid = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        apply_eighths(3, 1);
        expect_value("kick of 3/8 step", int'(code), 127);
        apply_eighths(0, 1);
        expect_value("integral of 3/8 step", int'(code), 128);
        apply_eighths(-5, 100);
        expect_value("slope of -5/8 step", int'(code), 138);

        $display("TESTS %0d %0d", passed, failed);
        $finish;
    end

endmodule
