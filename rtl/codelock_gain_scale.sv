`timescale 1ns / 1ps

// Scales the filter gains from K and the DCO gain and rounds each to the
// nearest 2^a + s 2^b. It runs once per calibration over about 80 cycles: one
// restoring division, then a scan over b for each gain.
//
// With KP in 2^-16 code per eighth of a step, G in 2^-15 period per cycle per
// code and one period 8 K eighths, the proportional loop gain per reference
// cycle is
//     L = KP G 8K 2^-31 = KP G K 2^-28,
// and we aim at L = 0.22, a crossover near 0.22 fref / 2 pi = 1.4 MHz, so
//     KP = 0.22 2^28 / (G K) = 59055800 / (G K).
// The integral zero sits at KI / KP of fref in radians, and KI = 3 KP / 64
// puts it at L / 5, below a quarter of the crossover even after both roundings
// (each within 9%). With 1.6 cycles of loop delay the model gives 56 to 58
// degrees of margin and 3.0 to 3.1 MHz of closed-loop bandwidth at every
// corner's parameters. An aim of 0.24 gave 3.40 to 3.60 MHz, against the 3 MHz
// that it was meant for.
module codelock_gain_scale (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [8:0]  k,
    input  logic [7:0]  dco_gain,
    output logic        busy,
    output logic        done,
    output logic [11:0] kp,
    output logic [11:0] ki
);

    localparam logic [25:0] NUMERATOR = 26'd59055800;

    typedef enum logic [2:0] {IDLE, DIVIDE, ROUND_KP, ROUND_KI, FINISH} phase_t;

    phase_t phase;

    logic [16:0] divisor;
    logic [16:0] remainder;
    logic [25:0] quotient;
    logic [4:0]  bit_index;
    logic [17:0] shifted;

    assign shifted = {remainder, NUMERATOR[bit_index]};
    assign busy    = phase != IDLE;

    // nearest two-term value of target
    logic [25:0] target;
    logic [4:0]  top;
    logic [27:0] low_term;
    logic [27:0] high_term;
    logic [27:0] sum_term;
    logic [27:0] difference_term;
    logic [27:0] sum_error;
    logic [27:0] difference_error;
    logic [27:0] best_error;
    logic [11:0] best;
    logic [4:0]  scan;

    assign target = phase == ROUND_KI ? 26'((quotient * 3) >> 6) : quotient;

    always_comb begin
        top = 5'd0;
        for (int i = 1; i < 26; i++)
            if (target[i])
                top = 5'(i);
    end

    function automatic logic [27:0] distance(input logic [27:0] first, input logic [27:0] second);
        return first > second ? first - second : second - first;
    endfunction

    assign low_term         = 28'd1 << top;
    assign high_term        = 28'd1 << (top + 5'd1);
    assign sum_term         = low_term + (28'd1 << scan);
    assign difference_term  = high_term - (28'd1 << scan);
    assign sum_error        = distance(sum_term, 28'(target));
    assign difference_error = distance(difference_term, 28'(target));

    // The scan starts from 2^a or 2^(a+1) alone and tries b below a.
    logic [11:0] start_best;
    logic [27:0] start_error;
    logic [11:0] held_best;
    logic [27:0] held_error;
    logic [11:0] next_best;
    logic [27:0] next_error;
    logic        last_scan;

    assign last_scan = scan + 5'd1 >= top;

    always_comb begin
        if (distance(low_term, 28'(target)) <= distance(high_term, 28'(target))) begin
            start_best  = {2'b00, 5'd0, top};
            start_error = distance(low_term, 28'(target));
        end else begin
            start_best  = {2'b00, 5'd0, top + 5'd1};
            start_error = distance(high_term, 28'(target));
        end

        held_best  = scan == 5'd0 ? start_best : best;
        held_error = scan == 5'd0 ? start_error : best_error;
        next_best  = held_best;
        next_error = held_error;
        if (scan < top && sum_error < next_error) begin
            next_best  = {2'b01, scan, top};
            next_error = sum_error;
        end
        if (scan < top && difference_error < next_error) begin
            next_best  = {2'b11, scan, top + 5'd1};
            next_error = difference_error;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            done       <= 1'b0;
            divisor    <= '0;
            remainder  <= '0;
            quotient   <= '0;
            bit_index  <= '0;
            scan       <= '0;
            best       <= '0;
            best_error <= '0;
            kp         <= '0;
            ki         <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    divisor   <= k * dco_gain == 0 ? 17'd1 : k * dco_gain;
                    remainder <= '0;
                    quotient  <= '0;
                    bit_index <= 5'd25;
                    phase     <= DIVIDE;
                end

                DIVIDE: begin
                    if (shifted >= {1'b0, divisor}) begin
                        remainder           <= 17'(shifted - {1'b0, divisor});
                        quotient[bit_index] <= 1'b1;
                    end else begin
                        remainder <= shifted[16:0];
                    end
                    if (bit_index == 5'd0)
                        phase <= ROUND_KP;
                    bit_index <= bit_index - 5'd1;
                    scan      <= '0;
                end

                ROUND_KP, ROUND_KI: begin
                    best       <= next_best;
                    best_error <= next_error;
                    scan       <= scan + 5'd1;
                    if (last_scan) begin
                        scan <= '0;
                        if (phase == ROUND_KP) begin
                            kp    <= next_best;
                            phase <= ROUND_KI;
                        end else begin
                            ki    <= next_best;
                            phase <= FINISH;
                        end
                    end
                end

                FINISH: begin
                    phase <= IDLE;
                    done  <= 1'b1;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
