`timescale 1ns / 1ps

// Band choice of codelock_band_search against a ring stand-in: between two bands
// that both cover the target the nearer is taken from every start phase, and a
// target past the ring's range gives no band. A start restarts a search under
// way, and clear stops one while the ring is off.
module band_search_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       clear = 1'b0;
    logic [3:0] div_count = '0;
    logic       word_done = 1'b0;
    logic [7:0] word_coarse = 8'b1110_0001;
    logic [6:0] band;
    logic [7:0] code;
    logic       finished;
    logic       no_band;
    logic [7:0] dco_gain;

    /* verilator lint_off PINCONNECTEMPTY */
    codelock_band_search dut (
        .clk, .rst_n, .start, .clear, .div_count, .word_done, .word_coarse, .band, .code,
        .busy (), .measuring_gain (), .finished, .no_band, .dco_gain, .step_up (),
        .step_down (), .timeout ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    always #12.5 clk = ~clk;

    // Ring stand-in: 604.2 MHz at band 42 mid-code, 1.03% slower a band, 0.02%
    // a code, so each band covers 2.56% either side of mid-code.
    real  ratio   = 15.0;
    real  target  = 600.0;
    real  phase   = 0.0;
    logic ring_on = 1'b1;

    function automatic real ring_mhz(input int b, input int c);
        return 604.2 * ((598.0 / 604.2) ** (b - 42)) * (1.0 + 0.0002 * (c - 128));
    endfunction

    // phase in DCO cycles, advanced once a reference cycle
    always @(posedge clk) begin
        int octant;

        if (ring_on)
            phase = phase + ring_mhz(band, code) / (target / ratio);
        div_count <= 4'(int'($floor(phase / ratio)));
        octant    = int'($floor(8.0 * (phase - $floor(phase))));
        word_coarse <= 8'((16'b1110_0001_1110_0001 << octant) >> 8);
        word_done   <= ring_on;
    end

    int finishes = 0;

    always @(posedge clk)
        if (finished)
            finishes++;

    `include "checks.svh"

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic search(output int chosen, output int refused);
        pulse_start();
        while (!finished)
            @(posedge clk);
        #1;
        chosen  = band;
        refused = no_band;
    endtask

    int chosen;
    int refused;

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // 600 MHz at N = 15: band 42 is 0.7% fast and band 43 0.33% slow
        for (int i = 0; i < 8; i++) begin
            phase = i / 8.0 * ratio + 0.3;
            search(chosen, refused);
            expect_value($sformatf("band found, start phase %0d/8", i), refused, 0);
            expect_value($sformatf("nearer band, start phase %0d/8", i), chosen, 43);
        end

        // DCO gain: 0.02% a code is 0.0002 * 8 * 15 octants a cycle, 32 cycles, 64 codes, doubled
        expect_value("DCO gain", (int'(dco_gain) + 1) / 4, (int'(0.0002 * 8 * 15 * 32 * 64 * 2) + 1) / 4);

        // 10% above band 0 at its top code
        target = ring_mhz(0, 255) * 1.1;
        search(chosen, refused);
        expect_value("no band above the range", refused, 1);

        // 10% below band 127 at its bottom code
        target = ring_mhz(127, 0) * 0.9;
        search(chosen, refused);
        expect_value("no band below the range", refused, 1);

        // Restart 100 cycles into a search for 600 MHz, aimed 0.24% above band 30
        // at mid-code (band 29 is 1.04% above), with a single result.
        target = 600.0;
        pulse_start();
        repeat (100) @(posedge clk);
        finishes = 0;
        target   = ring_mhz(30, 140);
        search(chosen, refused);
        expect_value("restarted search: band found", refused, 0);
        expect_value("restarted search: band", chosen, 30);
        expect_value("restarted search: one result", finishes, 1);

        // Clear 100 cycles into a search, with the ring stopped while it is held.
        target = 600.0;
        pulse_start();
        repeat (100) @(posedge clk);
        @(negedge clk);
        ring_on  = 1'b0;
        clear    = 1'b1;
        finishes = 0;
        repeat (400) @(posedge clk);
        #1;
        expect_value("cleared: no result", finishes, 0);
        expect_value("cleared: band", int'(band), 64);
        expect_value("cleared: code", int'(code), 128);
        @(negedge clk);
        ring_on = 1'b1;
        clear   = 1'b0;
        search(chosen, refused);
        expect_value("after a clear: band found", refused, 0);
        expect_value("after a clear: band", chosen, 43);

        report();
        $finish;
    end

endmodule
