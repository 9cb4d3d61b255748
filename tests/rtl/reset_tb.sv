`timescale 1ns / 1ps

// Reset, preset writes and first updates of codelock_cosim, with unknown TDC
// inputs during reset and a word with done before the first reference edge
module reset_tb;

    logic        reference = 1'b0;
    logic        bus_clock = 1'b0;
    logic        rst_n;
    logic        div_clk = 1'b0;
    logic        done = 1'bx;
    logic [1:0]  div_s = 'x;
    logic [7:0]  coarse = 'x;
    logic [39:0] fine = 'z;
    logic [18:0] dac_out;

    codelock_cosim #(
        .PRESET_BAND (37), .PRESET_CODE (128), .D_CAL (160), .K_CAL (136), .ZERO_OCTANT (0),
        .DCO_GAIN (66)
    ) dut (
        .tdc_in    ({reference, bus_clock, rst_n, div_clk, 1'b1, done, div_s, coarse}),
        .fine_high (fine[39:20]),
        .fine_low  (fine[19:0]),
        .dac_out   (dac_out)
    );

    int passed = 0;
    int failed = 0;

    task automatic expect_known(input string name);
        if (!$isunknown(dac_out)) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: output %b at %0t", name, dac_out, $time);
        end
    endtask

    task automatic expect_value(input string name, input int band, input int code,
                                input logic [1:0] flags = 2'b00);
        if (dac_out[16:0] === {flags, 7'(band), 8'(code)} && dac_out[18] === 1'b0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: lor %b inside %b valid %b band %0d code %0d, expected %b, %0d and %0d",
                     name, dac_out[18], dac_out[16], dac_out[15], dac_out[14:8], dac_out[7:0],
                     flags, band, code);
        end
    endtask

    task automatic bus_pulses(input int count, input real spacing);
        repeat (count) begin
            bus_clock = 1'b1;
            #(spacing / 2);
            bus_clock = 1'b0;
            #(spacing / 2);
        end
    endtask

    initial begin
        // asynchronous assertion, before any clock
        rst_n = 1'b0;
        #1;
        expect_known("reset without clock");
        bus_pulses(3, 1.0);
        expect_known("reset under unknown inputs");

        // A power-up word with done, fourteen fine ones, present before the
        // reference: the controller must not take it from a bus-clock pulse.
        done   = 1'b1;
        div_s  = 2'b00;
        coarse = 8'b1100_0011;
        fine   = 40'h3fff;
        #2;
        rst_n = 1'b1;

        // writes and gain scaling on the first burst
        bus_pulses(100, 1.0);
        #1;
        expect_known("after the first burst");
        expect_value("preset before enable", 37, 128);

        // the divider runs, then the enable burst and the reference
        fork
            forever begin
                div_clk = 1'b1;
                #12.5;
                div_clk = 1'b0;
                #12.5;
            end
        join_none
        #30;
        bus_pulses(10, 0.6);
        #1;
        expect_value("tracking before the reference", 37, 128);
        if (dut.state === 4'd7) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL state %0d before the reference, expected 7", dut.state);
        end

        // +6 steps against a D of 20 steps: the first word lowers the code
        #2;
        fork
            forever begin
                reference = 1'b1;
                #12.5;
                reference = 1'b0;
                #12.5;
            end
        join_none
        for (int cycle = 0; cycle < 6; cycle++) begin
            @(posedge reference);
            #1;
            expect_known($sformatf("known in cycle %0d", cycle));
            if (cycle == 0)
                expect_value("preset at the first reference edge", 37, 128);
            if (cycle == 1)
                expect_value("first update", 37, 123, 2'b11);
        end

        // reasserted mid-cycle, away from any edge
        #5;
        rst_n = 1'b0;
        #1;
        expect_known("asynchronous reassertion");

        $display("TESTS %0d %0d", passed, failed);
        $finish;
    end

endmodule
