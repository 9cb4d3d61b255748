`timescale 1ns / 1ps

// Proportional-integral filter from the TDC error to the DAC code, updated on
// the rising reference edge for every valid word while run is high, a positive
// error (DCO fast) lowering the code. Each gain is 2^a + s 2^b in 2^-16 code per
// eighth of a step, so a path is two shifts and an add. When the integrator runs
// off the DAC range the band moves by one and the integrator is re-centred by the
// measured step, which 64 quiet words later is refreshed from the settled integrator.
module codelock_loop_filter #(
    parameter int PRESET_BAND = 64,
    parameter int PRESET_CODE = 128
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [12:0] error,
    input  logic               valid,
    input  logic               run,
    input  logic               load,
    input  logic [6:0]         load_band,
    input  logic [7:0]         load_code,
    input  logic [11:0]        kp,
    input  logic [11:0]        ki,
    input  logic [7:0]         step_up,
    input  logic [7:0]         step_down,
    output logic [7:0]         code,
    output logic [6:0]         band,
    output logic               step_up_refresh,
    output logic               step_down_refresh,
    output logic [7:0]         step_measured
);

    localparam int FRAC  = 16;
    localparam int WIDTH = 48;
    localparam int QUIET = 32;

    localparam logic signed [WIDTH-1:0] TOP  = WIDTH'(256) <<< FRAC;
    localparam logic signed [WIDTH-1:0] HALF = WIDTH'(1) <<< (FRAC - 1);

    // signed-digit gains
    function automatic logic signed [WIDTH-1:0] scale(input logic signed [WIDTH-1:0] value,
                                                      input logic [11:0] gain);
        logic signed [WIDTH-1:0] first;
        logic signed [WIDTH-1:0] second;

        first  = value <<< gain[4:0];
        second = value <<< gain[9:5];
        case (gain[11:10])
            2'b01:   return first + second;
            2'b11:   return first - second;
            default: return first;
        endcase
    endfunction

    logic signed [WIDTH-1:0] error_wide;
    logic signed [WIDTH-1:0] proportional;
    logic signed [WIDTH-1:0] integral_step;

    assign error_wide    = WIDTH'(error);
    assign proportional  = scale(error_wide, kp);
    assign integral_step = scale(error_wide, ki);

    // integrator and band carry
    logic signed [WIDTH-1:0] integral;
    logic signed [WIDTH-1:0] summed;
    logic signed [WIDTH-1:0] carried;
    logic signed [WIDTH-1:0] integral_next;
    logic [6:0]              band_next;
    logic                    carry_down;
    logic                    carry_up;

    assign summed     = integral - integral_step;
    assign carry_down = summed >= TOP && band != 7'd0;
    assign carry_up   = summed < 0 && band != 7'd127;

    always_comb begin
        band_next = band;
        carried   = summed;
        if (carry_down) begin
            band_next = band - 7'd1;
            carried   = summed - (WIDTH'(step_down) <<< FRAC);
        end else if (carry_up) begin
            band_next = band + 7'd1;
            carried   = summed + (WIDTH'(step_up) <<< FRAC);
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
    logic [7:0]              code_next;

    assign total     = integral_next - proportional + HALF;
    assign rounded   = total >>> FRAC;
    assign code_next = rounded < 0   ? 8'd0 :
                       rounded > 255 ? 8'd255 : rounded[7:0];

    logic update;

    assign update = valid && run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= WIDTH'(PRESET_CODE) <<< FRAC;
            band     <= 7'(PRESET_BAND);
            code     <= 8'(PRESET_CODE);
        end else if (load) begin
            integral <= WIDTH'(load_code) <<< FRAC;
            band     <= load_band;
            code     <= load_code;
        end else if (update) begin
            integral <= integral_next;
            band     <= band_next;
            code     <= code_next;
        end
    end

    // step refresh
    // The integrator value that ran off the range is kept. Once the loop has
    // settled in the new band the integrator holds the same frequency there, so
    // the difference is one band step in codes.
    logic                    pending;
    logic                    pending_down;
    logic signed [WIDTH-1:0] carried_from;
    logic [5:0]              quiet_words;
    logic                    quiet;
    logic signed [WIDTH-1:0] difference;
    logic signed [WIDTH-1:0] measured;
    logic                    plausible;

    assign quiet      = error >= -13'(QUIET) && error <= 13'(QUIET);
    assign difference = pending_down ? carried_from - integral : integral - carried_from;
    assign measured   = (difference + HALF) >>> FRAC;
    assign plausible  = measured >= 1 && measured <= 255;

    assign step_measured = measured[7:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending           <= 1'b0;
            pending_down      <= 1'b0;
            carried_from      <= '0;
            quiet_words       <= '0;
            step_up_refresh   <= 1'b0;
            step_down_refresh <= 1'b0;
        end else begin
            step_up_refresh   <= 1'b0;
            step_down_refresh <= 1'b0;
            if (load) begin
                pending <= 1'b0;
            end else if (update && (carry_down || carry_up)) begin
                pending      <= 1'b1;
                pending_down <= carry_down;
                carried_from <= summed;
                quiet_words  <= '0;
            end else if (update && pending) begin
                if (!quiet) begin
                    quiet_words <= '0;
                end else if (quiet_words == 6'd63) begin
                    pending           <= 1'b0;
                    step_down_refresh <= plausible && pending_down;
                    step_up_refresh   <= plausible && !pending_down;
                end else begin
                    quiet_words <= quiet_words + 6'd1;
                end
            end
        end
    end

endmodule
