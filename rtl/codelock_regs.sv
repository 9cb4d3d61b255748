`timescale 1ns / 1ps

// Register block on the synchronous bus, reference domain
module codelock_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        bus_write,
    input  logic [2:0]  bus_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] bus_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] bus_rdata,

    // control
    output logic        enable,
    output logic        out_enable,
    output logic [4:0]  ratio,
    output logic        manual,
    output logic        hold,
    output logic        preset,
    output logic [6:0]  band_set,
    output logic [7:0]  code_set,

    // loop settings, written by the calibration or by software
    input  logic        gain_load,
    input  logic [11:0] kp_load,
    input  logic [11:0] ki_load,
    input  logic        norm_load,
    input  logic [8:0]  k_load,
    input  logic [8:0]  d_load,
    input  logic [2:0]  zero_load,
    input  logic        dco_gain_load,
    input  logic [7:0]  dco_gain_value,
    input  logic        step_up_load,
    input  logic        step_down_load,
    input  logic [7:0]  step_up_value,
    input  logic [7:0]  step_down_value,
    output logic [11:0] kp,
    output logic [11:0] ki,
    output logic [8:0]  k_cal,
    output logic [8:0]  d_cal,
    output logic [7:0]  dco_gain,
    output logic [2:0]  zero_octant,
    output logic [7:0]  step_up,
    output logic [7:0]  step_down,
    output logic        settings_open,

    // status
    input  logic [6:0]  band,
    input  logic [7:0]  code,
    input  logic        locked,
    input  logic        lor,
    input  logic [1:0]  cal_fail,
    input  logic [3:0]  state
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] GAIN   = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] CODE   = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] NORM   = 3'd5;
    localparam logic [2:0] BSTEP  = 3'd6;

    // Software may change the loop settings only while the loop cannot use them,
    // that is with hold set or with the controller disabled, so a preset start
    // can load them beforehand.
    assign settings_open = hold || !enable;

    logic write_ctrl;
    logic write_gain;
    logic write_norm;
    logic write_bstep;

    assign write_ctrl  = bus_write && bus_addr == CTRL;
    assign write_gain  = bus_write && bus_addr == GAIN && settings_open;
    assign write_norm  = bus_write && bus_addr == NORM && settings_open;
    assign write_bstep = bus_write && bus_addr == BSTEP && settings_open;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            out_enable  <= 1'b0;
            ratio       <= 5'd16;
            manual      <= 1'b0;
            hold        <= 1'b0;
            preset      <= 1'b0;
            band_set    <= 7'd64;
            code_set    <= 8'd128;
            kp          <= 12'd0;
            ki          <= 12'd0;
            k_cal       <= 9'd136;
            d_cal       <= 9'd160;
            dco_gain    <= 8'd66;
            zero_octant <= 3'd0;
            step_up     <= 8'd80;
            step_down   <= 8'd80;
        end else begin
            if (write_ctrl)
                {preset, hold, manual, ratio, out_enable, enable} <= bus_wdata[9:0];

            if (bus_write && bus_addr == BAND && (manual || preset))
                band_set <= bus_wdata[6:0];
            if (bus_write && bus_addr == CODE && (manual || preset))
                code_set <= bus_wdata[7:0];

            if (gain_load)
                {ki, kp} <= {ki_load, kp_load};
            else if (write_gain)
                {ki, kp} <= bus_wdata[23:0];

            if (norm_load)
                {zero_octant, d_cal, k_cal} <= {zero_load, d_load, k_load};
            if (dco_gain_load)
                dco_gain <= dco_gain_value;
            if (write_norm && !norm_load && !dco_gain_load)
                {zero_octant, dco_gain, d_cal, k_cal} <= bus_wdata[28:0];

            if (step_up_load)
                step_up <= step_up_value;
            if (step_down_load)
                step_down <= step_down_value;
            if (write_bstep && !step_up_load && !step_down_load)
                {step_down, step_up} <= bus_wdata[15:0];
        end
    end

    // read
    always_comb begin
        case (bus_addr)
            CTRL:    bus_rdata = {22'd0, preset, hold, manual, ratio, out_enable, enable};
            GAIN:    bus_rdata = {8'd0, ki, kp};
            BAND:    bus_rdata = {25'd0, band};
            CODE:    bus_rdata = {24'd0, code};
            STATUS:  bus_rdata = {24'd0, state, cal_fail, lor, locked};
            NORM:    bus_rdata = {3'd0, zero_octant, dco_gain, d_cal, k_cal};
            BSTEP:   bus_rdata = {16'd0, step_down, step_up};
            default: bus_rdata = 32'd0;
        endcase
    end

endmodule
