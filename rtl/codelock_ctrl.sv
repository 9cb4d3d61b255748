`timescale 1ns / 1ps

// Controller top. Placeholder: enable runs bias, DCO start and then tracking
// from the written BAND and CODE with the fixed filter gains. Band search,
// calibration, lock detect and loss of reference are not in yet.
module codelock_ctrl (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        bus_write,
    input  logic [2:0]  bus_addr,
    input  logic [31:0] bus_wdata,
    output logic [31:0] bus_rdata,
    input  logic        bias_ok,
    output logic        bias_en,
    output logic        dco_en,
    output logic        out_en,
    output logic [4:0]  ratio,
    output logic [6:0]  band,
    output logic [7:0]  code,
    output logic [1:0]  tdc_cal,
    input  logic [7:0]  coarse,
    input  logic [39:0] fine,
    input  logic [1:0]  div_s,
    input  logic        done,
    output logic        locked,
    output logic        lor,
    output logic [1:0]  cal_fail,
    output logic [3:0]  state
);

    // reset release
    logic ref_meta;
    logic ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_meta  <= 1'b0;
            ref_rst_n <= 1'b0;
        end else begin
            ref_meta  <= 1'b1;
            ref_rst_n <= ref_meta;
        end
    end

    /* verilator lint_off UNUSEDSIGNAL */
    logic div_seen;
    /* verilator lint_on UNUSEDSIGNAL */

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_seen <= 1'b0;
        else
            div_seen <= 1'b1;
    end

    // registers
    logic        enable;
    logic        out_enable;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        manual;
    logic        hold;
    logic        preset;
    logic [11:0] kp;
    logic [11:0] ki;
    logic [7:0]  dco_gain;
    logic [7:0]  step_up;
    logic [7:0]  step_down;
    logic        settings_open;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [6:0]  band_set;
    logic [7:0]  code_set;
    logic [8:0]  k_cal;
    logic [8:0]  d_cal;
    logic [2:0]  zero_octant;

    codelock_regs regs (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .bus_write       (bus_write),
        .bus_addr        (bus_addr),
        .bus_wdata       (bus_wdata),
        .bus_rdata       (bus_rdata),
        .enable          (enable),
        .out_enable      (out_enable),
        .ratio           (ratio),
        .manual          (manual),
        .hold            (hold),
        .preset          (preset),
        .band_set        (band_set),
        .code_set        (code_set),
        .gain_load       (1'b0),
        .kp_load         (12'd0),
        .ki_load         (12'd0),
        .norm_load       (1'b0),
        .k_load          (9'd0),
        .d_load          (9'd0),
        .zero_load       (3'd0),
        .dco_gain_load   (1'b0),
        .dco_gain_value  (8'd0),
        .step_up_load    (1'b0),
        .step_down_load  (1'b0),
        .step_up_value   (8'd0),
        .step_down_value (8'd0),
        .kp              (kp),
        .ki              (ki),
        .k_cal           (k_cal),
        .d_cal           (d_cal),
        .dco_gain        (dco_gain),
        .zero_octant     (zero_octant),
        .step_up         (step_up),
        .step_down       (step_down),
        .settings_open   (settings_open),
        .band            (band),
        .code            (code),
        .locked          (locked),
        .lor             (lor),
        .cal_fail        (cal_fail),
        .state           (state)
    );

    // placeholder sequence
    logic bias_meta;
    logic bias_sync;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            bias_meta <= 1'b0;
            bias_sync <= 1'b0;
        end else begin
            bias_meta <= bias_ok;
            bias_sync <= bias_meta;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            state <= 4'd0;
        else if (!enable)
            state <= 4'd0;
        else if (state == 4'd0)
            state <= 4'd1;
        else if (state == 4'd1 && bias_sync)
            state <= 4'd2;
        else if (state == 4'd2)
            state <= 4'd7;
    end

    assign bias_en  = state != 4'd0;
    assign dco_en   = state >= 4'd2;
    assign out_en   = out_enable && state == 4'd7;
    assign tdc_cal  = 2'b00;
    assign locked   = 1'b0;
    assign lor      = 1'b0;
    assign cal_fail = 2'd0;

    // TDC word on the falling edge
    logic        word_done;
    logic [1:0]  word_div_s;
    logic [7:0]  word_coarse;
    logic [39:0] word_fine;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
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

    logic signed [12:0] error;
    logic               valid;
    /* verilator lint_off UNUSEDSIGNAL */
    logic               in_vernier;
    logic [8:0]         measured_d;
    logic [8:0]         measured_k;
    logic [2:0]         measured_zero;
    logic               cal_done;
    logic               cal_valid;
    /* verilator lint_on UNUSEDSIGNAL */

    codelock_tdc_norm norm (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .coarse        (word_coarse),
        .fine          (word_fine),
        .div_s         (word_div_s),
        .done          (word_done),
        .d_cal         (d_cal),
        .k_cal         (k_cal),
        .zero_octant   (zero_octant),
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

    // The filter resets to BAND and CODE as written.
    logic filter_rst_n;

    assign filter_rst_n = ref_rst_n && state == 4'd7;

    logic [6:0] filter_band;
    logic [7:0] filter_code;

    codelock_loop_filter filter (
        .clk   (ref_clk),
        .rst_n (filter_rst_n),
        .error (error),
        .valid (valid),
        .code  (filter_code),
        .band  (filter_band)
    );

    assign band = state == 4'd7 ? filter_band : band_set;
    assign code = state == 4'd7 ? filter_code : code_set;

endmodule
