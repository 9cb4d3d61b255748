`timescale 1ns / 1ps

// Loop logic as ngspice's d_cosim sees it. The Icarus shim (ivlng) maps the
// first node of the d_cosim list to the MSB of the first Verilog port, so the
// SPICE node lists run in the order of the concatenations below. The inputs are
// split in three ports because the shim keeps each port in one 32-bit word and
// scrambles wider ones.
module codelock_cosim #(
    parameter int PRESET_BAND = 64,
    parameter int PRESET_CODE = 128,
    parameter int D_CAL       = 160,
    parameter int K_CAL       = 136,
    parameter int ZERO_OCTANT = 0,
    parameter int KP          = 336,
    parameter int KI          = 17,
    parameter int FRAC        = 8,
    parameter int BAND_STEP   = 108
) (
    input  logic [12:0] tdc_in,
    input  logic [19:0] fine_high,
    input  logic [19:0] fine_low,
    output logic [16:0] dac_out
);

    logic        ref_clk;
    logic        rst_n;
    logic        done;
    logic [1:0]  div_s;
    logic [7:0]  coarse;
    logic [39:0] fine;
    logic [7:0]  code;
    logic [6:0]  band;
    logic        code_valid;
    logic        code_in_vernier;

    assign {ref_clk, rst_n, done, div_s, coarse} = tdc_in;
    assign fine = {fine_high, fine_low};
    assign dac_out = {code_in_vernier, code_valid, band, code};

    // reset release on the rising reference edge
    logic rst_meta;
    logic rst_sync_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // TDC word on the falling edge
    logic        word_done;
    logic [1:0]  word_div_s;
    logic [7:0]  word_coarse;
    logic [39:0] word_fine;

    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            word_done   <= 1'b0;
            word_div_s  <= 2'b00;
            word_coarse <= 8'd0;
            word_fine   <= 40'd0;
        end else begin
            word_done   <= done;
            word_div_s  <= div_s;
            word_coarse <= coarse;
            word_fine   <= fine;
        end
    end

    // decode and filter in the low half cycle
    // The calibration outputs are left unused here, since the bench takes D, K and
    // the zero octant from its own calibration run.
    logic signed [12:0] error;
    logic               valid;
    logic               in_vernier;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [8:0]         measured_d;
    logic [8:0]         measured_k;
    logic [2:0]         measured_zero;
    logic               cal_done;
    logic               cal_valid;
    /* verilator lint_on UNUSEDSIGNAL */

    codelock_tdc_norm norm (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .coarse        (word_coarse),
        .fine          (word_fine),
        .div_s         (word_div_s),
        .done          (word_done),
        .d_cal         (9'(D_CAL)),
        .k_cal         (9'(K_CAL)),
        .zero_octant   (3'(ZERO_OCTANT)),
        .cal_mode      (2'b00),
        .cal_start     (1'b0),
        .error         (error),
        .valid         (valid),
        .in_vernier    (in_vernier),
        .measured_d    (measured_d),
        .measured_k    (measured_k),
        .measured_zero (measured_zero),
        .cal_done      (cal_done),
        .cal_valid     (cal_valid)
    );

    // The bench gives KP and KI in 2^-(FRAC+3) code per eighth. The filter takes
    // the nearest two-term signed-digit value in 2^-16 code per eighth, so a KP
    // with three set bits (336 is 256 + 64 + 16) moves by a few percent.
    function automatic logic [11:0] signed_digit(input longint value);
        longint best_error;
        longint term;
        logic [11:0] best;

        best       = '0;
        best_error = value;
        for (int a = 0; a < 31; a++)
            for (int b = 0; b < 31; b++)
                for (int s = 0; s < 3; s++) begin
                    term = (longint'(1) << a) + (s == 1 ? (longint'(1) << b) : 0)
                           - (s == 2 ? (longint'(1) << b) : 0);
                    if ((term > value ? term - value : value - term) < best_error) begin
                        best_error = term > value ? term - value : value - term;
                        best       = {s == 0 ? 2'b00 : s == 1 ? 2'b01 : 2'b11, 5'(b), 5'(a)};
                    end
                end
        return best;
    endfunction

    localparam logic [11:0] KP_DIGITS = signed_digit(longint'(KP) <<< (13 - FRAC));
    localparam logic [11:0] KI_DIGITS = signed_digit(longint'(KI) <<< (13 - FRAC));

    /* verilator lint_off UNUSEDSIGNAL */
    logic       step_up_refresh;
    logic       step_down_refresh;
    logic [7:0] step_measured;
    logic [7:0] settled_code;
    /* verilator lint_on UNUSEDSIGNAL */

    codelock_loop_filter #(
        .PRESET_BAND (PRESET_BAND),
        .PRESET_CODE (PRESET_CODE)
    ) filter (
        .clk               (ref_clk),
        .rst_n             (rst_sync_n),
        .error             (error),
        .valid             (valid),
        .run               (1'b1),
        .load              (1'b0),
        .settle            (1'b0),
        .load_band         (7'd0),
        .load_code         (8'd0),
        .kp                (KP_DIGITS),
        .ki                (KI_DIGITS),
        .step_up           (8'(BAND_STEP)),
        .step_down         (8'(BAND_STEP)),
        .code              (code),
        .settled_code      (settled_code),
        .band              (band),
        .step_up_refresh   (step_up_refresh),
        .step_down_refresh (step_down_refresh),
        .step_measured     (step_measured)
    );

    // flags of the word that set the code
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            code_valid      <= 1'b0;
            code_in_vernier <= 1'b0;
        end else begin
            code_valid      <= valid;
            code_in_vernier <= valid && in_vernier;
        end
    end

endmodule
