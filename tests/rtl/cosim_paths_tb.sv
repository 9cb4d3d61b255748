`timescale 1ns / 1ps

// The loop bench's two co-simulation wrappers on the same TDC words, at equal gains
module cosim_paths_tb;

    localparam int BAND     = 16;
    localparam int CODE     = 184;
    localparam int D_CAL    = 144;
    localparam int K_CAL    = 72;
    localparam int ZERO     = 5;
    localparam int DCO_GAIN = 89;

    // gain_scale at this NORM: 59055800 / (89 x 72) = 9216 = 2^13 + 2^10, and
    // 3/64 of it, 432, rounds to 448 = 2^9 - 2^6
    localparam int KP = 9216;
    localparam int KI = 448;

    logic        reference = 1'b0;
    logic        bus_clock = 1'b0;
    logic        rst_n;
    logic        div_clk = 1'b0;
    logic        done = 1'b0;
    logic [1:0]  div_s = '0;
    logic [7:0]  coarse = '0;
    logic [39:0] fine = '0;

    // The filter wrapper gets the bus clock as well, so both leave reset before
    // the first word.
    logic [18:0] ctrl_out;
    logic [16:0] filter_out;

    codelock_cosim_ctrl #(
        .RATIO          (16),
        .PRESET_BAND    (BAND),
        .PRESET_CODE    (CODE),
        .D_CAL          (D_CAL),
        .K_CAL          (K_CAL),
        .ZERO_OCTANT    (ZERO),
        .DCO_GAIN       (DCO_GAIN),
        .BAND_STEP_UP   (108),
        .BAND_STEP_DOWN (108)
    ) whole (
        .tdc_in    ({reference, bus_clock, rst_n, div_clk, 1'b1, done, div_s, coarse}),
        .fine_high (fine[39:20]),
        .fine_low  (fine[19:0]),
        .dac_out   (ctrl_out)
    );

    codelock_cosim #(
        .PRESET_BAND (BAND),
        .PRESET_CODE (CODE),
        .D_CAL       (D_CAL),
        .K_CAL       (K_CAL),
        .ZERO_OCTANT (ZERO),
        .KP          (KP),
        .KI          (KI),
        .FRAC        (13),
        .BAND_STEP   (108)
    ) filter (
        .tdc_in    ({reference | bus_clock, rst_n, done, div_s, coarse}),
        .fine_high (fine[39:20]),
        .fine_low  (fine[19:0]),
        .dac_out   (filter_out)
    );

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input longint got, input longint want);
        if (got == want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d, expected %0d", name, got, want);
        end
    endtask

    // clean sampler word of an octant
    function automatic logic [7:0] octant_word(input int octant);
        logic [15:0] clean;
        clean = {8'b1110_0001, 8'b1110_0001} << octant;
        return clean[15:8];
    endfunction

    function automatic logic [39:0] ones(input int count);
        return count == 0 ? 40'd0 : (40'hff_ffff_ffff >> (40 - count));
    endfunction

    // divider at 640 MHz / 16 from 300 ns
    initial begin
        #300;
        forever begin
            div_clk = 1'b1;
            #12.5;
            div_clk = 1'b0;
            #12.5;
        end
    end

    // The DCO sees the preset band and code from power-up, while the controller
    // itself still sits at its reset band and code.
    initial begin
        #0.5;
        check("band in reset", ctrl_out[14:8], BAND);
        check("code in reset", ctrl_out[7:0], CODE);
        check("controller band in reset", whole.band, 64);
        check("controller code in reset", whole.code, 128);
        #4;
        check("band before the writes", ctrl_out[14:8], BAND);
        check("code before the writes", ctrl_out[7:0], CODE);
    end

    // Fine counts as the whole-controller loop run at ss read them (its errors in
    // ps through a zero at 27 ps and 21.7 ps a step, loop bench of 2026-12-22 on
    // the controller of c94da9c, schematic), then ends at several octants.
    localparam int WORDS = 30;
    int counts  [WORDS] = '{4, 3, 5, 8, 10, 11, 13, 14, 14, 15, 15, 15, 15, 15, 16, 16, 16, 16, 15, 15,
                            13, 15, 0, 0, 0, 40, 40, 18, 0, 18};
    int octants [WORDS] = '{5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5,
                            5, 5, 6, 7, 1, 4, 3, 5, 0, 5};

    initial begin
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;

        // first burst: reset release, preset writes and the gain scaling
        #4;
        repeat (112) begin
            bus_clock = 1'b1;
            #1;
            bus_clock = 1'b0;
            #1;
        end

        // second burst for the enable write, once the divider runs
        #(400 - $time);
        repeat (10) begin
            bus_clock = 1'b1;
            #0.3;
            bus_clock = 1'b0;
            #0.3;
        end
        #2;

        check("gain word", whole.bus_rdata, longint'({8'd0, 12'(9 | 6 << 5 | 3 << 10), 12'(13 | 10 << 5 | 1 << 10)}));
        check("state", whole.state, 7);
        check("writes", whole.writes, 6);
        check("controller's own band and code at the DCO", whole.holding, 1);

        // Each word is registered on the falling edge and sets the code on the
        // next rising edge, so the codes are compared just after it.
        for (int n = 0; n <= WORDS; n++) begin
            reference = 1'b1;
            #1;
            if (n > 0) begin
                check($sformatf("code after word %0d", n - 1), ctrl_out[7:0], filter_out[7:0]);
                check($sformatf("band after word %0d", n - 1), ctrl_out[14:8], filter_out[14:8]);
                check($sformatf("valid after word %0d", n - 1), ctrl_out[15], filter_out[15]);
                check($sformatf("lor after word %0d", n - 1), ctrl_out[18], 0);
            end
            // first word: 4 counts, 144 - 32 = 112 eighths late, so the code falls
            // by (9216 + 448) x 112 / 2^16 = 16.5 codes, from 184 to 167
            if (n == 1)
                check("code after the first word", ctrl_out[7:0], 167);
            if (n == WORDS)
                break;
            #7;
            coarse = octant_word(octants[n]);
            fine   = ones(counts[n]);
            div_s  = 2'b00;
            done   = 1'b1;
            #4.5;
            reference = 1'b0;
            #8;
            done = 1'b0;
            #4.5;
        end

        $display("TESTS %0d %0d", passed, failed);
        $finish;
    end

endmodule
