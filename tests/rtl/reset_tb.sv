`timescale 1ns / 1ps

// Reset and first updates of codelock_cosim, with unknown TDC inputs during reset
module reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        done = 1'bx;
    logic [1:0]  div_s = 'x;
    logic [7:0]  coarse = 'x;
    logic [39:0] fine = 'z;
    logic [16:0] dac_out;

    codelock_cosim #(
        .PRESET_BAND (37), .PRESET_CODE (128), .D_CAL (160), .K_CAL (96), .ZERO_OCTANT (0),
        .KP (112), .KI (9), .FRAC (6), .BAND_STEP (108)
    ) dut (
        .tdc_in  ({ref_clk, rst_n, done, div_s, coarse}),
        .fine_high (fine[39:20]),
        .fine_low  (fine[19:0]),
        .dac_out (dac_out)
    );

    `include "checks.svh"

    int held;

    task automatic expect_known(input string name);
        tally(!$isunknown(dac_out), $sformatf("%s: output %b at %0t", name, dac_out, $time));
    endtask

    task automatic expect_output(input string name, input int band, input int code,
                                 input logic [1:0] flags = 2'b00);
        tally(dac_out === {flags, 7'(band), 8'(code)},
              $sformatf("%s: inside %b valid %b band %0d code %0d, expected %b, %0d and %0d",
                        name, dac_out[16], dac_out[15], dac_out[14:8], dac_out[7:0], flags, band, code));
    endtask

    always #12.5 ref_clk = ~ref_clk;

    initial begin
        // asynchronous assertion, before any reference edge
        rst_n = 1'b0;
        #1;
        expect_known("reset without clock");
        expect_output("preset without clock", 37, 128);

        repeat (3) @(posedge ref_clk);
        #1;
        expect_output("preset under unknown inputs", 37, 128);

        // fourteen fine ones against a D of 20 steps: +6 steps
        @(negedge ref_clk);
        done   = 1'b1;
        div_s  = 2'b00;
        coarse = 8'b1100_0011;
        fine   = 40'h3fff;
        #2;
        rst_n  = 1'b1;

        // two edges of reset release, then the first word loads its code
        for (int cycle = 0; cycle < 20; cycle++) begin
            @(posedge ref_clk);
            #1;
            expect_known($sformatf("known in cycle %0d", cycle));
            if (cycle == 1)
                expect_output("preset before the first word", 37, 128);
            if (cycle == 2)
                expect_output("first update", 37, 117, 2'b11);
            if (cycle == 3)
                expect_output("second update", 37, 116, 2'b11);
        end

        // a word without done holds the code and clears both flags
        @(negedge ref_clk);
        #2;
        done = 1'b0;
        @(posedge ref_clk);
        #1;
        held = int'(dac_out[7:0]);
        @(posedge ref_clk);
        #1;
        expect_output("word without done", 37, held, 2'b00);
        @(negedge ref_clk);
        #2;
        done = 1'b1;
        fine = '0;
        @(posedge ref_clk);
        @(posedge ref_clk);
        #1;
        tally(dac_out[16:15] === 2'b01,
              $sformatf("end word: flags %b, expected valid outside the vernier", dac_out[16:15]));

        // reasserted mid-cycle, away from any edge
        #5;
        rst_n = 1'b0;
        #1;
        expect_output("asynchronous reassertion", 37, 128);

        report();
        $finish;
    end

endmodule
