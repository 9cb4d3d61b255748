`timescale 1ns / 1ps

// Controller top. Every block runs on the reference except the loss-of-reference
// detector and the divider count, which run on the divider output. The TDC word
// is registered on the falling reference edge, decoded and filtered in the low
// half cycle, and the code loads on the next rising edge.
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

    localparam logic [8:0] DESIGN_D = 9'd160;
    localparam logic [8:0] DESIGN_K = 9'd136;

    localparam logic [3:0] OFF    = 4'd0;
    localparam logic [3:0] BIAS   = 4'd1;
    localparam logic [3:0] START  = 4'd2;
    localparam logic [3:0] TRACK  = 4'd7;
    localparam logic [3:0] HOLD   = 4'd8;
    localparam logic [3:0] FAIL   = 4'd9;
    localparam logic [3:0] MANUAL = 4'd10;

    // reset release in each domain
    logic ref_rst_n;
    logic div_rst_n;

    codelock_sync ref_release (.clk (ref_clk), .rst_n, .d (1'b1), .q (ref_rst_n));
    codelock_sync div_release (.clk (div_clk), .rst_n, .d (1'b1), .q (div_rst_n));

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

    // registers
    logic        enable;
    logic        out_enable;
    logic        manual;
    logic        hold_request;
    logic        preset;
    logic [6:0]  band_set;
    logic [7:0]  code_set;
    logic [11:0] kp;
    logic [11:0] ki;
    logic [8:0]  k_cal;
    logic [8:0]  d_cal;
    logic [7:0]  dco_gain;
    logic [2:0]  zero_octant;
    logic [7:0]  step_up;
    logic [7:0]  step_down;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        settings_open;
    /* verilator lint_on UNUSEDSIGNAL */

    logic        scale_done;
    logic [11:0] scaled_kp;
    logic [11:0] scaled_ki;
    logic        norm_load;
    logic [8:0]  measured_d;
    logic [8:0]  measured_k;
    logic [2:0]  measured_zero;
    logic        search_finished;
    logic        search_no_band;
    logic [7:0]  search_gain_value;
    logic [7:0]  search_step_up;
    logic [7:0]  search_step_down;
    logic        refresh_up;
    logic        refresh_down;
    logic [7:0]  refreshed_step;
    logic        locked_word;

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
        .hold            (hold_request),
        .preset          (preset),
        .band_set        (band_set),
        .code_set        (code_set),
        .gain_load       (scale_done),
        .kp_load         (scaled_kp),
        .ki_load         (scaled_ki),
        .norm_load       (norm_load),
        .k_load          (measured_k),
        .d_load          (measured_d),
        .zero_load       (measured_zero),
        .dco_gain_load   (search_finished && !search_no_band),
        .dco_gain_value  (search_gain_value),
        .step_up_load    ((search_finished && !search_no_band) || refresh_up),
        .step_down_load  ((search_finished && !search_no_band) || refresh_down),
        .step_up_value   (refresh_up ? refreshed_step : search_step_up),
        .step_down_value (refresh_down ? refreshed_step : search_step_down),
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

    // decoder, with the design zero and K until calibration
    logic               design_norm;
    logic               cal_start;
    logic signed [12:0] error;
    logic               valid;
    /* verilator lint_off UNUSEDSIGNAL */
    logic               in_vernier;
    /* verilator lint_on UNUSEDSIGNAL */
    logic               cal_done;
    logic               cal_valid;

    codelock_tdc_norm norm (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .coarse        (word_coarse),
        .fine          (word_fine),
        .div_s         (word_div_s),
        .done          (word_done),
        .d_cal         (design_norm ? DESIGN_D : d_cal),
        .k_cal         (design_norm ? DESIGN_K : k_cal),
        .zero_octant   (design_norm ? 3'd0 : zero_octant),
        .cal_mode      (tdc_cal),
        .cal_start     (cal_start),
        .error         (error),
        .valid         (valid),
        .in_vernier    (in_vernier),
        .measured_d    (measured_d),
        .measured_k    (measured_k),
        .measured_zero (measured_zero),
        .cal_done      (cal_done),
        .cal_valid     (cal_valid)
    );

    // divider side
    logic       lor_hold;
    logic       armed;
    logic       tracking;
    logic [3:0] timeout;
    logic [3:0] div_gray;

    codelock_lor lor_detect (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .word_done (word_done),
        .armed     (armed),
        .tracking  (tracking),
        .timeout   (timeout),
        .lor       (lor),
        .hold      (lor_hold),
        .div_gray  (div_gray)
    );

    // divider count into the reference domain
    logic [3:0] gray_sync;
    logic [3:0] div_count;

    codelock_sync #(.WIDTH (4)) gray_crossing (
        .clk (ref_clk), .rst_n (ref_rst_n), .d (div_gray), .q (gray_sync)
    );

    assign div_count = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync};

    // band search
    logic       search_start;
    logic       search_gain;
    logic       searching;
    logic [6:0] search_band;
    logic [7:0] search_code;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       search_busy;
    /* verilator lint_on UNUSEDSIGNAL */

    codelock_band_search search (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .start          (search_start),
        .clear          (state == OFF),
        .div_count      (div_count),
        .word_done      (word_done),
        .word_coarse    (word_coarse),
        .band           (search_band),
        .code           (search_code),
        .busy           (search_busy),
        .measuring_gain (search_gain),
        .finished       (search_finished),
        .no_band        (search_no_band),
        .dco_gain       (search_gain_value),
        .step_up        (search_step_up),
        .step_down      (search_step_down),
        .timeout        (timeout)
    );

    // gain scaling
    logic scale_start;
    logic scale_design_k;
    logic scale_busy;

    codelock_gain_scale scale (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .start    (scale_start),
        .k        (scale_design_k ? DESIGN_K : k_cal),
        .dco_gain (dco_gain),
        .busy     (scale_busy),
        .done     (scale_done),
        .kp       (scaled_kp),
        .ki       (scaled_ki)
    );

    // sequencer
    logic       seq_load;
    logic       filter_run;
    logic       filter_settle;
    logic [7:0] settled_code;

    codelock_seq seq (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .enable          (enable),
        .ratio           (ratio),
        .manual          (manual),
        .preset          (preset),
        .hold_request    (hold_request),
        .lor_hold        (lor_hold),
        .bias_ok         (bias_ok),
        .div_count       (div_count),
        .word_done       (word_done),
        .word_valid      (valid),
        .word_error      (error),
        .settled_code    (settled_code),
        .search_start    (search_start),
        .search_gain     (search_gain),
        .search_finished (search_finished),
        .search_no_band  (search_no_band),
        .scale_start     (scale_start),
        .scale_design_k  (scale_design_k),
        .scale_busy      (scale_busy),
        .scale_done      (scale_done),
        .k_cal           (k_cal),
        .dco_gain        (dco_gain),
        .tdc_cal         (tdc_cal),
        .cal_start       (cal_start),
        .cal_done        (cal_done),
        .cal_valid       (cal_valid),
        .measured_k      (measured_k),
        .norm_load       (norm_load),
        .design_norm     (design_norm),
        .bias_en         (bias_en),
        .dco_en          (dco_en),
        .filter_load     (seq_load),
        .filter_run      (filter_run),
        .filter_settle   (filter_settle),
        .searching       (searching),
        .tracking        (tracking),
        .armed           (armed),
        .cal_fail        (cal_fail),
        .state           (state)
    );

    // loop filter
    // Outside the loop's own states the filter is loaded every cycle, so the code
    // is parked at mid-scale, follows the written BAND and CODE in manual mode and
    // holds them ready for a preset start.
    logic       filter_load;
    logic [6:0] load_band;
    logic [7:0] load_code;
    logic [6:0] filter_band;
    logic [7:0] filter_code;

    assign filter_load = seq_load || state == OFF || state == BIAS || state == START ||
                         state == FAIL || state == MANUAL;

    always_comb begin
        if (state == MANUAL || (state == OFF && preset)) begin
            load_band = band_set;
            load_code = code_set;
        end else if (state == FAIL) begin
            load_band = filter_band;
            load_code = 8'd128;
        end else if (state == OFF || state == BIAS || state == START) begin
            load_band = 7'd64;
            load_code = 8'd128;
        end else begin
            load_band = search_band;
            load_code = 8'd128;
        end
    end

    codelock_loop_filter filter (
        .clk               (ref_clk),
        .rst_n             (ref_rst_n),
        .error             (error),
        .valid             (valid),
        .run               (filter_run && !lor_hold),
        .load              (filter_load),
        .settle            (filter_settle),
        .load_band         (load_band),
        .load_code         (load_code),
        .kp                (kp),
        .ki                (ki),
        .step_up           (step_up),
        .step_down         (step_down),
        .code              (filter_code),
        .settled_code      (settled_code),
        .band              (filter_band),
        .step_up_refresh   (refresh_up),
        .step_down_refresh (refresh_down),
        .step_measured     (refreshed_step)
    );

    assign band = searching ? search_band : filter_band;
    assign code = searching ? search_code : filter_code;

    // lock
    // A loss of reference clears the count, so lock is declared afresh after the return.
    codelock_lock_detect lock_detect (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .run    ((state == TRACK || state == HOLD) && !lor_hold),
        .error  (error),
        .valid  (valid && !lor_hold),
        .locked (locked_word)
    );

    // pins that need no reference clock
    assign locked = locked_word && !lor;
    assign out_en = out_enable && (state == TRACK || state == HOLD || state == MANUAL);

endmodule
