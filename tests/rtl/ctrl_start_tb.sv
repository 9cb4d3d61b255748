`timescale 1ns / 1ps

// codelock_ctrl from enable to lock against a behavioural ring, divider and TDC:
// starts at three frequency errors, a band carry under a frequency ramp, no band
// in range, K out of range, a preset start, a loss of reference, enable dropped
// in the band search and a new N in lock
module ctrl_start_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
    logic        bus_write = 1'b0;
    logic [2:0]  bus_addr = '0;
    logic [31:0] bus_wdata = '0;
    logic        bias_ok = 1'b0;
    logic [7:0]  coarse = '0;
    logic [39:0] fine = '0;
    logic [1:0]  div_s = '0;
    logic        done = 1'b0;

    `include "ctrl_outputs.svh"

    // Ring: 640 MHz at band 40 and code 128, 1.35% a band, 0.015% a code, so the
    // DCO gain is 16 x 0.00015 x 2^15 = 78.6 and a band step 90 codes.
    real f_centre  = 0.640;
    real band_step = 0.0135;
    real per_code  = 0.00015;
    real step_ps   = 17.33;
    real d_ps      = 350.0;
    real k_scale   = 1.0;
    real offset    = 0.0;
    real phase     = 0.3;
    real freq      = 0.0;
    real dt        = 0.05;
    int  n         = 16;
    logic ref_on   = 1'b1;

    always begin
        #12.5;
        if (ref_on)
            ref_clk = 1'b1;
        #12.5;
        ref_clk = 1'b0;
    end

    always begin
        #(dt);
        if (ratio >= 5'd14 && ratio <= 5'd18)
            n = int'(ratio);
        if (dco_en)
            freq = f_centre * (1.0 + band_step * (40 - int'(band)))
                   * (1.0 + per_code * (int'(code) - 128)) * (1.0 + offset);
        else
            freq = 0.0;
        phase = phase + freq * dt;
        if (phase >= n)
            phase = phase - n;
        div_clk = phase < n / 2.0;
    end

    // TDC word for each reference edge, done 6 ns after it. The divider edge
    // nearest the reference stops the vernier through D, the samplers read the
    // ring's octant, and in the K modes the words span one and two spacings.
    real x;
    real to_divider;
    real period;
    real later;
    int  count;
    int  octant;

    always @(posedge ref_clk) begin
        period = freq > 0 ? 1.0 / freq : 10.0;
        x      = phase;
        octant = int'($floor(8.0 * (x - $floor(x)))) % 8;
        coarse = 8'(({8'b1110_0001, 8'b1110_0001} << octant) >> 8);
        later  = x - 0.5 < 0 ? x - 0.5 + n : x - 0.5;
        div_s  = {later < n / 2.0, x < n / 2.0};
        to_divider = x < n / 2.0 ? -x * period : (n - x) * period;
        case (tdc_cal)
            2'b00:   count = int'((to_divider * 1000.0 + d_ps) / step_ps);
            2'b01:   count = int'(d_ps / step_ps);
            2'b10:   count = int'(k_scale * period * 1000.0 / 8.0 / step_ps + 1.5);
            default: count = int'(k_scale * period * 1000.0 / 4.0 / step_ps + 1.5);
        endcase
        if (count < 0)
            count = 0;
        if (count > 40)
            count = 40;
        done = 1'b0;
        #6;
        fine = (41'd1 << count) - 1;
        done = freq > 0;
    end

    `include "checks.svh"
    `include "bus.svh"

    int lock_losses = 0;

    always @(negedge locked)
        if (rst_n)
            lock_losses++;

    realtime enabled_at;
    realtime locked_at;
    logic [31:0] value;

    // enable from reset, with bias_ok 1.2 us later
    task automatic enable_from_reset();
        bias_ok = 1'b0;
        rst_n   = 1'b0;
        #30;
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        write(3'd0, 32'h0000_0041);
        enabled_at = $realtime;
        #1200;
        bias_ok = 1'b1;
    endtask

    // enable from reset and wait for lock or failure
    task automatic start(input real frequency_error, input int limit_us);
        offset = frequency_error;
        enable_from_reset();
        while (!locked && state != 4'd9 && $realtime - enabled_at < limit_us * 1000.0)
            @(posedge ref_clk);
        locked_at = $realtime;
        repeat (2) @(posedge ref_clk);
        #1;
    endtask

    initial begin
        // on frequency at band 40
        start(0.0, 60);
        expect_range("locked on frequency", locked, 1, 1);
        expect_range("lock from enable, on frequency (us)", (locked_at - enabled_at) / 1000.0, 0, 40);
        $display("lock from enable at 0%% error: %0.2f us", (locked_at - enabled_at) / 1000.0);
        expect_range("band on frequency", band, 40, 40);
        read(3'd5, value);
        expect_range("K in eighths", value[8:0], 88, 88);
        expect_range("DCO gain", value[25:18], 70, 86);
        read(3'd6, value);
        expect_range("band step up", value[7:0], 85, 95);
        expect_range("band step down", value[15:8], 85, 95);

        // 59055800 / (G K) near 8490 (G 79) gives 2^13 + 2^8; KI near 398 gives 2^8 + 2^7
        read(3'd1, value);
        expect_range("KP digits", value[11:0], {2'b01, 5'd8, 5'd13}, {2'b01, 5'd8, 5'd13});
        expect_range("KI digits", value[23:12], {2'b01, 5'd7, 5'd8}, {2'b01, 5'd7, 5'd8});

        // 1.5% either way lands one band over
        start(0.015, 60);
        expect_range("locked 1.5% fast", locked, 1, 1);
        expect_range("band 1.5% fast", band, 41, 41);
        $display("lock from enable at +1.5%% error: %0.2f us", (locked_at - enabled_at) / 1000.0);
        start(-0.015, 60);
        expect_range("locked 1.5% slow", locked, 1, 1);
        expect_range("band 1.5% slow", band, 39, 39);
        $display("lock from enable at -1.5%% error: %0.2f us", (locked_at - enabled_at) / 1000.0);

        // A ramp of 1.5% over 24 us from a lock near code 83 runs the code off the
        // bottom. The carry re-centres by the measured step, lock holds, and the
        // settled integrator refreshes the step up.
        start(0.0068, 60);
        expect_range("locked before the ramp", locked, 1, 1);
        lock_losses = 0;
        repeat (960) begin
            @(posedge ref_clk);
            offset = offset + 0.015 / 960.0;
        end
        repeat (200) @(posedge ref_clk);
        expect_range("band after the carry", band, 41, 41);
        expect_range("lock held through the carry", lock_losses, 0, 0);
        expect_range("locked after the carry", locked, 1, 1);
        read(3'd6, value);
        // the ramp still runs through part of the 64 quiet words, which takes a few
        // codes off the 90
        expect_range("band step up after the refresh", value[7:0], 78, 95);

        // no band in range
        start(-0.4, 60);
        expect_range("no band: state", state, 9, 9);
        expect_range("no band: cal_fail", cal_fail, 1, 1);
        expect_range("no band: code at mid-scale", code, 128, 128);

        // K words a third of a spacing apart read K out of range
        k_scale = 0.3;
        start(0.0, 60);
        k_scale = 1.0;
        expect_range("K out of range: state", state, 9, 9);
        expect_range("K out of range: cal_fail", cal_fail, 2, 2);
        expect_range("K out of range: code at mid-scale", code, 128, 128);

        // Preset start from band 40 and code 128, with K 88 and G 76 written while
        // disabled. Tracking follows enable within a few cycles.
        offset  = 0.0;
        rst_n   = 1'b0;
        #30;
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        write(3'd0, 32'h0000_0240);
        write(3'd2, 32'd40);
        write(3'd3, 32'd128);
        write(3'd5, {3'd0, 3'd0, 8'd76, 9'd160, 9'd88});
        write(3'd6, 32'h0000_5a5a);
        repeat (100) @(posedge ref_clk);
        write(3'd0, 32'h0000_0241);
        enabled_at = $realtime;
        repeat (3) @(posedge ref_clk);
        #1;
        expect_range("preset: tracking", state, 7, 7);
        expect_range("preset: ring on", dco_en, 1, 1);
        read(3'd1, value);
        // 59055800 / (76 * 88) = 8830 gives 2^13 + 2^9; KI 413 gives 2^8 + 2^7
        expect_range("preset: KP digits", value[11:0], {2'b01, 5'd9, 5'd13}, {2'b01, 5'd9, 5'd13});
        expect_range("preset: KI digits", value[23:12], {2'b01, 5'd7, 5'd8}, {2'b01, 5'd7, 5'd8});
        while (!locked && $realtime - enabled_at < 10000.0)
            @(posedge ref_clk);
        expect_range("preset: locked", locked, 1, 1);
        $display("lock from a preset enable: %0.2f us", ($realtime - enabled_at) / 1000.0);

        // Loss of reference. lor and the freeze come without a reference edge,
        // and locked falls with lor.
        @(posedge ref_clk);
        #1;
        ref_on = 1'b0;
        value  = {24'd0, code};
        #200;
        expect_range("lor pin", lor, 1, 1);
        expect_range("locked forced low", locked, 0, 0);
        ref_on = 1'b1;
        repeat (4) @(posedge ref_clk);
        expect_range("code frozen until the hold is released", code, value[7:0], value[7:0]);
        repeat (20) @(posedge ref_clk);
        expect_range("lor cleared on return", lor, 0, 0);
        expect_range("tracking again", state, 7, 7);

        // Enable dropped 40 cycles into the band search. The search must start
        // afresh, so the ring locks at band 40 as from reset.
        offset = 0.0;
        enable_from_reset();
        wait (state == 4'd3);
        repeat (40) @(posedge ref_clk);
        write(3'd0, 32'h0000_0040);
        repeat (40) @(posedge ref_clk);
        #1;
        expect_range("disabled in search: state", state, 0, 0);
        expect_range("disabled in search: ring off", dco_en, 0, 0);
        expect_range("disabled in search: band", band, 64, 64);
        expect_range("disabled in search: code", code, 128, 128);
        write(3'd0, 32'h0000_0041);
        enabled_at = $realtime;
        while (!locked && state != 4'd9 && $realtime - enabled_at < 60000.0)
            @(posedge ref_clk);
        expect_range("enabled again: locked", locked, 1, 1);
        expect_range("enabled again: cal_fail", cal_fail, 0, 0);
        expect_range("enabled again: band", band, 40, 40);
        $display("lock after enable rose again: %0.2f us", ($realtime - enabled_at) / 1000.0);

        // N from 16 to 18 in lock. 720 MHz lies 0.31% above band 31 at mid-code
        // and 0.89% below band 30, so a new search takes band 31.
        write(3'd0, 32'h0000_0049);
        enabled_at = $realtime;
        repeat (4) @(posedge ref_clk);
        #1;
        expect_range("new N: band search", state, 3, 3);
        expect_range("new N: unlocked", locked, 0, 0);
        while (!locked && state != 4'd9 && $realtime - enabled_at < 60000.0)
            @(posedge ref_clk);
        repeat (64) @(posedge ref_clk);
        #1;
        expect_range("new N: locked", locked, 1, 1);
        expect_range("new N: band", band, 31, 31);
        expect_range("new N: ring (MHz)", freq * 1000.0, 719.6, 720.4);
        $display("lock after N changed to 18: %0.2f us", ($realtime - enabled_at) / 1000.0);

        report();
        $finish;
    end

endmodule
