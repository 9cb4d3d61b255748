`timescale 1ns / 1ps

// Lock and unlock counters on the decoded error
module codelock_lock_detect (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic signed [12:0] error,
    input  logic               valid,
    output logic               locked
);

    // windows in eighths of a fine step
    localparam logic signed [12:0] INSIDE  = 13'sd32;
    localparam logic signed [12:0] OUTSIDE = 13'sd128;

    logic       in_window;
    logic       out_of_window;
    logic [5:0] good_words;
    logic [1:0] bad_words;

    assign in_window     = error >= -INSIDE && error <= INSIDE;
    assign out_of_window = error < -OUTSIDE || error > OUTSIDE;

    // A word without done breaks the run of good words but does not count
    // against the lock, since loss of reference has its own detector.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            good_words <= '0;
            bad_words  <= '0;
        end else if (!run) begin
            locked     <= 1'b0;
            good_words <= '0;
            bad_words  <= '0;
        end else if (!locked) begin
            if (valid && in_window) begin
                good_words <= good_words + 6'd1;
                locked     <= good_words == 6'd63;
            end else begin
                good_words <= '0;
            end
        end else if (valid) begin
            if (out_of_window) begin
                bad_words <= bad_words + 2'd1;
                if (bad_words == 2'd3) begin
                    locked     <= 1'b0;
                    good_words <= '0;
                    bad_words  <= '0;
                end
            end else begin
                bad_words <= '0;
            end
        end
    end

endmodule
