`timescale 1ns / 1ps

// Turns each TDC word into the signed phase error of the reference against the
// divider edge, in fine steps (T/(8K)); positive means the reference is late,
// i.e. the DCO is fast. The ring phase comes from the coarse edge and the fine
// count, and the DCO cycle from whichever divider sample sits at least T/4 from
// its own edge, so one word decodes -6K to +10K steps around the divider edge.
// Past either end the word aliases by a period, so we count the periods a
// drifting reference has slipped out of the window, unwrap the error by them and
// saturate it at one period (8K) either side of the lock point, LOCK_EIGHTHS/8
// of a spacing after the p0 edge (K/2 by default).
module codelock_tdc_norm #(
    parameter int LOCK_EIGHTHS = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        coarse,
    input  logic [23:0]       fine,
    input  logic [1:0]        div_s,
    input  logic              done,
    input  logic [5:0]        k,
    output logic signed [9:0] error,
    output logic              valid
);

    // next phase to rise
    logic [7:0] rising;
    logic [2:0] next_phase;
    logic       one_edge;

    always_comb begin
        for (int i = 0; i < 8; i++)
            rising[i] = coarse[(i + 7) % 8] & ~coarse[i];
    end

    assign one_edge = (rising != 8'd0) && ((rising & (rising - 8'd1)) == 8'd0);

    always_comb begin
        next_phase = 3'd0;
        for (int i = 0; i < 8; i++)
            if (rising[i])
                next_phase = 3'(i);
    end

    // fine count
    logic [4:0] fine_count;

    always_comb begin
        fine_count = 5'd0;
        for (int i = 0; i < 24; i++)
            fine_count = fine_count + 5'(fine[i]);
    end

    // ring phase after the p0 edge, wrapped into [0, 8K)
    logic signed [11:0] period;
    logic signed [11:0] theta_raw;
    logic signed [11:0] theta;

    assign period    = $signed({3'd0, k, 3'd0});
    assign theta_raw = $signed({3'd0, 9'(next_phase) * 9'(k)}) - $signed({7'd0, fine_count});
    assign theta     = theta_raw < 0 ? theta_raw + period : theta_raw;

    // DCO cycle from the sample far from its edge
    logic signed [11:0] quarter;
    logic signed [11:0] three_quarter;
    logic               mid_octants;
    logic               sample;
    logic signed [11:0] phase;

    assign quarter       = $signed({5'd0, k, 1'b0});
    assign three_quarter = period - quarter;
    assign mid_octants   = theta >= quarter && theta < three_quarter;
    assign sample        = mid_octants ? div_s[0] : div_s[1];

    always_comb begin
        if (mid_octants || theta >= three_quarter)
            phase = sample ? theta : theta - period;
        else
            phase = sample ? theta + period : theta;
    end

    // window zones
    // A word just past either end of the window lands in the middle zone (phase
    // 0 to 4K) while the word before it sat in the quarter period at that end, so
    // a slip is a jump of more than half a period between those zones. That
    // follows a drift of up to a quarter period a cycle. The end zones start 4.5K
    // below and 7.5K above the lock point, so a locked loop with a few steps of
    // noise, or a start 0.2 period (1.6K) off with its overshoot, never reaches them.
    logic signed [11:0] half;
    logic               bottom;
    logic               middle;
    logic               top;

    assign half   = $signed({4'd0, k, 2'b00});
    assign bottom = phase < -half;
    assign middle = phase >= 0 && phase < half;
    assign top    = phase >= period;

    // slips since reset, down meaning the reference a period earlier than decoded
    logic              last_bottom;
    logic              last_middle;
    logic              last_top;
    logic signed [2:0] slips;
    logic signed [2:0] slips_next;
    logic              slip_down;
    logic              slip_up;

    // Once out, the reference can only come back in over the end it left by. A
    // dropped word neither moves the count nor the zones.
    assign slip_down = valid && (slips > 0 ? last_middle && top : last_bottom && middle);
    assign slip_up   = valid && (slips < 0 ? last_middle && bottom : last_top && middle);

    always_comb begin
        slips_next = slips;
        if (slip_down && slips != -3'sd3)
            slips_next = slips - 3'sd1;
        else if (slip_up && slips != 3'sd3)
            slips_next = slips + 3'sd1;
    end

    // The state is taken with the word register on the falling reference edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_bottom <= 1'b0;
            last_middle <= 1'b0;
            last_top    <= 1'b0;
            slips       <= '0;
        end else if (valid) begin
            last_bottom <= bottom;
            last_middle <= middle;
            last_top    <= top;
            slips       <= slips_next;
        end
    end

    // error against the lock point, unwrapped and saturated
    // After one slip down the error runs on linearly from -6.5K to -8K, so that
    // stretch gets its own offset, while one slip up is already past +8K. Both
    // offsets are subtracted in parallel with the zone compares, so the new count
    // only drives the final select in the half-cycle path.
    logic signed [11:0] lock_point;
    logic signed [11:0] offset;
    logic signed [11:0] offset_early;

    assign lock_point   = 12'((int'(k) * LOCK_EIGHTHS) / 8);
    assign offset       = phase - lock_point;
    assign offset_early = phase - (lock_point + period);

    always_comb begin
        if (slips_next > 0)
            error = 10'(period);
        else if (slips_next < -3'sd1)
            error = 10'(-period);
        else if (slips_next < 0)
            error = offset_early < -period ? 10'(-period) : 10'(offset_early);
        else
            error = offset > period ? 10'(period) : 10'(offset);
    end

    assign valid = done & one_edge;

endmodule
