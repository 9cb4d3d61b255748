`timescale 1ns / 1ps

// Proportional-integral filter from the TDC error to the DAC code, updated on
// the rising reference edge for every valid word. A positive error (DCO fast)
// lowers the code. When the integrator runs off either end of the DAC range the
// band moves by one and the integrator is re-centred by BAND_STEP codes.

// The error comes in eighths of a fine step, while KP and KI stay in 2^-FRAC
// codes per step (KI per reference cycle), so the integrator carries FRAC + 3
// fractional bits. The defaults give a 1.5 MHz crossover, 56 degrees of margin
// and a 3 MHz closed-loop bandwidth at tt (0.08 MHz a code, 18 ps a step, 1.6
// cycles of loop delay). BAND_STEP is one band step (about 1.35%, 8.6 MHz) in
// codes.
module codelock_loop_filter #(
    parameter int PRESET_BAND = 64,
    parameter int PRESET_CODE = 128,
    parameter int KP          = 336,
    parameter int KI          = 17,
    parameter int FRAC        = 8,
    parameter int BAND_STEP   = 108
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [12:0] error,
    input  logic               valid,
    output logic [7:0]         code,
    output logic [6:0]         band
);

    localparam int SHIFT = FRAC + 3;
    localparam int WIDTH = SHIFT + 26;

    localparam logic signed [WIDTH-1:0] TOP    = WIDTH'(256) <<< SHIFT;
    localparam logic signed [WIDTH-1:0] STEP   = WIDTH'(BAND_STEP) <<< SHIFT;
    localparam logic signed [WIDTH-1:0] HALF   = WIDTH'(1) <<< (SHIFT - 1);
    localparam logic signed [WIDTH-1:0] PRESET = WIDTH'(PRESET_CODE) <<< SHIFT;

    logic signed [WIDTH-1:0] integral;
    logic signed [WIDTH-1:0] integral_next;
    logic [6:0]              band_next;
    logic [7:0]              code_next;

    // integrator and band carry
    logic signed [WIDTH-1:0] error_wide;
    logic signed [WIDTH-1:0] summed;
    logic signed [WIDTH-1:0] carried;

    assign error_wide = WIDTH'(error);
    assign summed     = integral - WIDTH'(KI) * error_wide;

    always_comb begin
        band_next = band;
        carried   = summed;
        if (summed >= TOP && band != 7'd0) begin
            band_next = band - 7'd1;
            carried   = summed - STEP;
        end else if (summed < 0 && band != 7'd127) begin
            band_next = band + 7'd1;
            carried   = summed + STEP;
        end

        if (carried >= TOP)
            integral_next = TOP - 1;
        else if (carried < 0)
            integral_next = '0;
        else
            integral_next = carried;
    end

    // code with proportional kick
    logic signed [WIDTH-1:0] total;
    logic signed [WIDTH-1:0] rounded;

    assign total   = integral_next - WIDTH'(KP) * error_wide + HALF;
    assign rounded = total >>> SHIFT;

    assign code_next = rounded < 0   ? 8'd0 :
                       rounded > 255 ? 8'd255 : rounded[7:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= PRESET;
            band     <= 7'(PRESET_BAND);
            code     <= 8'(PRESET_CODE);
        end else if (valid) begin
            integral <= integral_next;
            band     <= band_next;
            code     <= code_next;
        end
    end

endmodule
