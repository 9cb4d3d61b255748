`timescale 1ns / 1ps

// The whole controller as ngspice's d_cosim sees it in the transistor loop run.
// A small bus master writes NORM and BSTEP, sets preset, writes the preset band
// and code and then sets enable, so the controller goes straight to tracking with
// gains it scaled itself. The Icarus shim (ivlng) maps the first node of a d_cosim
// list to the MSB of the first port and keeps each port in one 32-bit word, so the
// inputs come in three ports, in the order of the concatenations below.
module codelock_cosim_ctrl #(
    parameter int RATIO          = 16,
    parameter int PRESET_BAND    = 64,
    parameter int PRESET_CODE    = 128,
    parameter int D_CAL          = 160,
    parameter int K_CAL          = 136,
    parameter int ZERO_OCTANT    = 0,
    parameter int DCO_GAIN       = 66,
    parameter int BAND_STEP_UP   = 108,
    parameter int BAND_STEP_DOWN = 108
) (
    input  logic [15:0] tdc_in,
    input  logic [19:0] fine_high,
    input  logic [19:0] fine_low,
    output logic [18:0] dac_out
);

    logic        reference;
    logic        bus_clock;
    logic        rst_n;
    logic        div_clk;
    logic        bias_ok;
    logic        done;
    logic [1:0]  div_s;
    logic [7:0]  coarse;
    logic [39:0] fine;

    assign {reference, bus_clock, rst_n, div_clk, bias_ok, done, div_s, coarse} = tdc_in;
    assign fine = {fine_high, fine_low};

    // The registers are written on bus-clock pulses that the deck sends just
    // before the reference starts, because the bus is clocked by the reference
    // domain. The pulses end before the first reference edge, so the OR never
    // merges two edges.
    logic ref_clk;

    assign ref_clk = reference | bus_clock;

    // The TDC converts only on reference edges, so its outputs hold no word
    // before the first one. done is masked until then, so that no bus-clock
    // pulse hands the controller a power-up word.
    logic reference_seen;
    logic word_done;

    always_ff @(posedge reference or negedge rst_n) begin
        if (!rst_n)
            reference_seen <= 1'b0;
        else
            reference_seen <= 1'b1;
    end

    assign word_done = done && reference_seen;

    // controller
    logic        bus_write;
    logic [2:0]  bus_addr;
    logic [31:0] bus_wdata;
    logic [31:0] bus_rdata;
    logic [6:0]  band;
    logic [7:0]  code;
    logic        locked;
    logic        lor;
    logic [3:0]  state;

    /* verilator lint_off UNUSEDSIGNAL */
    logic        bias_en;
    logic        dco_en;
    logic        out_en;
    logic [4:0]  ratio;
    logic [1:0]  tdc_cal;
    logic [1:0]  cal_fail;
    /* verilator lint_on UNUSEDSIGNAL */

    codelock_ctrl ctrl (
        .ref_clk   (ref_clk),
        .div_clk   (div_clk),
        .rst_n     (rst_n),
        .bus_write (bus_write),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata),
        .bias_ok   (bias_ok),
        .bias_en   (bias_en),
        .dco_en    (dco_en),
        .out_en    (out_en),
        .ratio     (ratio),
        .band      (band),
        .code      (code),
        .tdc_cal   (tdc_cal),
        .coarse    (coarse),
        .fine      (fine),
        .div_s     (div_s),
        .done      (word_done),
        .locked    (locked),
        .lor       (lor),
        .cal_fail  (cal_fail),
        .state     (state)
    );

    // bus master reset, and the divider seen running
    logic [1:0] master_sync;
    logic       divider_running;
    logic [1:0] running_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            master_sync  <= 2'b00;
            running_sync <= 2'b00;
        end else begin
            master_sync  <= {master_sync[0], 1'b1};
            running_sync <= {running_sync[0], divider_running};
        end
    end

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            divider_running <= 1'b0;
        else
            divider_running <= 1'b1;
    end

    // preset writes
    localparam logic [2:0] CTRL  = 3'd0;
    localparam logic [2:0] GAIN  = 3'd1;
    localparam logic [2:0] BAND  = 3'd2;
    localparam logic [2:0] CODE  = 3'd3;
    localparam logic [2:0] NORM  = 3'd5;
    localparam logic [2:0] BSTEP = 3'd6;

    localparam logic [31:0] CTRL_PRESET = {22'd0, 1'b1, 1'b0, 1'b0, 5'(RATIO), 1'b1, 1'b0};
    localparam logic [31:0] CTRL_ENABLE = CTRL_PRESET | 32'd1;

    localparam int WRITES = 6;

    logic [2:0]  write_addr [WRITES];
    logic [31:0] write_data [WRITES];

    // NORM goes ahead of preset, so the first scaling already takes it. BAND and
    // CODE take a write only once preset is set.
    assign write_addr[0] = NORM;
    assign write_data[0] = {3'd0, 3'(ZERO_OCTANT), 8'(DCO_GAIN), 9'(D_CAL), 9'(K_CAL)};
    assign write_addr[1] = BSTEP;
    assign write_data[1] = {16'd0, 8'(BAND_STEP_DOWN), 8'(BAND_STEP_UP)};
    assign write_addr[2] = CTRL;
    assign write_data[2] = CTRL_PRESET;
    assign write_addr[3] = BAND;
    assign write_data[3] = 32'(PRESET_BAND);
    assign write_addr[4] = CODE;
    assign write_data[4] = 32'(PRESET_CODE);
    assign write_addr[5] = CTRL;
    assign write_data[5] = CTRL_ENABLE;

    // Two idle edges let the controller's own reset synchronisers release
    // before the first write. The controller scales its gains while preset is
    // set and enable is low, over the rest of the first burst. enable waits for
    // the divider, so it is written on the second burst, just ahead of the
    // reference: once tracking, the controller raises lor after two divider
    // cycles without a reference word.
    logic [3:0] step;
    logic [3:0] writes;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step      <= '0;
            writes    <= '0;
            bus_write <= 1'b0;
            bus_addr  <= GAIN;
            bus_wdata <= '0;
        end else if (master_sync[1]) begin
            if (bus_write)
                writes <= writes + 4'd1;
            if (step >= 4'd2 && step < 4'(WRITES + 2) && (step < 4'(WRITES + 1) || running_sync[1])) begin
                bus_write <= 1'b1;
                bus_addr  <= write_addr[3'(step - 4'd2)];
                bus_wdata <= write_data[3'(step - 4'd2)];
                step      <= step + 4'd1;
            end else begin
                bus_write <= 1'b0;
                bus_addr  <= GAIN;
                bus_wdata <= '0;
                if (step < 4'd2)
                    step <= step + 4'd1;
            end
        end
    end

    // The DCO takes the preset band and code from power-up, as in the filter
    // wrapper's run, and the controller's own once it holds them after its writes.
    // The controller leaves reset at band 64 and code 128. With that band through
    // the supply ramp the ring at ss ran 3 to 4 ps slower at the preset, sped up by
    // 1.1 ps over the 300 ns after its start with the same well voltage, and the
    // run began about 7 codes fast instead of 5.
    logic       holding;
    logic [6:0] dco_band;
    logic [7:0] dco_code;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            holding <= 1'b0;
        else if (writes >= 4'd5 && band == 7'(PRESET_BAND) && code == 8'(PRESET_CODE))
            holding <= 1'b1;
    end

    assign dco_band = holding ? band : 7'(PRESET_BAND);
    assign dco_code = holding ? code : 8'(PRESET_CODE);

    // Reported once, at the first reference edge, for the bench to read from
    // the ngspice log: the gains the controller computed, the settings it holds
    // and its state. The leading newline keeps the first line clear of ngspice's
    // progress output.
    always @(posedge reference) begin
        if (!reference_seen) begin
            $display("\ncosim_gain = %0d", bus_rdata);
            $display("cosim_d_cal = %0d", ctrl.d_cal);
            $display("cosim_k_cal = %0d", ctrl.k_cal);
            $display("cosim_zero_octant = %0d", ctrl.zero_octant);
            $display("cosim_dco_gain = %0d", ctrl.dco_gain);
            $display("cosim_step_up = %0d", ctrl.step_up);
            $display("cosim_step_down = %0d", ctrl.step_down);
            $display("cosim_band = %0d", band);
            $display("cosim_code = %0d", code);
            $display("cosim_state = %0d", state);
            $display("cosim_writes = %0d", writes);
            $display("cosim_holding = %0d", holding);
        end
    end

    // flags of the word that set the code, as the decoder takes them
    logic       word_valid;
    logic       word_inside;
    logic       code_valid;
    logic       code_in_vernier;
    logic [5:0] count;

    always_comb begin
        count = 6'd0;
        for (int i = 0; i < 40; i++)
            count = count + 6'(fine[i]);
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            word_valid  <= 1'b0;
            word_inside <= 1'b0;
        end else begin
            word_valid  <= word_done;
            word_inside <= count != 6'd0 && count != 6'd40;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            code_valid      <= 1'b0;
            code_in_vernier <= 1'b0;
        end else begin
            code_valid      <= word_valid;
            code_in_vernier <= word_valid && word_inside;
        end
    end

    assign dac_out = {lor, locked, code_in_vernier, code_valid, dco_band, dco_code};

endmodule
