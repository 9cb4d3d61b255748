`timescale 1ns / 1ps

// Turns each TDC word into the signed phase error of the reference against the
// divider edge, in eighths of a fine step, positive when the reference is late.
// Inside the vernier the error is D less the fine count, since the stop is div
// delayed by D. At either end of the chain the end gives the sign and a least
// magnitude (the reach on that side), and we take the larger of that and the
// coarse error, which is the samplers' octant against the zero octant in spacings
// of K, placed in the DCO cycle that the div or div4 sample tells.
// Beyond one period we count slips and saturate at a period with the sign.
module codelock_tdc_norm #(
    parameter int DEFAULT_D    = 160,
    parameter int DEFAULT_K    = 136,
    parameter int DEFAULT_ZERO = 0
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         coarse,
    input  logic [39:0]        fine,
    input  logic [1:0]         div_s,
    input  logic               done,
    input  logic [8:0]         d_cal,
    input  logic [8:0]         k_cal,
    input  logic [2:0]         zero_octant,
    input  logic [1:0]         cal_mode,
    input  logic               cal_start,
    output logic signed [12:0] error,
    output logic               valid,
    output logic               in_vernier,
    output logic [8:0]         measured_d,
    output logic [8:0]         measured_k,
    output logic [2:0]         measured_zero,
    output logic               cal_done,
    output logic               cal_valid
);

    localparam int W = 15;

    // fine count
    logic [5:0] count;
    logic       late;
    logic       early;

    always_comb begin
        count = 6'd0;
        for (int i = 0; i < 40; i++)
            count = count + 6'(fine[i]);
    end

    assign late       = count == 6'd0;
    assign early      = count == 6'd40;
    assign in_vernier = !late && !early;
    assign valid      = done && cal_mode == 2'b00;

    // sampler octant
    // The samplers read p[i] high for the four phases that rose last, so the
    // octant is the last phase to rise. A bubble takes the nearest clean word.
    logic [3:0] distance [8];
    logic [2:0] octant;
    logic [3:0] nearest;

    import codelock_pkg::ones;

    for (genvar j = 0; j < 8; j++) begin : clean_words
        localparam logic [15:0] CLEAN = {8'b1110_0001, 8'b1110_0001} << j;
        assign distance[j] = ones(coarse ^ CLEAN[15:8]);
    end

    always_comb begin
        octant  = 3'd0;
        nearest = distance[0];
        for (int j = 1; j < 8; j++)
            if (distance[j] < nearest) begin
                octant  = 3'(j);
                nearest = distance[j];
            end
    end

    // coarse error
    // Spacings since the lock point, then the cycle. div rises at the lock point
    // and div4 half a period later, so div is read for octants 2 to 5 and div4
    // for the rest, which places the error in -6K to +10K.
    logic                div_high;
    logic                div4_high;
    logic [2:0]          spacings;
    logic signed [W-1:0] theta;
    logic signed [W-1:0] period;
    logic signed [W-1:0] coarse_error;

    assign {div4_high, div_high} = div_s;
    assign spacings = octant - zero_octant;
    assign theta    = W'(spacings) * W'(k_cal);
    assign period   = W'({k_cal, 3'b000});

    always_comb begin
        if (spacings >= 3'd2 && spacings <= 3'd5)
            coarse_error = div_high ? theta : theta - period;
        else if (spacings >= 3'd6)
            coarse_error = div4_high ? theta : theta - period;
        else
            coarse_error = div4_high ? theta + period : theta;
    end

    // vernier error
    logic signed [W-1:0] vernier;

    assign vernier = W'(d_cal) - W'({count, 3'b000});

    // slips
    // A reference that moves less than half a period a word shows each slip out
    // of the window as a coarse jump of more than 4K. An end word enters with its
    // coarse error, never with its bound, because at small K the bound would hide
    // the jump of an early slip. The count clears on a word inside the vernier and
    // on an end whose sign the count contradicts.
    logic signed [W-1:0] track;
    logic signed [W-1:0] last_track;
    logic signed [W-1:0] jump;
    logic signed [W-1:0] half;
    logic                tracking;
    logic signed [3:0]   periods;
    logic signed [3:0]   slipped;
    logic signed [3:0]   periods_next;

    assign track = in_vernier ? vernier : coarse_error;
    assign jump  = track - last_track;
    assign half  = W'({k_cal, 2'b00});

    always_comb begin
        slipped = periods;
        if (tracking && jump > half && periods != -4'sd7)
            slipped = periods - 4'sd1;
        else if (tracking && jump < -half && periods != 4'sd7)
            slipped = periods + 4'sd1;

        if (in_vernier || (late && slipped < 0) || (early && slipped > 0))
            periods_next = 4'sd0;
        else
            periods_next = slipped;
    end

    // The state is taken on the falling reference edge, when the next word is
    // registered, so each word decodes against the words before it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_track <= '0;
            tracking   <= 1'b0;
            periods    <= '0;
        end else if (valid) begin
            last_track <= track;
            tracking   <= 1'b1;
            periods    <= periods_next;
        end
    end

    // error with bounds and saturation
    logic signed [W-1:0] unwrapped;
    logic signed [W-1:0] late_bound;
    logic signed [W-1:0] early_bound;
    logic signed [W-1:0] bounded;

    assign late_bound  = W'(d_cal);
    assign early_bound = W'(d_cal) - W'(320);

    always_comb begin
        if (periods_next > 0)
            unwrapped = period;
        else if (periods_next == -4'sd1)
            unwrapped = track - period;
        else if (periods_next < 0)
            unwrapped = -period;
        else
            unwrapped = track;

        if (late)
            bounded = unwrapped > late_bound ? unwrapped : late_bound;
        else if (early)
            bounded = unwrapped < early_bound ? unwrapped : early_bound;
        else
            bounded = vernier;

        if (bounded > period)
            error = 13'(period);
        else if (bounded < -period)
            error = 13'(-period);
        else
            error = 13'(bounded);
    end

    // calibration
    codelock_tdc_cal #(
        .DEFAULT_D    (DEFAULT_D),
        .DEFAULT_K    (DEFAULT_K),
        .DEFAULT_ZERO (DEFAULT_ZERO)
    ) cal (
        .clk         (clk),
        .rst_n       (rst_n),
        .mode        (cal_mode),
        .start       (cal_start),
        .done        (done),
        .count       (count),
        .octant      (octant),
        .d_cal       (measured_d),
        .k_cal       (measured_k),
        .zero_octant (measured_zero),
        .cal_done    (cal_done),
        .cal_valid   (cal_valid)
    );

endmodule
