`timescale 1ns / 1ps

// Reference sweeps over +-3 DCO periods through codelock_tdc_norm and a behavioural TDC
// (+trace prints every word further than K + 2 steps from the true error)
module decode_sweep;

    `include "tdc_norm_harness.svh"
    `include "checks.svh"

    // TDC model
    // Times are in picoseconds from the divider edge, which is the lock point.
    // p[i] rises i spacings after p0, and div rises `lag` after p0. The coarse
    // samplers decide `sampler` after the start edge and the divider samplers
    // `div_sampler` after it. The vernier counts the steps from the start to
    // div + D, plus `skew` steps of route and arbiter offset, within 0 to 40.
    real period;
    real step;
    real lag;
    real sampler;
    real div_sampler;
    real delay;
    real skew;
    int  ratio;
    real k_steps;

    function automatic real wrap(input real value, input real modulus);
        return value - modulus * $floor(value / modulus);
    endfunction

    function automatic logic [7:0] ring_at(input real t);
        logic [7:0] word;
        real        phase = wrap(t + lag, period);
        for (int i = 0; i < 8; i++)
            word[i] = wrap(phase - i * period / 8, period) < period / 2;
        return word;
    endfunction

    function automatic int vernier_count(input real span);
        real ones = $floor(span / step + skew);
        return ones < 0 ? 0 : ones > 40 ? 40 : int'(ones);
    endfunction

    // reference edge at t in normal mode
    // A reference more than half a divider cycle late is early for the next edge.
    task automatic convert(input real t);
        real cycle = ratio * period;
        real u = wrap(t + cycle / 2, cycle) - cycle / 2;
        coarse   = ring_at(u + sampler);
        fine     = 40'((41'd1 << vernier_count(delay - u)) - 41'd1);
        div_s[0] = wrap(u + div_sampler, cycle) < cycle / 2;
        div_s[1] = wrap(u + div_sampler - period / 2, cycle) < cycle / 2;
        done     = 1'b1;
        #1;
    endtask

    // calibration
    // The sixteen words of each run carry an offset spread over one step, as
    // jitter spreads them, so the means keep their fractions.
    task automatic calibrate();
        real dither;
        for (int mode = 1; mode <= 3; mode++) begin
            done = 1'b0;
            start_run(2'(mode));
            for (int i = 0; i < 16; i++) begin
                dither = (i + 0.5) / 16 - 0.5;
                coarse = ring_at(2 * period / 8 - lag + sampler);
                case (mode)
                    1: begin
                        coarse = ring_at(sampler);
                        fine   = 40'((41'd1 << vernier_count(delay + dither * step)) - 41'd1);
                    end
                    2: fine = 40'((41'd1 << vernier_count((k_steps + dither) * step)) - 41'd1);
                    default: fine = 40'((41'd1 << vernier_count((2 * k_steps + dither) * step)) - 41'd1);
                endcase
                done = 1'b1;
                #1;
                take_word();
            end
        end
        end_run();
        take_word();
        d_cal       = measured_d;
        k_cal       = measured_k;
        zero_octant = measured_zero;
    endtask

    task automatic setup(input int n, input real k_value, input real d_steps, input real lag_spacings,
                         input real sampler_spacings, input real div_sampler_spacings);
        ratio       = n;
        period      = 25000.0 / n;
        k_steps     = k_value;
        step        = period / (8 * k_value);
        delay       = d_steps * step;
        lag         = lag_spacings * period / 8;
        sampler     = sampler_spacings * period / 8;
        div_sampler = div_sampler_spacings * period / 8;
        skew        = -1.5;
        reset_decoder();
        calibrate();
    endtask

    function automatic string name_of();
        return $sformatf("N=%0d K=%.1f D=%.1f lag=%.2f sampler=%.2f div sampler=%.2f", ratio, k_steps,
                         delay / step, lag * 8 / period, sampler * 8 / period, div_sampler * 8 / period);
    endfunction

    task automatic check(input string name, input int misses, input string detail);
        tally(misses == 0, $sformatf("%s: %0d misses, %s", name, misses, detail));
    endtask

    // the calibration against the model
    task automatic check_calibration();
        int   misses = 0;
        real  zero_phase = wrap(lag + sampler, period) * 8 / period;
        if (!cal_valid)
            misses++;
        if (k_cal > $ceil(8 * k_steps) + 1 || k_cal < $floor(8 * k_steps) - 1)
            misses++;
        if (d_cal > 8 * (delay / step + skew) + 2 || d_cal < 8 * (delay / step + skew) - 6)
            misses++;
        if (int'(zero_octant) != int'($floor(zero_phase)))
            misses++;
        check({"calibration, ", name_of()}, misses,
              $sformatf("valid %b, D %0d/8, K %0d/8, zero octant %0d against %.2f", cal_valid, d_cal,
                        k_cal, zero_octant, zero_phase));
    endtask

    // One leg from `first` to `last` picoseconds in `move` steps a word, the state
    // kept from before. Every word is decoded, its sign is that of the reference
    // beyond 1.5 steps, an end word is at least the reach on its side, a word
    // beyond one and a quarter spacings past a period is saturated, every word is
    // within K + 2 steps of the true error clamped at a period, and the error never
    // moves against the reference.
    task automatic leg(input string label, input real first, input real last, input real move);
        real  direction = last >= first ? 1.0 : -1.0;
        real  top = 8.0 * k_cal;
        int   words = 0;
        int   dropped = 0;
        int   wrong_sign = 0;
        int   inside_bound = 0;
        int   unsaturated = 0;
        int   far = 0;
        int   backward = 0;
        int   flagged = 0;
        real  worst = 0;
        real  worst_at = 0;
        int   previous = 0;

        for (real t = first; direction * (last - t) >= 0; t += direction * move) begin
            real truth;
            real miss;
            int  ones;
            convert(t);
            ones = fine_ones(fine);
            words++;
            truth = 8 * t / step;
            truth = truth > top ? top : truth < -top ? -top : truth;
            if (!valid) begin
                dropped++;
            end else begin
                if ((t > 1.5 * step && error <= 0) || (t < -1.5 * step && error >= 0))
                    wrong_sign++;
                if ((ones == 0 && error < $signed({4'd0, d_cal})) ||
                    (ones == 40 && error > $signed({4'd0, d_cal}) - 320))
                    inside_bound++;
                if ((t > period + 1.25 * period / 8 && error != top) ||
                    (t < -period - 1.25 * period / 8 && error != -top))
                    unsaturated++;
                if (in_vernier != (ones != 0 && ones != 40))
                    flagged++;
                miss = error - truth;
                miss = miss < 0 ? -miss : miss;
                if (miss > 8 * (k_steps + 2))
                    far++;
                if ($test$plusargs("trace") && miss > 8 * (k_steps + 2))
                    $display("t %.1f coarse %b ones %0d octant %0d div %b track %0d periods %0d next %0d error %0d", t, norm.coarse, ones,
                             norm.octant, div_s, norm.track, norm.periods, norm.periods_next, error);
                if (miss > worst) begin
                    worst = miss;
                    worst_at = t;
                end
                if (words > 1 && direction * (error - previous) < 0)
                    backward++;
                previous = error;
            end
            take_word();
        end

        check({label, ", ", name_of()}, dropped + wrong_sign + inside_bound + unsaturated + far + backward + flagged,
              $sformatf("%0d words, %0d dropped, %0d of wrong sign, %0d inside the bound, %0d unsaturated, %0d far (worst %.1f/8 at %.1f ps), %0d backward, %0d flagged wrong",
                        words, dropped, wrong_sign, inside_bound, unsaturated, far, worst, worst_at, backward,
                        flagged));
    endtask

    // From lock out over each end to three periods and back, at under a step a word
    // and at a quarter spacing a word, each run from reset at the lock point.
    task automatic sweeps();
        real span = 3 * period;
        real slow = 0.37 * step;
        real fast = period / 32;

        check_calibration();

        reset_decoder();
        leg("lock to +3 periods", 0, span, slow);
        leg("+3 to -3 periods", span, -span, slow);
        leg("-3 periods to lock", -span, 0, slow);

        reset_decoder();
        leg("fast lock to -3 periods", 0, -span, fast);
        leg("fast -3 to +3 periods", -span, span, fast);
        leg("fast +3 periods to lock", span, 0, fast);
    endtask

    initial begin
        // N, K, D in steps, divider lag, coarse and divider sampler delays in spacings
        setup(16, 17, 21.5, 0.5, 0.3, 0.3);
        sweeps();
        setup(16, 11.2, 20, 0.3, 0.4, 0.2);
        sweeps();
        setup(16, 14.8, 20, 0.6, 0.35, -0.2);
        sweeps();
        setup(14, 16.5, 21, 0.2, 0.9, 0.5);
        sweeps();
        setup(18, 7.5, 19.5, 0.8, 0.4, -0.4);
        sweeps();
        setup(14, 16, 23, 1.4, 0.2, 0.1);
        sweeps();
        setup(18, 9, 17, 0.05, 0.1, 0.5);
        sweeps();
        setup(16, 13, 21.5, 0.95, 0.6, 0.0);
        sweeps();

        report();
        $finish;
    end

endmodule
