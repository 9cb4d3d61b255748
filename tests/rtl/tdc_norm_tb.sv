`timescale 1ns / 1ps

// Decode cases for codelock_tdc_norm at K = 8, 12, 16 and 20
module tdc_norm_tb;

    logic              clk = 1'b1;
    logic              rst_n = 1'b1;
    logic [7:0]        coarse;
    logic [23:0]       fine;
    logic [1:0]        div_s;
    logic              done;
    logic [5:0]        k;
    logic signed [9:0] error;
    logic              valid;

    codelock_tdc_norm dut (.*);

    // the same decoder locking one spacing after p0
    logic signed [9:0] error_late;
    logic              valid_late;

    codelock_tdc_norm #(.LOCK_EIGHTHS(8)) dut_late (
        .clk, .rst_n, .coarse, .fine, .div_s, .done, .k,
        .error (error_late),
        .valid (valid_late)
    );

    int passed = 0;
    int failed = 0;

    // The four phases that rose last are high, so the next to rise is p_j.
    function automatic logic [7:0] coarse_word(int j);
        logic [7:0] word = '0;
        for (int i = 1; i <= 4; i++)
            word[(j - i + 8) % 8] = 1'b1;
        return word;
    endfunction

    function automatic logic [23:0] thermometer(int ones);
        return 24'((25'd1 << ones) - 25'd1);
    endfunction

    task automatic fresh_state();
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        #1;
    endtask

    // one reference cycle, the decoder takes the word on the falling edge
    task automatic take_word();
        clk = 1'b0;
        #1;
        clk = 1'b1;
        #1;
    endtask

    task automatic check_word(input string name, input int k_value, input logic [7:0] coarse_value,
                              input logic [23:0] fine_value, input logic [1:0] div_value,
                              input logic done_value, input int expected_error,
                              input logic expected_valid);
        fresh_state();
        k      = 6'(k_value);
        coarse = coarse_value;
        fine   = fine_value;
        div_s  = div_value;
        done   = done_value;
        #1;
        if (valid === expected_valid && (!expected_valid || error == 10'(expected_error))) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: K=%0d coarse=%b fine=%0d ones div_s=%b done=%b -> error %0d valid %b, expected %0d valid %b",
                     name, k_value, coarse_value, $countones(fine_value), div_value, done_value,
                     error, valid, expected_error, expected_valid);
        end
    endtask

    task automatic check(input string name, input int k_value, input int j, input int ones,
                         input logic [1:0] div_value, input int expected_error);
        check_word(name, k_value, coarse_word(j), thermometer(ones), div_value, 1'b1,
                   expected_error, 1'b1);
    endtask

    // the late-lock decoder on the word of the last check_word
    task automatic check_late(input string name, input int expected_error);
        if (valid_late === 1'b1 && error_late == 10'(expected_error)) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: error %0d valid %b, expected %0d", name, error_late, valid_late, expected_error);
        end
    endtask

    // Behavioural TDC: the divider rises at t = delay after the p0 edge that starts
    // its cycle and stays high for n/2 DCO periods, div4 follows half a period later.
    task automatic tdc_word(input int k_value, input int delay, input int n, input int t);
        int period = 8 * k_value;
        int phi = ((t % period) + period) % period;
        int j = (phi + k_value - 1) / k_value;
        int in_cycle = ((t - delay) % (n * period) + n * period) % (n * period);
        int in_cycle4 = ((t - delay - period / 2) % (n * period) + n * period) % (n * period);
        k        = 6'(k_value);
        coarse   = coarse_word(j % 8);
        fine     = thermometer(j * k_value - phi);
        div_s[0] = in_cycle < n * period / 2;
        div_s[1] = in_cycle4 < n * period / 2;
        done     = 1'b1;
        #1;
    endtask

    // true error of a reference t steps after the p0 edge, saturated at a period
    function automatic int true_error(input int k_value, input int t);
        int value = t - k_value / 2;
        if (value > 8 * k_value)
            return 8 * k_value;
        if (value < -8 * k_value)
            return -8 * k_value;
        return value;
    endfunction

    // Single words from a fresh state, swept over +-1.5 DCO periods. The samples
    // cannot tell t from t - T outside the window, so the sweep wraps once at each
    // end of it (-6K and +10K).
    task automatic sweep(input int k_value, input int delay, input int n);
        int period = 8 * k_value;
        int previous;
        int wraps = 0;
        int wrong = 0;
        for (int t = -3 * period / 2; t <= 3 * period / 2; t++) begin
            fresh_state();
            tdc_word(k_value, delay, n, t);
            if (t >= -6 * k_value && t < 10 * k_value && (!valid || int'(error) != true_error(k_value, t)))
                wrong++;
            if (t > -3 * period / 2 && int'(error) < previous)
                wraps++;
            previous = int'(error);
        end

        if (wrong == 0 && wraps == 2) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL sweep K=%0d delay=%0d N=%0d: %0d wrong in the window, %0d wraps",
                     k_value, delay, n, wrong, wraps);
        end
    endtask

    // Reference drifting by step a cycle from the divider edge plus start to plus
    // stop, one word taken each cycle with the state left from before. Every
    // error must be the true one, and with step 1 it must move monotonically by
    // no more than K a cycle.
    task automatic drift(input string name, input int k_value, input int delay, input int n,
                         input int start, input int stop, input int step);
        int direction = stop >= start ? 1 : -1;
        int previous = 0;
        int wrong = 0;
        int backward = 0;
        int jumps = 0;
        int first_wrong = 0;
        int cycles = 0;
        for (int u = start; direction * (stop - u) >= 0; u += direction * step) begin
            int t = delay + u;
            tdc_word(k_value, delay, n, t);
            if (!valid || int'(error) != true_error(k_value, t)) begin
                if (wrong == 0)
                    first_wrong = t;
                wrong++;
            end
            if (cycles > 0 && direction * (int'(error) - previous) < 0)
                backward++;
            if (cycles > 0 && step == 1 && (int'(error) - previous > k_value ||
                                            previous - int'(error) > k_value))
                jumps++;
            previous = int'(error);
            cycles++;
            take_word();
        end

        if (wrong == 0 && backward == 0 && jumps == 0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s K=%0d: %0d wrong (first at t=%0d), %0d backward, %0d jumps over K",
                     name, k_value, wrong, first_wrong, backward, jumps);
        end
    endtask

    // Locked with +-2 steps of noise, or settling from 0.2 period off with some
    // overshoot: the count must stay at zero and every error must be the true one.
    task automatic settle(input string name, input int k_value, input int delay, input int n,
                          input int start_offset, input int cycles);
        int unsigned seed = 32'd12345;
        int wrong = 0;
        int slipped = 0;
        fresh_state();
        for (int i = 0; i < cycles; i++) begin
            int noise;
            int t;
            seed = seed * 32'd1103515245 + 32'd12345;
            noise = int'((seed >> 16) % 5) - 2;
            t = k_value / 2 + $rtoi($floor(start_offset * (0.93 ** i) * $cos(0.25 * i) + 0.5)) + noise;
            tdc_word(k_value, delay, n, t);
            if (!valid || int'(error) != true_error(k_value, t))
                wrong++;
            take_word();
            if (dut.slips != 0)
                slipped++;
        end

        if (wrong == 0 && slipped == 0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s K=%0d: %0d wrong, %0d cycles slipped", name, k_value, wrong, slipped);
        end
    endtask

    // out over the bottom, up through the window, out over the top, and back
    task automatic excursions(input int k_value, input int delay, input int n);
        int span = 12 * k_value;
        int lock = k_value / 2 - delay;

        fresh_state();
        drift("fall from lock to -1.5 periods", k_value, delay, n, lock, -span, 1);
        drift("rise from -1.5 to +1.5 periods", k_value, delay, n, -span, span, 1);
        drift("fall from +1.5 to -1.5 periods", k_value, delay, n, span, -span, 1);
        drift("rise from -1.5 periods back to lock", k_value, delay, n, -span, lock, 1);

        fresh_state();
        drift("rise from lock to +1.5 periods", k_value, delay, n, lock, span, 1);
        drift("fall from +1.5 periods back to lock", k_value, delay, n, span, lock, 1);

        // a quarter period a cycle is the fastest drift the zones follow
        fresh_state();
        drift("fast fall to -1.5 periods", k_value, delay, n, lock, -span, 2 * k_value);
        drift("fast rise to +1.5 periods", k_value, delay, n, -span, span, 2 * k_value);
        drift("fast fall back to lock", k_value, delay, n, span, lock, 2 * k_value);

        settle("noise at lock", k_value, delay, n, 0, 2000);
        settle("start 0.2 period late", k_value, delay, n, 8 * k_value / 5, 200);
        settle("start 0.2 period early", k_value, delay, n, -8 * k_value / 5, 200);
    endtask

    task automatic expect_value(input string name, input int actual, input int expected);
        if (actual == expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %0d, expected %0d", name, actual, expected);
        end
    endtask

    // Reset, and words without done, against the state at K = 12 (N = 16, no delay).
    // The count is read through the hierarchy because the error alone cannot
    // tell a cleared count from a reference that came back.
    task automatic state_cases();
        fresh_state();
        drift("lead-in below the window", 12, 0, 16, 6, -84, 1);
        expect_value("count below the window", int'(dut.slips), -1);
        rst_n = 1'b0;
        #1;
        expect_value("count cleared by reset", int'(dut.slips), 0);
        expect_value("aliased error held in reset", int'(error), 6);
        rst_n = 1'b1;
        #1;
        take_word();
        expect_value("count after reset and a word", int'(dut.slips), 0);

        // last zone cleared: a word at the bottom, reset, then one past the end
        fresh_state();
        drift("lead-in to the bottom zone", 12, 0, 16, 6, -66, 1);
        fresh_state();
        tdc_word(12, 0, 16, -78);
        take_word();
        expect_value("no slip after reset", int'(error), 12);
        expect_value("count after reset at the bottom", int'(dut.slips), 0);

        // a dropped word leaves the bottom zone in place
        fresh_state();
        drift("lead-in to the window end", 12, 0, 16, 6, -72, 1);
        tdc_word(12, 0, 16, 36);
        done = 1'b0;
        #1;
        take_word();
        tdc_word(12, 0, 16, -73);
        expect_value("slip across a dropped word", int'(error), -79);

        // a bubble word is dropped the same way
        fresh_state();
        drift("lead-in to the window end again", 12, 0, 16, 6, -72, 1);
        coarse = 8'b1101_0011;
        #1;
        take_word();
        tdc_word(12, 0, 16, -73);
        expect_value("slip across a bubble word", int'(error), -79);
    endtask

    initial begin
        // K = 8: every octant with both samples high and both low
        check("k8 octant 0 high", 8, 0, 4, 2'b11, 56);
        check("k8 octant 1 high", 8, 1, 4, 2'b11, 64);
        check("k8 octant 2 high", 8, 2, 4, 2'b11, 64);
        check("k8 octant 3 high", 8, 3, 4, 2'b11, 16);
        check("k8 octant 4 high", 8, 4, 4, 2'b11, 24);
        check("k8 octant 5 high", 8, 5, 4, 2'b11, 32);
        check("k8 octant 6 high", 8, 6, 4, 2'b11, 40);
        check("k8 octant 7 high", 8, 7, 4, 2'b11, 48);
        check("k8 octant 0 low", 8, 0, 4, 2'b00, -8);
        check("k8 octant 1 low", 8, 1, 4, 2'b00, 0);
        check("k8 octant 2 low", 8, 2, 4, 2'b00, 8);
        check("k8 octant 3 low", 8, 3, 4, 2'b00, -48);
        check("k8 octant 4 low", 8, 4, 4, 2'b00, -40);
        check("k8 octant 5 low", 8, 5, 4, 2'b00, -32);
        check("k8 octant 6 low", 8, 6, 4, 2'b00, -24);
        check("k8 octant 7 low", 8, 7, 4, 2'b00, -16);

        // K = 8: the sample in use decides, the other is ignored
        check("k8 div sample used", 8, 3, 2, 2'b01, 18);
        check("k8 div sample used low", 8, 3, 2, 2'b10, -46);
        check("k8 div4 sample early", 8, 1, 3, 2'b01, 1);
        check("k8 div4 sample early high", 8, 1, 3, 2'b10, 64);
        check("k8 div4 sample late", 8, 7, 1, 2'b10, 51);
        check("k8 div4 sample late low", 8, 7, 1, 2'b01, -13);
        check("k8 wrap high", 8, 0, 5, 2'b10, 55);
        check("k8 wrap low", 8, 0, 5, 2'b00, -9);
        check("k8 fine beyond K", 8, 2, 10, 2'b00, 2);
        check("k8 same phase one octant on", 8, 1, 2, 2'b00, 2);

        // K = 12
        check("k12 smoke word", 12, 2, 6, 2'b00, 12);
        check("k12 saturated", 12, 2, 6, 2'b10, 96);
        check("k12 div high", 12, 4, 11, 2'b01, 31);
        check("k12 div low", 12, 4, 11, 2'b00, -65);
        check("k12 three quarter high", 12, 6, 0, 2'b10, 66);
        check("k12 three quarter low", 12, 6, 0, 2'b00, -30);
        check("k12 quarter high", 12, 2, 0, 2'b01, 18);
        check("k12 quarter low", 12, 2, 0, 2'b00, -78);
        check("k12 wrap beyond K high", 12, 0, 13, 2'b10, 77);
        check("k12 wrap beyond K low", 12, 0, 13, 2'b00, -19);
        check("k12 p0 edge low", 12, 1, 12, 2'b00, -6);
        check("k12 p0 edge high", 12, 1, 12, 2'b10, 90);
        check("k12 octant 7", 12, 7, 0, 2'b10, 78);

        // K = 20
        check("k20 lock point", 20, 1, 10, 2'b00, 0);
        check("k20 full fine high", 20, 1, 24, 2'b10, 146);
        check("k20 full fine low", 20, 1, 24, 2'b00, -14);
        check("k20 div high", 20, 3, 19, 2'b01, 31);
        check("k20 div low", 20, 3, 19, 2'b00, -129);
        check("k20 below three quarter", 20, 6, 1, 2'b01, 109);
        check("k20 below three quarter low", 20, 6, 1, 2'b10, -51);
        check("k20 at three quarter", 20, 6, 0, 2'b10, 110);
        check("k20 at three quarter low", 20, 6, 0, 2'b01, -50);
        check("k20 saturated", 20, 2, 1, 2'b10, 160);
        check("k20 early low", 20, 2, 1, 2'b00, 29);
        check_word("k20 fine bubble", 20, coarse_word(1), 24'b1011_1111, 2'b00, 1'b1, 3, 1'b1);

        // lock point one spacing after p0
        check_word("k20 lock point", 20, coarse_word(1), thermometer(10), 2'b00, 1'b1, 0, 1'b1);
        check_late("k20 late lock at K/2", -10);
        check_word("k20 one spacing", 20, coarse_word(1), thermometer(0), 2'b00, 1'b1, 10, 1'b1);
        check_late("k20 late lock at K", 0);
        check_word("k12 two spacings", 12, coarse_word(2), thermometer(0), 2'b01, 1'b1, 18, 1'b1);
        check_late("k12 late lock two spacings", 12);

        // dropped words
        check_word("no done", 12, coarse_word(2), thermometer(6), 2'b00, 1'b0, 0, 1'b0);
        check_word("coarse all low", 12, 8'h00, thermometer(6), 2'b00, 1'b1, 0, 1'b0);
        check_word("coarse all high", 12, 8'hff, thermometer(6), 2'b00, 1'b1, 0, 1'b0);
        check_word("coarse two edges", 12, 8'b0011_0011, thermometer(6), 2'b00, 1'b1, 0, 1'b0);
        check_word("coarse bubble", 12, 8'b1101_0011, thermometer(6), 2'b00, 1'b1, 0, 1'b0);
        check_word("coarse short run", 12, 8'b0000_0110, thermometer(6), 2'b11, 1'b1, 24, 1'b1);

        // single words swept over +-1.5 DCO periods
        sweep(8, 0, 16);
        sweep(12, 3, 14);
        sweep(20, 10, 18);
        sweep(16, 8, 16);

        // drifting reference with the state kept
        excursions(8, 0, 16);
        excursions(12, 3, 14);
        excursions(16, 8, 16);
        excursions(20, 10, 18);
        excursions(12, 0, 18);

        state_cases();

        $display("TESTS %0d %0d", passed, failed);
        $finish;
    end

endmodule
