`timescale 1ns / 1ps

// Start-up sequencer. It starts the bias and the ring, restarts a ring that
// gives no divider edge, runs the band search and the gain scaling, pulls in
// with the design zero and K until the phase and the integrator have settled,
// takes the D and K words with the code held at the integrator's value,
// rescales the gains from the measured K and hands over to tracking. In preset
// mode it goes straight to tracking from the registers. A new ratio while the
// loop runs starts the band search again, since the band belongs to one N.
module codelock_seq (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic [4:0] ratio,
    input  logic       manual,
    input  logic       preset,
    input  logic       hold_request,
    input  logic       lor_hold,
    input  logic       bias_ok,
    input  logic [3:0] div_count,
    input  logic       word_done,
    input  logic       word_valid,
    input  logic signed [12:0] word_error,
    input  logic [7:0] settled_code,

    // band search
    output logic       search_start,
    input  logic       search_gain,
    input  logic       search_finished,
    input  logic       search_no_band,

    // gain scaling
    output logic       scale_start,
    output logic       scale_design_k,
    input  logic       scale_busy,
    input  logic       scale_done,
    input  logic [8:0] k_cal,
    input  logic [7:0] dco_gain,

    // calibration
    output logic [1:0] tdc_cal,
    output logic       cal_start,
    input  logic       cal_done,
    input  logic       cal_valid,
    input  logic [8:0] measured_k,
    output logic       norm_load,
    output logic       design_norm,

    // outputs
    output logic       bias_en,
    output logic       dco_en,
    output logic       filter_load,
    output logic       filter_run,
    output logic       filter_settle,
    output logic       searching,
    output logic       tracking,
    output logic       armed,
    output logic [1:0] cal_fail,
    output logic [3:0] state
);

    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] START     = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] DCO_GAIN  = 4'd4;
    localparam logic [3:0] PULL_IN   = 4'd5;
    localparam logic [3:0] CALIBRATE = 4'd6;
    localparam logic [3:0] TRACK     = 4'd7;
    localparam logic [3:0] HOLD      = 4'd8;
    localparam logic [3:0] FAIL      = 4'd9;
    localparam logic [3:0] MANUAL    = 4'd10;

    // The ring gets eight cycles to show a divider edge: four for the ring
    // itself, two for the divider-domain reset release on the first start and
    // two for the count's synchroniser.
    localparam int START_WAIT = 8;

    // Pull-in has settled once 32 words in a row sit within 3 steps and the
    // integrator has moved at most one code over them. A run of small errors
    // alone is not enough, because a loop still slewing crosses the lock point
    // with a frequency error that the held code would keep.
    localparam int                SETTLED_WORDS = 32;
    localparam logic signed [12:0] SETTLED_ERROR = 13'sd24;

    // A loop that never settles (a vernier step far from the design K) goes on
    // to calibration after 512 cycles, so the calibration can refuse it.
    localparam int PULL_IN_LIMIT = 512;

    logic bias_meta;
    logic bias_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_meta <= 1'b0;
            bias_sync <= 1'b0;
        end else begin
            bias_meta <= bias_ok;
            bias_sync <= bias_meta;
        end
    end

    // gains ready for a preset start
    logic       gains_ready;
    logic [8:0] scaled_k;
    logic [7:0] scaled_gain;
    logic       preset_scaling;
    logic       gains_current;

    logic [3:0] wait_cycles;
    logic [1:0] attempts;
    logic       parked;
    logic [3:0] start_count;
    logic [5:0] words;
    logic [8:0] pull_in_cycles;
    logic [7:0] anchor_code;
    logic       word_small;
    logic       code_steady;

    // A NORM write during a scaling leaves that scaling's gains stale for one edge after it ends.
    assign gains_current = gains_ready && scaled_k == k_cal && scaled_gain == dco_gain;

    assign word_small  = word_error >= -SETTLED_ERROR && word_error <= SETTLED_ERROR;
    assign code_steady = 9'(settled_code) <= 9'(anchor_code) + 9'd1 &&
                         9'(anchor_code) <= 9'(settled_code) + 9'd1;
    logic [1:0] cal_step;
    logic       scaled;
    logic       rescaling;

    // ratio of the band in use
    logic [4:0] search_ratio;
    logic       preset_start;
    logic       new_ratio;

    // A ratio written in hold waits for the release, because a search needs
    // the loop running.
    assign new_ratio = ratio != search_ratio &&
                       (state == SEARCH || (state == DCO_GAIN && !preset_start) ||
                        state == PULL_IN || state == CALIBRATE ||
                        (state == TRACK && !hold_request && !lor_hold));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            cal_fail       <= 2'd0;
            wait_cycles    <= '0;
            attempts       <= '0;
            parked         <= 1'b0;
            start_count    <= '0;
            words          <= '0;
            anchor_code    <= '0;
            pull_in_cycles <= '0;
            cal_step       <= '0;
            scaled         <= 1'b0;
            rescaling      <= 1'b0;
            search_ratio   <= 5'd16;
            preset_start   <= 1'b0;
            search_start   <= 1'b0;
            scale_start    <= 1'b0;
            scale_design_k <= 1'b0;
            cal_start      <= 1'b0;
            tdc_cal        <= 2'b00;
            norm_load      <= 1'b0;
            filter_load    <= 1'b0;
            gains_ready    <= 1'b0;
            scaled_k       <= '0;
            scaled_gain    <= '0;
            preset_scaling <= 1'b0;
        end else begin
            search_start <= 1'b0;
            scale_start  <= 1'b0;
            cal_start    <= 1'b0;
            norm_load    <= 1'b0;
            filter_load  <= 1'b0;

            if (scaled_k != k_cal || scaled_gain != dco_gain)
                gains_ready <= 1'b0;
            if (scale_done && preset_scaling) begin
                gains_ready    <= 1'b1;
                preset_scaling <= 1'b0;
            end

            // The calibration's flags are cleared too, or a run stopped while the
            // gains were rescaled would wait for a scaling that never comes.
            if (!enable) begin
                state     <= OFF;
                tdc_cal   <= 2'b00;
                cal_fail  <= 2'd0;
                cal_step  <= 2'd0;
                scaled    <= 1'b0;
                rescaling <= 1'b0;
                // keep the preset gains current while the controller is off
                if (preset && !scale_busy && !scale_start && !gains_ready) begin
                    scale_start    <= 1'b1;
                    scale_design_k <= 1'b0;
                    scaled_k       <= k_cal;
                    scaled_gain    <= dco_gain;
                    preset_scaling <= 1'b1;
                end
            end else if (new_ratio) begin
                state        <= SEARCH;
                search_start <= 1'b1;
                search_ratio <= ratio;
                preset_start <= 1'b0;
                tdc_cal      <= 2'b00;
                cal_step     <= 2'd0;
                scaled       <= 1'b0;
                rescaling    <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        cal_fail     <= 2'd0;
                        search_ratio <= ratio;
                        preset_start <= preset;
                        if (preset) begin
                            state <= DCO_GAIN;
                        end else begin
                            state <= BIAS;
                        end
                    end

                    BIAS: if (bias_sync) begin
                        state       <= START;
                        wait_cycles <= '0;
                        attempts    <= '0;
                        parked      <= 1'b0;
                        start_count <= div_count;
                    end

                    // restart a ring that shows no divider edge
                    START: begin
                        wait_cycles <= wait_cycles + 4'd1;
                        if (parked) begin
                            parked      <= 1'b0;
                            wait_cycles <= '0;
                            start_count <= div_count;
                        end else if (div_count != start_count) begin
                            if (manual) begin
                                filter_load <= 1'b1;
                                state       <= MANUAL;
                            end else begin
                                search_start <= 1'b1;
                                search_ratio <= ratio;
                                state        <= SEARCH;
                            end
                        end else if (wait_cycles == 4'(START_WAIT - 1)) begin
                            if (attempts == 2'd2) begin
                                cal_fail <= 2'd3;
                                state    <= FAIL;
                            end else begin
                                attempts <= attempts + 2'd1;
                                parked   <= 1'b1;
                            end
                        end
                    end

                    SEARCH: begin
                        if (search_gain)
                            state <= DCO_GAIN;
                        if (search_finished && search_no_band) begin
                            cal_fail <= 2'd1;
                            state    <= FAIL;
                        end
                    end

                    // After a preset start this state only waits for the gains.
                    DCO_GAIN: begin
                        if (preset_start) begin
                            if (gains_current)
                                state <= TRACK;
                            else if (!scale_busy && !scale_start && !preset_scaling) begin
                                scale_start    <= 1'b1;
                                scale_design_k <= 1'b0;
                                scaled_k       <= k_cal;
                                scaled_gain    <= dco_gain;
                                preset_scaling <= 1'b1;
                            end
                        end else if (search_finished) begin
                            if (search_no_band) begin
                                cal_fail <= 2'd1;
                                state    <= FAIL;
                            end else begin
                                scale_start    <= 1'b1;
                                scale_design_k <= 1'b1;
                            end
                        end else if (scale_done) begin
                            filter_load    <= 1'b1;
                            words          <= '0;
                            pull_in_cycles <= '0;
                            state          <= PULL_IN;
                        end
                    end

                    // pull in until the phase and the integrator settle
                    PULL_IN: begin
                        pull_in_cycles <= pull_in_cycles + 9'd1;
                        if (word_valid && word_small) begin
                            words <= words + 6'd1;
                            if (words == '0)
                                anchor_code <= settled_code;
                        end else if (word_valid) begin
                            words <= '0;
                        end
                        if (words == 6'(SETTLED_WORDS) || pull_in_cycles == 9'(PULL_IN_LIMIT - 1)) begin
                            words <= '0;
                            if (code_steady || pull_in_cycles == 9'(PULL_IN_LIMIT - 1)) begin
                                cal_step    <= 2'd1;
                                tdc_cal     <= 2'b01;
                                wait_cycles <= '0;
                                state       <= CALIBRATE;
                            end
                        end
                    end

                    // D, K1 and K2 words with the filter held. The mode is set two
                    // cycles ahead of the run's start so that every word of the run
                    // was converted in that mode.
                    CALIBRATE: begin
                        if (cal_step == 2'd0 && wait_cycles != 4'd15)
                            wait_cycles <= wait_cycles + 4'd1;
                        if (cal_step != 2'd0) begin
                            if (wait_cycles != 4'd15)
                                wait_cycles <= wait_cycles + 4'd1;
                            if (wait_cycles == 4'd2)
                                cal_start <= 1'b1;
                            if (wait_cycles > 4'd3 && word_done)
                                words <= words + 6'd1;
                            if (words == 6'd17) begin
                                words       <= '0;
                                wait_cycles <= '0;
                                if (cal_step == 2'd3) begin
                                    cal_step <= 2'd0;
                                    tdc_cal  <= 2'b00;
                                end else begin
                                    cal_step <= cal_step + 2'd1;
                                    tdc_cal  <= tdc_cal + 2'b01;
                                end
                            end
                        end else if (cal_done && !scaled && !scale_busy && !scale_start) begin
                            if (!cal_valid || measured_k < 9'd32 || measured_k > 9'd320) begin
                                cal_fail <= 2'd2;
                                state    <= FAIL;
                            end else begin
                                norm_load <= 1'b1;
                                scaled    <= 1'b1;
                            end

                        // gains from the measured K, one cycle after it is stored
                        end else if (scaled && !rescaling) begin
                            scale_start    <= 1'b1;
                            scale_design_k <= 1'b0;
                            rescaling      <= 1'b1;
                        end else if (rescaling && scale_done) begin
                            scaled    <= 1'b0;
                            rescaling <= 1'b0;
                            state     <= TRACK;
                        end
                    end

                    TRACK: if (hold_request || lor_hold)
                        state <= HOLD;

                    HOLD: if (!hold_request && !lor_hold)
                        state <= TRACK;

                    default: ;
                endcase
            end
        end
    end

    // The loop runs again with the design zero while the gains are rescaled.
    // The mode is back to normal two cycles before, so no word it takes was
    // converted in a calibration mode.
    logic relocking;

    assign relocking = state == CALIBRATE && cal_step == 2'd0 && wait_cycles >= 4'd2;

    // outputs by state
    assign bias_en       = state != OFF;
    assign dco_en        = state != OFF && state != BIAS && !(state == START && parked);
    assign filter_run    = state == PULL_IN || relocking || (state == TRACK && !hold_request && !lor_hold);
    assign filter_settle = state == CALIBRATE && !relocking;
    assign searching     = state == SEARCH || (state == DCO_GAIN && !preset_start);
    assign tracking      = state == TRACK || state == HOLD;
    assign armed         = dco_en && state != FAIL;
    assign design_norm   = state == PULL_IN || state == CALIBRATE || searching;

endmodule
