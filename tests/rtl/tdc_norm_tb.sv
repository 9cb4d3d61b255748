`timescale 1ns / 1ps

// Decode cases and reference sweeps for codelock_tdc_norm
module tdc_norm_tb;

    logic              clk = 1'b1;
    logic              rst_n = 1'b1;
    logic [7:0]        coarse;
    logic [39:0]       fine;
    logic [1:0]        div_s;
    logic              done;
    logic [5:0]        k;
    logic signed [9:0] error;
    logic              valid;

    codelock_tdc_norm dut (.*);

    int passed = 0;
    int failed = 0;
    int sweep_k[] = '{8, 10, 12, 13, 16, 17, 20};

    // TDC model
    // Times are in fine steps after a rising edge of the p0 copy, which rises with
    // the divider edge and is the lock point. Each sampler decides whether its copy
    // rose before the reference plus `delay` steps, the divider samples see the
    // divider edge `skew` steps off the p0 copy, and the vernier has 40 stages.
    int model_k;
    int model_delay;
    int model_skew;
    int model_n;
    int model_stop;
    logic model_ok;
    logic expected_valid;

    function automatic int wrap(input int value, input int modulus);
        return ((value % modulus) + modulus) % modulus;
    endfunction

    function automatic logic [7:0] coarse_word(input int next);
        logic [7:0] word = '0;
        for (int i = 1; i <= 4; i++)
            word[wrap(next - i, 8)] = 1'b1;
        return word;
    endfunction

    function automatic logic [39:0] thermometer(input int ones);
        return 40'((41'd1 << ones) - 41'd1);
    endfunction

    function automatic int fine_of(input int t);
        int span = wrap(model_stop * model_k - t, 8 * model_k);
        return span > 40 ? 40 : span;
    endfunction

    // The word for a reference at t. The next word is decoded only if this one's
    // fine count is inside the chain.
    task automatic convert(input int t);
        int period = 8 * model_k;
        int cycle = model_n * period;
        int edge_at = model_skew;
        int next = wrap((wrap(t + model_delay, period) / model_k) + 1, 8);
        k        = 6'(model_k);
        coarse   = coarse_word(next);
        fine     = thermometer(fine_of(t));
        div_s[0] = wrap(t - edge_at, cycle) < cycle / 2;
        div_s[1] = wrap(t - edge_at - period / 2, cycle) < cycle / 2;
        done     = 1'b1;
        expected_valid = model_ok && fine_of(t) != 0 && fine_of(t) != 40;
        model_ok   = fine_of(t) != 0 && fine_of(t) != 40;
        model_stop = next;
        #1;
    endtask

    task automatic setup_model(input int k_value, input int delay, input int skew, input int n);
        model_k    = k_value;
        model_delay = delay;
        model_skew = skew;
        model_n    = n;
        model_stop = 0;
    endtask

    task automatic fresh_state();
        model_ok = 1'b0;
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

    // true error of a reference at t, saturated at a period
    function automatic int true_error(input int t);
        if (t > 8 * model_k)
            return 8 * model_k;
        if (t < -8 * model_k)
            return -8 * model_k;
        return t;
    endfunction

    function automatic int sign(input int value);
        return value > 0 ? 1 : (value < 0 ? -1 : 0);
    endfunction

    task automatic expect_value(input string name, input int actual, input int expected);
        if (actual == expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %0d, expected %0d", name, actual, expected);
        end
    endtask

    task automatic expect_word(input string name, input int expected_error, input logic expected_valid);
        if (valid === expected_valid && (!expected_valid || error == 10'(expected_error))) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: coarse=%b fine=%0d ones div_s=%b done=%b -> error %0d valid %b, expected %0d valid %b",
                     name, coarse, $countones(fine), div_s, done, error, valid, expected_error,
                     expected_valid);
        end
    endtask

    // Reference drifting by `step` a cycle from `start` to `stop` steps after the
    // lock point, the state kept from before. A word is dropped exactly when the
    // model's fine count is at an end of the chain or the word before was
    // dropped. Every decoded error must be the true one, so its sign is right
    // everywhere and it saturates beyond a period; at one step a cycle it must
    // also move monotonically and never by K or more.
    task automatic drift(input string name, input int start, input int stop, input int step);
        int direction = stop >= start ? 1 : -1;
        int previous = 0;
        int decoded = 0;
        int wrong = 0;
        int wrong_sign = 0;
        int backward = 0;
        int jumps = 0;
        int drops = 0;
        int bad_drops = 0;
        int first_wrong = 0;
        int words = 0;

        for (int u = start; direction * (stop - u) >= 0; u += direction * step) begin
            int t = u;
            convert(t);
            words++;
            if (valid !== expected_valid)
                bad_drops++;
            if (!valid)
                drops++;
            if (valid) begin
                if (int'(error) != true_error(t)) begin
                    if (wrong == 0)
                        first_wrong = u;
                    wrong++;
                end
                if (sign(int'(error)) != sign(true_error(t)))
                    wrong_sign++;
                if (decoded > 0 && direction * (int'(error) - previous) < 0)
                    backward++;
                if (decoded > 0 && step == 1 && (int'(error) - previous >= model_k ||
                                                 previous - int'(error) >= model_k))
                    jumps++;
                previous = int'(error);
                decoded++;
            end
            take_word();
        end

        if (wrong == 0 && wrong_sign == 0 && backward == 0 && jumps == 0 && bad_drops == 0 &&
            2 * decoded >= words) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s K=%0d delay=%0d skew=%0d N=%0d: %0d wrong (first at %0d), %0d of wrong sign, %0d backward, %0d jumps of K, %0d drops not as the model, %0d of %0d decoded",
                     name, model_k, model_delay, model_skew, model_n, wrong, first_wrong, wrong_sign,
                     backward, jumps, bad_drops, decoded, words);
        end
    endtask

    // Out over each end to three periods, across the whole range and back, at one
    // step and at a quarter spacing a cycle. A reference that moves later in a
    // cycle by more than the sampler delay less a step passes the stale stop and its word
    // is dropped. Much faster, that happens on every other word, and with the word
    // after each drop left undecoded the count can no longer follow. Every run
    // starts from reset one cycle before its first word, which only registers its
    // octant.
    task automatic sweeps(input int k_value, input int delay, input int skew, input int n);
        int span = 24 * k_value;
        setup_model(k_value, delay, skew, n);

        fresh_state();
        convert(0);
        take_word();
        drift("from lock to +3 periods", 0, span, 1);
        drift("from +3 periods to -3 periods", span, -span, 1);
        drift("from -3 periods back to lock", -span, 0, 1);

        fresh_state();
        convert(0);
        take_word();
        drift("from lock to -3 periods", 0, -span, 1);
        drift("from -3 periods to +3 periods", -span, span, 1);
        drift("from +3 periods back to lock", span, 0, 1);

        fresh_state();
        convert(0);
        take_word();
        drift("fast to +3 periods", 0, span, k_value / 4);
        drift("fast to -3 periods", span, -span, k_value / 4);
        drift("fast back to lock", -span, 0, k_value / 4);
    endtask

    // Locked with +-2 steps of noise, or settling from 0.2 period off with some
    // overshoot: no slip, and every error the true one.
    task automatic settle(input string name, input int start_offset, input int cycles);
        int unsigned seed = 32'd12345;
        int wrong = 0;
        int slipped = 0;
        fresh_state();
        convert(start_offset);
        take_word();
        for (int i = 0; i < cycles; i++) begin
            int noise;
            int t;
            seed = seed * 32'd1103515245 + 32'd12345;
            noise = int'((seed >> 16) % 5) - 2;
            t = $rtoi($floor(start_offset * (0.93 ** i) * $cos(0.25 * i) + 0.5)) + noise;
            convert(t);
            if (valid && int'(error) != true_error(t))
                wrong++;
            take_word();
            if (dut.periods != 0)
                slipped++;
        end

        if (wrong == 0 && slipped == 0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s K=%0d: %0d wrong, %0d cycles slipped", name, model_k, wrong, slipped);
        end
    endtask

    // single words after a registered octant
    task automatic word_after(input string name, input int k_value, input int stop_phase,
                              input int ones, input logic [1:0] div_value, input int expected);
        fresh_state();
        k      = 6'(k_value);
        coarse = coarse_word(stop_phase);
        fine   = thermometer(ones);
        div_s  = 2'b00;
        done   = 1'b1;
        #1;
        expect_word({name, ", first word"}, 0, 1'b0);
        take_word();
        fine  = thermometer(ones);
        div_s = div_value;
        #1;
        expect_word(name, expected, 1'b1);
    endtask

    initial begin
        // K = 8, stop on p3 (24 steps)
        word_after("k8 lock point", 8, 1, 8, 2'b00, 0);
        word_after("k8 lock point, div ignored", 8, 1, 8, 2'b01, 0);
        word_after("k8 just late", 8, 1, 7, 2'b00, 1);
        word_after("k8 just early", 8, 1, 9, 2'b00, -1);
        word_after("k8 mid-octant sample high", 8, 3, 8, 2'b01, 16);
        word_after("k8 mid-octant sample low", 8, 3, 8, 2'b10, -48);
        word_after("k8 seven spacings late", 8, 0, 8, 2'b10, 56);
        word_after("k8 stale octant, fine past a spacing", 8, 2, 20, 2'b10, 60);
        word_after("k8 wrap below the p0 copy", 8, 0, 6, 2'b00, -6);
        word_after("k8 top of the window, saturated", 8, 3, 10, 2'b10, 64);
        word_after("k8 bottom of the window", 8, 3, 8, 2'b00, -48);

        // K = 12
        // In "k12 three quarter" the octant before puts the stop on p7, 7K + 8K = 180
        // steps after the lock point, so the reference sits at 180 - 9 = 171, which
        // wraps to 75. That is past 6K = 72, where div4 is read, and div4 is high, so
        // the error is +75 (with div4 low it is 75 - 96 = -21).
        word_after("k12 late", 12, 2, 18, 2'b00, 6);
        word_after("k12 early", 12, 1, 18, 2'b00, -6);
        word_after("k12 saturated", 12, 1, 7, 2'b10, 96);
        word_after("k12 three quarter", 12, 7, 9, 2'b10, 75);
        word_after("k12 three quarter low", 12, 7, 9, 2'b00, -21);
        word_after("k12 quarter", 12, 3, 12, 2'b01, 24);
        word_after("k12 quarter low", 12, 3, 12, 2'b10, -72);
        word_after("k12 fine at 39", 12, 4, 39, 2'b00, 9);

        // K = 13 and 17
        word_after("k13 lock point", 13, 1, 13, 2'b00, 0);
        word_after("k13 half a spacing early", 13, 0, 7, 2'b00, -7);
        word_after("k17 just late", 17, 1, 15, 2'b00, 2);
        word_after("k17 two spacings early", 17, 7, 17, 2'b00, -34);

        // K = 20
        word_after("k20 lock point", 20, 1, 20, 2'b00, 0);
        word_after("k20 late", 20, 2, 35, 2'b00, 5);
        word_after("k20 one spacing late", 20, 2, 20, 2'b00, 20);
        word_after("k20 top", 20, 1, 21, 2'b10, 159);
        word_after("k20 saturated", 20, 1, 19, 2'b10, 160);

        // K = 4, the stop can wrap below zero
        word_after("k4 wrap", 4, 0, 35, 2'b00, -3);

        // in lock the stop is p1 and the fine count K
        setup_model(13, 6, 0, 16);
        fresh_state();
        repeat (2) begin
            convert(0);
            take_word();
        end
        convert(0);
        expect_value("in lock, stop on p1", int'(dut.next_phase), 1);
        expect_value("in lock, fine count K", int'(dut.fine_count), 13);
        expect_word("in lock", 0, 1'b1);

        // first word after reset, and words dropped at the chain ends or without done
        fresh_state();
        k      = 6'd12;
        coarse = coarse_word(2);
        fine   = thermometer(12);
        div_s  = 2'b00;
        done   = 1'b1;
        #1;
        expect_word("first word after reset", 0, 1'b0);
        take_word();
        expect_word("second word", 12, 1'b1);
        done = 1'b0;
        #1;
        expect_word("no done", 0, 1'b0);
        take_word();
        done = 1'b1;
        #1;
        expect_word("after a word without done", 0, 1'b0);
        take_word();
        expect_word("decoded again", 12, 1'b1);
        fine = thermometer(0);
        #1;
        expect_word("fine count 0", 0, 1'b0);
        take_word();
        fine = thermometer(12);
        #1;
        expect_word("after fine count 0", 0, 1'b0);
        take_word();
        fine = thermometer(40);
        #1;
        expect_word("fine count 40", 0, 1'b0);
        take_word();
        fine = thermometer(12);
        #1;
        expect_word("after fine count 40", 0, 1'b0);
        take_word();
        fine = 40'h00_0000_1f7f;
        #1;
        expect_word("fine bubble counts its ones", 12, 1'b1);
        coarse = 8'b1101_0011;
        fine = thermometer(12);
        #1;
        expect_word("coarse bubble still decodes", 12, 1'b1);
        take_word();
        coarse = coarse_word(2);
        #1;
        expect_word("no octant after a coarse bubble", 0, 1'b0);
        take_word();
        expect_word("decoded after the bubble", 12, 1'b1);
        rst_n = 1'b0;
        #1;
        expect_word("reset clears the octant", 0, 1'b0);
        rst_n = 1'b1;
        #1;

        // a slipped count survives dropped words and clears with reset
        setup_model(12, 6, 0, 16);
        fresh_state();
        convert(0);
        take_word();
        drift("run-out below the window", 0, -90, 2);
        expect_value("one period down", int'(dut.periods), -1);
        done = 1'b0;
        #1;
        take_word();
        convert(-92);
        take_word();
        expect_value("count kept over a dropped word", int'(dut.periods), -1);
        convert(-94);
        expect_value("decoded below the window", int'(error), -94);
        fresh_state();
        expect_value("count cleared by reset", int'(dut.periods), 0);

        // reference sweeps over +-3 periods at K of 8 to 20 (about 10 to 17 over the
        // corners), the samplers a quarter to three quarters of a spacing after the
        // copies, and a few with the divider samples a quarter spacing off
        foreach (sweep_k[i])
            for (int eighths = 2; eighths <= 6; eighths += 2)
                sweeps(sweep_k[i], sweep_k[i] * eighths / 8, 0, 16);
        sweeps(8, 4, 2, 14);
        sweeps(12, 6, -3, 18);
        sweeps(17, 8, 4, 14);
        sweeps(20, 10, -5, 14);

        setup_model(12, 6, 0, 16);
        settle("noise at lock", 0, 2000);
        settle("start 0.2 period late", 8 * 12 / 5, 200);
        settle("start 0.2 period early", -8 * 12 / 5, 200);

        $display("TESTS %0d %0d", passed, failed);
        $finish;
    end

endmodule
