`timescale 1ns / 1ps

// Measures D, K and the coarse zero from three runs of sixteen TDC words, one
// run per calibration mode (01 D, 10 K1, 11 K2), each started by `start` with
// the mode held on the TDC's pins. D is the mean D word and K the mean K2 word
// less the mean K1 word, both in eighths of a step, and the zero octant is the
// octant most D words read. The new values replace the design defaults only if
// every word sat inside the vernier and K and the route offset are plausible.
module codelock_tdc_cal #(
    parameter int DEFAULT_D    = 160,
    parameter int DEFAULT_K    = 136,
    parameter int DEFAULT_ZERO = 0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       start,
    input  logic       done,
    input  logic [5:0] count,
    input  logic [2:0] octant,
    output logic [8:0] d_cal,
    output logic [8:0] k_cal,
    output logic [2:0] zero_octant,
    output logic       cal_done,
    output logic       cal_valid
);

    localparam logic [1:0] MODE_D  = 2'b01;
    localparam logic [1:0] MODE_K1 = 2'b10;
    localparam logic [1:0] MODE_K2 = 2'b11;

    // run in progress
    logic [1:0] run_mode;
    logic       collecting;
    logic [4:0] taken;
    logic       word_inside;
    logic       last_word;

    assign word_inside = count != 6'd0 && count != 6'd40;
    assign last_word   = collecting && done && taken == 5'd15;

    // sums and checks per run
    logic [9:0] sum_d;
    logic [9:0] sum_k1;
    logic [9:0] sum_k2;
    logic       inside_d;
    logic       inside_k1;
    logic       inside_k2;
    logic [2:0] finished;
    logic [4:0] octant_votes [8];
    logic [7:0] octants_seen;

    // zero octant by majority
    logic [2:0] majority;
    logic [4:0] most;

    always_comb begin
        majority = 3'd0;
        most     = octant_votes[0];
        for (int j = 1; j < 8; j++)
            if (octant_votes[j] > most) begin
                majority = 3'(j);
                most     = octant_votes[j];
            end
    end

    // plausibility
    // The route offset (2 K1 - K2 in steps) is a few steps of vernier and
    // selector mismatch. Half a spacing or more means a K word was taken over
    // the wrong pair of phases, or the runs were swapped.
    logic signed [12:0] k_sum;
    logic signed [12:0] offset_sum;
    logic signed [12:0] offset_abs;
    logic [7:0]         neighbours;
    logic               k_ok;
    logic               offset_ok;
    logic               zero_ok;
    logic               results_ok;

    assign k_sum      = $signed({3'b0, sum_k2}) - $signed({3'b0, sum_k1});
    assign offset_sum = $signed({2'b0, sum_k1, 1'b0}) - $signed({3'b0, sum_k2});
    assign offset_abs = offset_sum < 0 ? -offset_sum : offset_sum;

    assign neighbours = 8'b1 << majority | 8'b1 << 3'(majority + 3'd1) | 8'b1 << 3'(majority - 3'd1);

    assign k_ok       = k_sum >= 13'sd64 && k_sum <= 13'sd640;
    assign offset_ok  = (offset_abs <<< 1) < k_sum;
    assign zero_ok    = (octants_seen & ~neighbours) == 8'd0;
    assign results_ok = inside_d && inside_k1 && inside_k2 && k_ok && offset_ok && zero_ok;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_mode     <= 2'b00;
            collecting   <= 1'b0;
            taken        <= '0;
            sum_d        <= '0;
            sum_k1       <= '0;
            sum_k2       <= '0;
            inside_d     <= 1'b0;
            inside_k1    <= 1'b0;
            inside_k2    <= 1'b0;
            finished     <= '0;
            octants_seen <= '0;
            for (int j = 0; j < 8; j++)
                octant_votes[j] <= '0;
            d_cal        <= 9'(DEFAULT_D);
            k_cal        <= 9'(DEFAULT_K);
            zero_octant  <= 3'(DEFAULT_ZERO);
            cal_done     <= 1'b0;
            cal_valid    <= 1'b0;
        end else if (start && mode != 2'b00) begin
            run_mode   <= mode;
            collecting <= 1'b1;
            taken      <= '0;
            cal_done   <= 1'b0;
            cal_valid  <= 1'b0;
            case (mode)
                MODE_D: begin
                    sum_d        <= '0;
                    inside_d     <= 1'b1;
                    finished[0]  <= 1'b0;
                    octants_seen <= '0;
                    for (int j = 0; j < 8; j++)
                        octant_votes[j] <= '0;
                end
                MODE_K1: begin
                    sum_k1      <= '0;
                    inside_k1   <= 1'b1;
                    finished[1] <= 1'b0;
                end
                MODE_K2: begin
                    sum_k2      <= '0;
                    inside_k2   <= 1'b1;
                    finished[2] <= 1'b0;
                end
                default: ;
            endcase
        end else begin
            // words without done are skipped, not counted
            if (collecting && done) begin
                taken <= taken + 5'd1;
                case (run_mode)
                    MODE_D: begin
                        sum_d                <= sum_d + 10'(count);
                        inside_d             <= inside_d && word_inside;
                        octant_votes[octant] <= octant_votes[octant] + 5'd1;
                        octants_seen[octant] <= 1'b1;
                    end
                    MODE_K1: begin
                        sum_k1    <= sum_k1 + 10'(count);
                        inside_k1 <= inside_k1 && word_inside;
                    end
                    MODE_K2: begin
                        sum_k2    <= sum_k2 + 10'(count);
                        inside_k2 <= inside_k2 && word_inside;
                    end
                    default: ;
                endcase
            end

            if (last_word) begin
                collecting <= 1'b0;
                case (run_mode)
                    MODE_D:  finished[0] <= 1'b1;
                    MODE_K1: finished[1] <= 1'b1;
                    MODE_K2: finished[2] <= 1'b1;
                    default: ;
                endcase
            end

            // results one edge after the last run ends
            if (finished == 3'b111 && !collecting && !cal_done) begin
                cal_done  <= 1'b1;
                cal_valid <= results_ok;
                if (results_ok) begin
                    d_cal       <= 9'((sum_d + 10'd1) >> 1);
                    k_cal       <= 9'((k_sum + 13'sd1) >>> 1);
                    zero_octant <= majority;
                end
            end
        end
    end

endmodule
