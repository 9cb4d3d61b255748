`timescale 1ns / 1ps

// Step response, band carry, step refresh and settled hold of codelock_loop_filter
module loop_filter_tb;

    logic               clk = 1'b0;
    logic               rst_n;
    logic signed [12:0] error = '0;
    logic               valid = 1'b0;
    logic               run = 1'b1;
    logic               load = 1'b0;
    logic               settle = 1'b0;
    logic [6:0]         load_band = '0;
    logic [7:0]         load_code = '0;

    // KP 2^13 + 2^11 = 10240, KI 2^9 + 2^6 = 576
    localparam logic [11:0] KP_ADD = {2'b01, 5'd11, 5'd13};
    localparam logic [11:0] KI_ADD = {2'b01, 5'd6, 5'd9};

    // KP 2^14 - 2^12 = 12288, KI 2^10 - 2^8 = 768
    localparam logic [11:0] KP_SUB = {2'b11, 5'd12, 5'd14};
    localparam logic [11:0] KI_SUB = {2'b11, 5'd8, 5'd10};

    // s = 10 reads as none: KP 2^13, KI 2^9
    localparam logic [11:0] KP_ONE = {2'b10, 5'd5, 5'd13};
    localparam logic [11:0] KI_ONE = {2'b10, 5'd3, 5'd9};

    logic [7:0] code;
    logic [6:0] band;
    logic       up_refresh;
    logic       down_refresh;
    logic [7:0] measured;
    logic [7:0] settled;

    codelock_loop_filter dut (
        .clk, .rst_n, .error, .valid, .run, .load, .settle, .load_band, .load_code,
        .kp (KP_ADD), .ki (KI_ADD), .step_up (8'd90), .step_down (8'd70),
        .code, .settled_code (settled), .band, .step_up_refresh (up_refresh), .step_down_refresh (down_refresh),
        .step_measured (measured)
    );

    logic [7:0] code_sub;
    logic [7:0] code_one;
    logic [7:0] code_low;
    logic [6:0] band_low;
    logic [7:0] code_high;
    logic [6:0] band_high;

    /* verilator lint_off PINCONNECTEMPTY */
    codelock_loop_filter subtract (
        .clk, .rst_n, .error, .valid, .run, .load (1'b0), .settle (1'b0), .load_band, .load_code,
        .kp (KP_SUB), .ki (KI_SUB), .step_up (8'd90), .step_down (8'd70),
        .code (code_sub), .settled_code (), .band (), .step_up_refresh (), .step_down_refresh (), .step_measured ()
    );

    codelock_loop_filter single (
        .clk, .rst_n, .error, .valid, .run, .load (1'b0), .settle (1'b0), .load_band, .load_code,
        .kp (KP_ONE), .ki (KI_ONE), .step_up (8'd90), .step_down (8'd70),
        .code (code_one), .settled_code (), .band (), .step_up_refresh (), .step_down_refresh (), .step_measured ()
    );

    // bands at either end, so the integrator must clip instead of carrying
    codelock_loop_filter #(.PRESET_BAND (0), .PRESET_CODE (250)) bottom_band (
        .clk, .rst_n, .error, .valid, .run, .load (1'b0), .settle (1'b0), .load_band, .load_code,
        .kp (KP_ADD), .ki (KI_ADD), .step_up (8'd90), .step_down (8'd70),
        .code (code_low), .settled_code (), .band (band_low), .step_up_refresh (), .step_down_refresh (),
        .step_measured ()
    );

    codelock_loop_filter #(.PRESET_BAND (127), .PRESET_CODE (5)) top_band (
        .clk, .rst_n, .error, .valid, .run, .load (1'b0), .settle (1'b0), .load_band, .load_code,
        .kp (KP_ADD), .ki (KI_ADD), .step_up (8'd90), .step_down (8'd70),
        .code (code_high), .settled_code (), .band (band_high), .step_up_refresh (), .step_down_refresh (),
        .step_measured ()
    );

    always #12.5 clk = ~clk;

    `include "checks.svh"

    int up_count = 0;
    int down_count = 0;
    int last_measured = -1;

    always @(posedge clk) begin
        if (up_refresh) begin
            up_count++;
            last_measured = int'(measured);
        end
        if (down_refresh) begin
            down_count++;
            last_measured = int'(measured);
        end
    end

    `include "words.svh"

    initial begin
        rst_n = 1'b0;
        #1;
        expect_value("preset code without clock", int'(code), 128);
        expect_value("preset band without clock", int'(band), 64);
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // Six steps late (DCO fast). Integral 128 * 65536 - 576 * 48 = 8360960,
        // code (8360960 - 10240 * 48 + 32768) >> 16 = 120.
        words(48, 1);
        expect_value("kick, added digits", int'(code), 120);

        // (8388608 - 768 * 48 - 12288 * 48 + 32768) >> 16 = 118
        expect_value("kick, subtracted digits", int'(code_sub), 118);

        // (8388608 - 512 * 48 - 8192 * 48 + 32768) >> 16 = 122
        expect_value("kick, sign 10 as none", int'(code_one), 122);

        // error gone: (8360960 + 32768) >> 16 = 128, (8351744 + 32768) >> 16 = 127
        words(0, 1);
        expect_value("integral after kick", int'(code), 128);
        expect_value("integral after kick, subtracted", int'(code_sub), 127);

        // dropped words and a stopped filter hold the code
        words(800, 3, 1'b0);
        expect_value("hold on invalid", int'(code), 128);
        run = 1'b0;
        words(800, 3);
        expect_value("hold while stopped", int'(code), 128);
        run = 1'b1;
        words(0, 1);

        // DCO slow by 100 steps: 460800 a cycle from 8360960 passes 256 codes on the
        // 19th cycle (17116160), band down and 17116160 - 70 * 65536 = 12528640 left.
        words(-800, 18);
        expect_value("band before carry down", int'(band), 64);
        words(-800, 1);
        expect_value("band after carry down", int'(band), 63);
        words(0, 1);
        expect_value("code after carry down", int'(code), 191);

        // the bottom band clipped at 2^24 - 1 instead
        expect_value("bottom band held", int'(band_low), 0);
        expect_value("bottom band code", int'(code_low), 255);

        // Ten quiet words at +4 steps, one at 33 eighths, then 64 more at +4 steps
        // take the integral to 11145664. The settled step is
        // (17116160 - 11145664 + 32768) >> 16 = 91 codes, refreshed only after the
        // 64th word of the second run.
        words(32, 10);
        words(33, 1);
        words(32, 63);
        expect_value("no refresh before 64 quiet words", down_count, 0);
        words(32, 1);
        @(posedge clk);
        #1;
        expect_value("step down refreshed", down_count, 1);
        expect_value("step down measured", last_measured, 91);
        expect_value("no step up refresh", up_count, 0);

        // DCO fast: from 11145664 the 25th cycle at -460800 gives -374336, band up
        // and -374336 + 90 * 65536 = 5523904 left, code (5523904 + 32768) >> 16 = 84.
        words(800, 24);
        expect_value("band before carry up", int'(band), 63);
        words(800, 1);
        expect_value("band after carry up", int'(band), 64);
        words(0, 1);
        expect_value("code after carry up", int'(code), 84);

        // settled at once: 5523904 + 374336 is exactly 90 codes
        words(0, 63);
        @(posedge clk);
        #1;
        expect_value("step up refreshed", up_count, 1);
        expect_value("step up measured", last_measured, 90);

        // the top band clipped at 0 instead
        expect_value("top band held", int'(band_high), 127);
        expect_value("top band code", int'(code_high), 0);

        // load
        @(negedge clk);
        load      = 1'b1;
        load_band = 7'd20;
        load_code = 8'd100;
        @(posedge clk);
        #1;
        load = 1'b0;
        expect_value("loaded band", int'(band), 20);
        expect_value("loaded code", int'(code), 100);

        // (100 * 65536 - 576 * 8 - 10240 * 8 + 32768) >> 16 = 99
        words(8, 1);
        expect_value("one step from the load", int'(code), 99);

        // Integral 6549392 + 576 * 40 = 6572432, code with the kick
        // (6572432 + 10240 * 40 + 32768) >> 16 = 107, integrator alone 100.
        words(-40, 1);
        expect_value("kick before the hold", int'(code), 107);
        expect_value("integrator code", int'(settled), 100);

        // a settled hold drops the kick and ignores the words
        run    = 1'b0;
        settle = 1'b1;
        words(400, 3);
        expect_value("settled hold", int'(code), 100);
        expect_value("integrator held", int'(settled), 100);
        settle = 1'b0;
        run    = 1'b1;

        report();
        $finish;
    end

endmodule
