`timescale 1ns / 1ps

// Turns each TDC word into the signed phase error of the reference against the
// divider edge, in fine steps (T/(8K)), positive when the reference is late and
// the DCO fast. The p0 copy rises with the divider edge, so that edge is the lock
// point. The vernier stops on the copy after the octant registered from the
// previous word, so we keep that octant, take the ring phase from it and the fine
// count and the DCO cycle from whichever divider sample sits at least T/4 from its
// own edge; a word without a registered octant before it only registers its own.
// One word decodes -6K to +10K steps around the lock point, and beyond that we
// count the periods slipped so that the error saturates at one period (8K) with
// the sign it left the window with.
module codelock_tdc_norm (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        coarse,
    input  logic [39:0]       fine,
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

    // fine count, a word at either end of the chain is dropped
    logic [5:0] fine_count;
    logic       word_ok;

    always_comb begin
        fine_count = 6'd0;
        for (int i = 0; i < 40; i++)
            fine_count = fine_count + 6'(fine[i]);
    end

    assign word_ok = done && fine_count != 6'd0 && fine_count != 6'd40;

    // stop edge of the next word, from this word's octant
    // The product is registered, so the decode path below holds no multiply.
    logic signed [11:0] period;
    logic signed [11:0] stop_next;
    logic signed [11:0] stop;
    logic               stop_ok;

    assign period     = $signed({3'd0, k, 3'd0});
    assign stop_next  = $signed({3'd0, 9'(next_phase) * 9'(k)}) + period;

    // ring phase after the lock point, wrapped into [0, 8K)
    // The stop edge sits 8K to 15K after the lock point, so with at most 39 fine
    // ones a single wrap covers every word once K is 3 or more. Only K of 4 or
    // less goes below zero.
    logic signed [11:0] theta_raw;
    logic signed [11:0] theta;

    assign theta_raw = stop - $signed({6'd0, fine_count});

    always_comb begin
        if (theta_raw >= period)
            theta = theta_raw - period;
        else if (theta_raw < 0)
            theta = theta_raw + period;
        else
            theta = theta_raw;
    end

    // DCO cycle from the sample far from its edge
    // div rises at the lock point and div4 half a period later, so div is read
    // for a reference 2K to 6K after the lock point and div4 otherwise.
    logic signed [11:0] quarter;
    logic signed [11:0] three_quarter;
    logic               middle;
    logic               div_high;
    logic               div4_high;
    logic signed [11:0] raw;

    assign {div4_high, div_high} = div_s;

    assign quarter       = $signed({5'd0, k, 1'b0});
    assign three_quarter = period - quarter;
    assign middle        = theta >= quarter && theta < three_quarter;

    always_comb begin
        if (middle)
            raw = div_high ? theta : theta - period;
        else if (theta >= three_quarter)
            raw = div4_high ? theta : theta - period;
        else
            raw = div4_high ? theta + period : theta;
    end

    // periods slipped since the first word
    // Outside the window a word aliases by whole periods, and a reference that
    // moves less than half a period from one valid word to the next shows each
    // slip as a jump of more than 4K between them.
    logic signed [11:0] last_raw;
    logic signed [11:0] jump;
    logic signed [11:0] half;
    logic               tracking;
    logic signed [3:0]  periods;
    logic signed [3:0]  periods_next;

    assign jump = raw - last_raw;
    assign half = $signed({4'd0, k, 2'b00});

    always_comb begin
        periods_next = periods;
        if (tracking && jump > half && periods != -4'sd7)
            periods_next = periods - 4'sd1;
        else if (tracking && jump < -half && periods != 4'sd7)
            periods_next = periods + 4'sd1;
    end

    assign valid = word_ok && stop_ok;

    // The state is taken with the word register on the falling reference edge.
    // Every word registers its octant, and a dropped word or one without a single
    // phase edge leaves none, so the word after it is not decoded.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stop     <= '0;
            stop_ok  <= 1'b0;
            last_raw <= '0;
            tracking <= 1'b0;
            periods  <= '0;
        end else begin
            stop    <= stop_next;
            stop_ok <= word_ok && one_edge;
            if (valid) begin
                last_raw <= raw;
                tracking <= 1'b1;
                periods  <= periods_next;
            end
        end
    end

    // error against the lock point, unwrapped and saturated
    // One slip down leaves -14K to -6K, which reaches into the last stretch
    // before -8K, so only that count needs the subtraction.
    logic signed [11:0] early;

    assign early = raw - period;

    always_comb begin
        if (periods_next > 0)
            error = 10'(period);
        else if (periods_next < -4'sd1)
            error = 10'(-period);
        else if (periods_next < 0)
            error = early < -period ? 10'(-period) : 10'(early);
        else
            error = raw > period ? 10'(period) : 10'(raw);
    end

endmodule
