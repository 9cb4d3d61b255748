`timescale 1ns / 1ps

// Loss-of-reference detector, clocked by the divider so that it needs no
// reference edge to act. In tracking every reference edge that follows a word
// with done toggles a flop, and lor rises after two divider cycles without a
// toggle. Before tracking the divider can run at any rate, so a Gray count of
// raw reference edges takes the toggle's place, and we allow a third silent
// cycle where the divider may run over twice the reference. lor sets the
// reference-domain hold asynchronously, and the hold is released after eight
// good words.
module codelock_lor (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       word_done,
    input  logic       armed,
    input  logic       tracking,
    input  logic [3:0] timeout,
    output logic       lor,
    output logic       hold,
    output logic [3:0] div_gray
);

    // reference side
    logic       toggle;
    logic [2:0] edge_gray;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            toggle <= 1'b0;
        else if (word_done)
            toggle <= !toggle;
    end

    codelock_gray_count #(.WIDTH (3)) edge_counter (
        .clk (ref_clk), .rst_n (ref_rst_n), .gray (edge_gray)
    );

    // synchronisers
    // The first stage takes the falling divider edge. In lock the reference and
    // divider rise together, so the rising edge would sample the toggle as it moves.
    // Only one bit of the count moves on an edge, so the divider side reads either
    // value of an edge in flight and sees a change for up to seven edges a cycle.
    logic       toggle_meta;
    logic [2:0] gray_meta;

    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_meta <= 1'b0;
            gray_meta   <= '0;
        end else begin
            toggle_meta <= toggle;
            gray_meta   <= edge_gray;
        end
    end

    logic       toggle_sync;
    logic       toggle_last;
    logic [2:0] gray_sync;
    logic [2:0] gray_last;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            gray_sync   <= '0;
            gray_last   <= '0;
        end else begin
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
            gray_sync   <= gray_meta;
            gray_last   <= gray_sync;
        end
    end

    logic armed_sync;
    logic tracking_sync;

    codelock_sync armed_crossing (.clk (div_clk), .rst_n (div_rst_n), .d (armed), .q (armed_sync));
    codelock_sync tracking_crossing (.clk (div_clk), .rst_n (div_rst_n), .d (tracking), .q (tracking_sync));

    // divider cycle count for the start check and the band search
    codelock_gray_count #(.WIDTH (4)) cycle_counter (
        .clk (div_clk), .rst_n (div_rst_n), .gray (div_gray)
    );

    // silence count
    // The timeout is quasi-static, set by the band search long before it is used.
    // We only take from it whether the divider may run over twice the reference
    // (12 after a count, 15 before the first), where two silent cycles can pass
    // between reference edges. Below that there is one at most. A count that finds
    // the divider slow moves the search to a band at most 1.44 times faster (the
    // bands of the blocks bench at ss, da09c37, schematic), so the divider stays
    // under twice the reference.
    logic       heard;
    logic [3:0] silent;
    logic [3:0] silent_next;
    logic [3:0] limit;

    assign heard       = tracking_sync ? toggle_sync != toggle_last : gray_sync != gray_last;
    assign silent_next = heard ? 4'd0 : silent == 4'd15 ? silent : silent + 4'd1;
    assign limit       = tracking_sync ? 4'd2 : timeout > 4'd8 ? 4'd3 : 4'd2;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            silent <= '0;
            lor    <= 1'b0;
        end else if (!armed_sync) begin
            silent <= '0;
            lor    <= 1'b0;
        end else begin
            silent <= silent_next;
            lor    <= silent_next >= limit;
        end
    end

    // hold in the reference domain
    // lor is the only asynchronous control of these flops. Reset clears them on
    // the reference edges that pass while ref_rst_n is low and gates the output
    // before that, since a flop may not take both an asynchronous set and reset.
    logic       hold_flag;
    logic [2:0] good_words;

    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge ref_clk or posedge lor) begin
        if (lor) begin
            hold_flag  <= 1'b1;
            good_words <= '0;
        end else if (!ref_rst_n) begin
            hold_flag  <= 1'b0;
            good_words <= '0;
        end else if (hold_flag) begin
            if (!word_done)
                good_words <= '0;
            else if (good_words == 3'd7)
                hold_flag <= 1'b0;
            else
                good_words <= good_words + 3'd1;
        end
    end

    /* verilator lint_on SYNCASYNCNET */

    assign hold = hold_flag && ref_rst_n;

endmodule
