`timescale 1ns / 1ps

// Binary search on the band for the one whose mid-code frequency is nearest N
// times the reference, first by counting divider edges and, once a count stays
// exact over 48 cycles, by the drift of the coarse TDC octant. The nearer of the
// last pair is taken if its fine range covers the target, judged from the drift
// at codes 96 and 160, which also gives the DCO gain. The drift at both
// neighbours gives the up and down band steps in codes. A start restarts the
// search from any step, and clear holds it idle at band 64 while the
// sequencer is off.
module codelock_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        clear,
    input  logic [3:0]  div_count,
    input  logic        word_done,
    input  logic [7:0]  word_coarse,
    output logic [6:0]  band,
    output logic [7:0]  code,
    output logic        busy,
    output logic        measuring_gain,
    output logic        finished,
    output logic        no_band,
    output logic [7:0]  dco_gain,
    output logic [7:0]  step_up,
    output logic [7:0]  step_down,
    output logic [3:0]  timeout
);

    localparam int SETTLE       = 4;
    localparam int COUNT_SPAN   = 48;
    localparam int SIGN_SPAN    = 16;
    localparam int DRIFT_SPAN   = 32;
    localparam int DEFAULT_STEP = 80;

    // divider edges since the last cycle
    logic [3:0] count_last;
    logic [3:0] edges;

    assign edges = div_count - count_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count_last <= '0;
        else
            count_last <= div_count;
    end

    // octant of the word, nearest clean sampler pattern
    logic [2:0] octant;

    import codelock_pkg::ones;

    always_comb begin
        logic [3:0] nearest;
        logic [3:0] distance;

        octant  = 3'd0;
        nearest = ones(word_coarse ^ 8'b1110_0001);
        for (int j = 1; j < 8; j++) begin
            distance = ones(word_coarse ^ 8'((16'b1110_0001_1110_0001 << j) >> 8));
            if (distance < nearest) begin
                octant  = 3'(j);
                nearest = distance;
            end
        end
    end

    // one measurement: settle, count, then drift if asked or undecided
    typedef enum logic [1:0] {M_IDLE, M_SETTLE, M_COUNT, M_DRIFT} measure_t;

    measure_t            measure;
    logic                measure_start;
    logic                measure_drift_only;
    logic                decided;
    logic [6:0]          span;
    logic [6:0]          cycles;
    logic [7:0]          divider_edges;
    logic signed [10:0]  drift;
    logic [2:0]          last_octant;
    logic                have_octant;
    logic                measure_done;
    logic                fast;
    logic [6:0]          drift_span;
    logic signed [2:0]   octant_step;

    assign octant_step = 3'(octant - last_octant);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            measure       <= M_IDLE;
            cycles        <= '0;
            divider_edges <= '0;
            drift         <= '0;
            last_octant   <= '0;
            have_octant   <= 1'b0;
            measure_done  <= 1'b0;
            fast          <= 1'b0;
            decided       <= 1'b0;
            timeout       <= 4'd15;
        end else if (clear) begin
            measure      <= M_IDLE;
            cycles       <= '0;
            measure_done <= 1'b0;
            decided      <= 1'b0;
            timeout      <= 4'd15;
        end else if (start) begin
            measure      <= M_IDLE;
            cycles       <= '0;
            measure_done <= 1'b0;
        end else begin
            measure_done <= 1'b0;
            case (measure)
                M_IDLE: if (measure_start) begin
                    measure <= M_SETTLE;
                    cycles  <= '0;
                    decided <= 1'b0;
                end

                M_SETTLE: begin
                    cycles        <= cycles + 7'd1;
                    divider_edges <= '0;
                    drift         <= '0;
                    have_octant   <= 1'b0;
                    // A drift-only measurement takes its first octant here, so
                    // that its span holds as many octant steps as cycles.
                    if (cycles == 7'(SETTLE - 1)) begin
                        cycles      <= '0;
                        last_octant <= octant;
                        have_octant <= measure_drift_only && word_done;
                        if (measure_drift_only)
                            measure <= M_DRIFT;
                        else
                            measure <= M_COUNT;
                    end
                end

                // The count over m cycles is within one edge of m times the
                // frequency ratio whatever the phase at either end, so a count one
                // edge off m is decided. cycles is m - 1 here.
                M_COUNT: begin
                    cycles        <= cycles + 7'd1;
                    divider_edges <= divider_edges + 8'(edges);
                    if (divider_edges + 8'(edges) >= 8'(cycles) + 8'd2) begin
                        fast         <= 1'b1;
                        decided      <= 1'b1;
                        measure      <= M_IDLE;
                        measure_done <= 1'b1;
                        cycles       <= '0;
                        timeout      <= divider_edges > 8'(cycles) <<< 1 ? 4'd12 : 4'd8;
                    end else if (divider_edges + 8'(edges) <= 8'(cycles)) begin
                        fast         <= 1'b0;
                        decided      <= 1'b1;
                        measure      <= M_IDLE;
                        measure_done <= 1'b1;
                        cycles       <= '0;
                        timeout      <= 4'd6;
                    end else if (cycles == 7'(COUNT_SPAN - 1)) begin
                        cycles  <= '0;
                        measure <= M_DRIFT;
                        timeout <= 4'd6;
                    end
                end

                M_DRIFT: begin
                    if (word_done) begin
                        last_octant <= octant;
                        have_octant <= 1'b1;
                        if (have_octant)
                            drift <= drift + 11'(octant_step);
                    end
                    cycles <= cycles + 7'd1;
                    if (cycles == drift_span - 7'd1) begin
                        fast <= drift > 0;
                        measure      <= M_IDLE;
                        measure_done <= 1'b1;
                    end
                end

                default: measure <= M_IDLE;
            endcase
        end
    end

    // search
    typedef enum logic [3:0] {
        IDLE, TRIAL, LOWER, UPPER, GAIN_LOW, GAIN_HIGH, STEP_UP, STEP_DOWN, DIVIDE, DONE
    } step_t;

    step_t              step;
    logic [6:0]         result;
    logic [2:0]         bit_index;
    logic               edge_band;
    logic               seen_fast;
    logic               end_band;
    logic signed [11:0] slope_drift;
    logic               covered;
    logic signed [10:0] drift_lower;
    logic signed [10:0] drift_chosen;
    logic signed [10:0] drift_gain_low;
    logic signed [10:0] drift_gain_high;
    logic signed [10:0] drift_up;
    logic signed [10:0] drift_down;
    logic               have_up;
    logic               have_down;

    assign span       = 7'(DRIFT_SPAN);
    assign drift_span = step == TRIAL ? 7'(SIGN_SPAN) : span;

    function automatic logic [10:0] magnitude(input logic signed [10:0] value);
        return value < 0 ? 11'(-value) : 11'(value);
    endfunction

    assign end_band    = (fast && band == 7'd127) || (!fast && !seen_fast);
    assign slope_drift = 12'(drift) - 12'(drift_gain_low);
    assign covered     = slope_drift > 0 &&
                         20'(magnitude(drift_chosen)) * 20'd64 <= 20'(slope_drift) * 20'd127;

    // steps in codes: 64 (drift across the band step) / (drift across 64 codes)
    logic        dividing;
    logic [1:0]  quotient_index;
    logic [17:0] dividend;
    logic [10:0] divisor;
    logic [16:0] remainder;
    logic [17:0] quotient;
    logic [17:0] quotient_final;
    logic [4:0]  divide_bit;
    logic [17:0] shifted;
    logic signed [11:0] gain_drift;
    logic signed [11:0] up_drift;
    logic signed [11:0] down_drift;

    assign gain_drift = 12'(drift_gain_high) - 12'(drift_gain_low);
    assign up_drift   = 12'(drift_chosen) - 12'(drift_up);
    assign down_drift = 12'(drift_down) - 12'(drift_chosen);
    assign shifted    = {remainder, dividend[divide_bit]};

    always_comb begin
        quotient_final = quotient;
        quotient_final[divide_bit] = shifted >= 18'(divisor);
    end

    function automatic logic [7:0] clamp_step(input logic [17:0] value);
        return value == 0 ? 8'd1 : value > 255 ? 8'd255 : value[7:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step               <= IDLE;
            result             <= '0;
            bit_index          <= '0;
            band               <= 7'd64;
            code               <= 8'd128;
            edge_band          <= 1'b0;
            seen_fast          <= 1'b0;
            measure_start      <= 1'b0;
            measure_drift_only <= 1'b0;
            drift_lower        <= '0;
            drift_chosen       <= '0;
            drift_gain_low     <= '0;
            drift_gain_high    <= '0;
            drift_up           <= '0;
            drift_down         <= '0;
            have_up            <= 1'b0;
            have_down          <= 1'b0;
            finished           <= 1'b0;
            no_band            <= 1'b0;
            dco_gain           <= 8'd66;
            step_up            <= 8'(DEFAULT_STEP);
            step_down          <= 8'(DEFAULT_STEP);
            dividing           <= 1'b0;
            quotient_index     <= '0;
            dividend           <= '0;
            divisor            <= '0;
            remainder          <= '0;
            quotient           <= '0;
            divide_bit         <= '0;
        end else if (clear) begin
            step          <= IDLE;
            band          <= 7'd64;
            code          <= 8'd128;
            measure_start <= 1'b0;
            finished      <= 1'b0;
            no_band       <= 1'b0;
            dividing      <= 1'b0;
        end else if (start) begin
            result             <= '0;
            bit_index          <= 3'd6;
            band               <= 7'd64;
            code               <= 8'd128;
            edge_band          <= 1'b0;
            seen_fast          <= 1'b0;
            finished           <= 1'b0;
            no_band            <= 1'b0;
            have_up            <= 1'b0;
            have_down          <= 1'b0;
            dividing           <= 1'b0;
            measure_start      <= 1'b1;
            measure_drift_only <= 1'b0;
            step               <= TRIAL;
        end else begin
            measure_start <= 1'b0;
            finished      <= 1'b0;
            case (step)
                IDLE: ;

                // a band still fast keeps its bit, since a higher band is slower
                TRIAL: if (measure_done) begin
                    seen_fast <= seen_fast || fast;
                    if (fast)
                        result <= band;
                    if (bit_index == 3'd0) begin
                        band               <= fast ? band : result;
                        edge_band          <= end_band;
                        measure_drift_only <= !end_band;
                        measure_start      <= 1'b1;
                        step               <= LOWER;
                    end else begin
                        bit_index     <= bit_index - 3'd1;
                        band          <= (fast ? band : result) | 7'(1 << (bit_index - 3'd1));
                        measure_start <= 1'b1;
                    end
                end

                // An end band (band 127 read fast, or band 0, which no trial read)
                // is counted first and refused if the count decides, because the
                // drift of a ring more than 3 / (8 N) off aliases and only a
                // neighbour read the other way bounds it. The end bands lie outside
                // the operating range, so we accept the rare refusal of one that
                // is in fact near.
                LOWER: if (measure_done) begin
                    measure_drift_only <= 1'b1;
                    if (edge_band && decided) begin
                        no_band <= 1'b1;
                        band    <= 7'd64;
                        step    <= DONE;
                    end else begin
                        drift_lower <= drift;
                        result      <= band;
                        if (band != 7'd127) begin
                            band          <= band + 7'd1;
                            measure_start <= 1'b1;
                            step          <= UPPER;
                        end else begin
                            drift_chosen  <= drift;
                            code          <= 8'd96;
                            measure_start <= 1'b1;
                            step          <= GAIN_LOW;
                        end
                    end
                end

                // nearer of the pair, and its neighbours' drifts where known
                UPPER: if (measure_done) begin
                    if (magnitude(drift) < magnitude(drift_lower)) begin
                        drift_chosen <= drift;
                        drift_down   <= drift_lower;
                        have_down    <= 1'b1;
                        have_up      <= 1'b0;
                    end else begin
                        band         <= result;
                        drift_chosen <= drift_lower;
                        drift_up     <= drift;
                        have_up      <= 1'b1;
                        have_down    <= 1'b0;
                    end
                    code          <= 8'd96;
                    measure_start <= 1'b1;
                    step          <= GAIN_LOW;
                end

                GAIN_LOW: if (measure_done) begin
                    drift_gain_low <= drift;
                    code           <= 8'd160;
                    measure_start  <= 1'b1;
                    step           <= GAIN_HIGH;
                end

                // The nearest band must reach the target within 127 codes of
                // mid-scale, on the slope between codes 96 and 160.
                GAIN_HIGH: if (measure_done) begin
                    drift_gain_high <= drift;
                    code            <= 8'd128;
                    if (!covered) begin
                        no_band <= 1'b1;
                        band    <= 7'd64;
                        step    <= DONE;
                    end else if (!have_up && band != 7'd127) begin
                        band          <= band + 7'd1;
                        measure_start <= 1'b1;
                        step          <= STEP_UP;
                    end else if (!have_down && band != 7'd0) begin
                        band          <= band - 7'd1;
                        measure_start <= 1'b1;
                        step          <= STEP_DOWN;
                    end else begin
                        step <= DIVIDE;
                    end
                end

                STEP_UP: if (measure_done) begin
                    drift_up <= drift;
                    have_up  <= 1'b1;
                    band     <= band - 7'd1;
                    step     <= DIVIDE;
                end

                STEP_DOWN: if (measure_done) begin
                    drift_down <= drift;
                    have_down  <= 1'b1;
                    band       <= band + 7'd1;
                    step       <= DIVIDE;
                end

                // DCO gain is the drift across 64 codes over 32 cycles, doubled
                DIVIDE: begin
                    if (!dividing) begin
                        dco_gain <= gain_drift <= 0 ? 8'd1 :
                                    gain_drift >= 12'sd128 ? 8'd255 : 8'(gain_drift <<< 1);
                        dividing       <= 1'b1;
                        quotient_index <= 2'd0;
                        divisor        <= gain_drift <= 0 ? 11'd1 : 11'(gain_drift);
                        dividend       <= up_drift <= 0 ? 18'd0 : 18'(up_drift) <<< 6;
                        remainder      <= '0;
                        quotient       <= '0;
                        divide_bit     <= 5'd17;
                    end else begin
                        if (shifted >= 18'(divisor)) begin
                            remainder            <= 17'(shifted - 18'(divisor));
                            quotient[divide_bit] <= 1'b1;
                        end else begin
                            remainder <= shifted[16:0];
                        end
                        divide_bit <= divide_bit - 5'd1;
                        if (divide_bit == 5'd0) begin
                            remainder  <= '0;
                            quotient   <= '0;
                            divide_bit <= 5'd17;
                            if (quotient_index == 2'd0) begin
                                if (have_up)
                                    step_up <= clamp_step(quotient_final);
                                dividend       <= down_drift <= 0 ? 18'd0 : 18'(down_drift) <<< 6;
                                quotient_index <= 2'd1;
                            end else begin
                                if (have_down)
                                    step_down <= clamp_step(quotient_final);
                                dividing <= 1'b0;
                                step     <= DONE;
                            end
                        end
                    end
                end

                DONE: begin
                    // a missing neighbour takes the other side's step
                    if (!have_up && have_down)
                        step_up <= step_down;
                    if (!have_down && have_up)
                        step_down <= step_up;
                    finished <= 1'b1;
                    step     <= IDLE;
                end

                default: step <= IDLE;
            endcase
        end
    end

    assign busy           = step != IDLE;
    assign measuring_gain = step == GAIN_LOW || step == GAIN_HIGH || step == STEP_UP ||
                            step == STEP_DOWN || step == DIVIDE;

endmodule
