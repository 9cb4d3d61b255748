`timescale 1ns / 1ps

// Register map of codelock_regs: write and read back, read-only status, and the
// writes that are refused
module regs_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        bus_write = 1'b0;
    logic [2:0]  bus_addr = '0;
    logic [31:0] bus_wdata = '0;
    logic [31:0] bus_rdata;
    logic        enable;
    logic        out_enable;
    logic [4:0]  ratio;
    logic        manual;
    logic        hold;
    logic        preset;
    logic [6:0]  band_set;
    logic [7:0]  code_set;
    logic        gain_load = 1'b0;
    logic [11:0] kp_load = '0;
    logic [11:0] ki_load = '0;
    logic        norm_load = 1'b0;
    logic [8:0]  k_load = '0;
    logic [8:0]  d_load = '0;
    logic [2:0]  zero_load = '0;
    logic        dco_gain_load = 1'b0;
    logic [7:0]  dco_gain_value = '0;
    logic        step_up_load = 1'b0;
    logic        step_down_load = 1'b0;
    logic [7:0]  step_up_value = '0;
    logic [7:0]  step_down_value = '0;
    logic [11:0] kp;
    logic [11:0] ki;
    logic [8:0]  k_cal;
    logic [8:0]  d_cal;
    logic [7:0]  dco_gain;
    logic [2:0]  zero_octant;
    logic [7:0]  step_up;
    logic [7:0]  step_down;
    logic        settings_open;
    logic [6:0]  band = 7'd93;
    logic [7:0]  code = 8'd201;
    logic        locked = 1'b1;
    logic        lor = 1'b0;
    logic [1:0]  cal_fail = 2'd2;
    logic [3:0]  state = 4'd7;

    codelock_regs dut (.clk (ref_clk), .*);

    always #12.5 ref_clk = ~ref_clk;

    `include "checks.svh"
    `include "bus.svh"

    task automatic expect_read(input string name, input logic [2:0] address, input logic [31:0] expected);
        bus_addr = address;
        #1;
        tally(bus_rdata === expected, $sformatf("%s: read %h, expected %h", name, bus_rdata, expected));
    endtask

    initial begin
        rst_n = 1'b0;
        #30;
        rst_n = 1'b1;

        // reset values: ratio 16, K 17 steps, D 20 steps, DCO gain 66, steps 80
        expect_read("CTRL after reset", 3'd0, 32'h0000_0040);
        expect_read("NORM after reset", 3'd5, {3'd0, 3'd0, 8'd66, 9'd160, 9'd136});
        expect_read("BSTEP after reset", 3'd6, {16'd0, 8'd80, 8'd80});

        // loop settings written while disabled
        write(3'd1, 32'h00ab_cdef);
        expect_read("GAIN", 3'd1, 32'h00ab_cdef);
        expect_value("kp fields", int'(kp), 'hdef);
        expect_value("ki fields", int'(ki), 'habc);
        write(3'd5, {3'd0, 3'd5, 8'd71, 9'd163, 9'd92});
        expect_read("NORM", 3'd5, {3'd0, 3'd5, 8'd71, 9'd163, 9'd92});
        expect_value("K", int'(k_cal), 92);
        expect_value("D", int'(d_cal), 163);
        expect_value("DCO gain", int'(dco_gain), 71);
        expect_value("zero octant", int'(zero_octant), 5);
        write(3'd6, 32'h0000_4a3c);
        expect_read("BSTEP", 3'd6, 32'h0000_4a3c);
        expect_value("step up", int'(step_up), 'h3c);
        expect_value("step down", int'(step_down), 'h4a);

        // CTRL fields
        write(3'd0, 32'hffff_fc00 | 32'h3ff);
        expect_read("CTRL all set", 3'd0, 32'h0000_03ff);
        expect_value("enable, out_enable, manual, hold, preset",
                     int'({enable, out_enable, manual, hold, preset}), 'b11111);
        expect_value("ratio", int'(ratio), 31);

        // BAND and CODE written in manual mode, read back from the loop
        write(3'd2, 32'd17);
        write(3'd3, 32'd66);
        expect_value("band written", int'(band_set), 17);
        expect_value("code written", int'(code_set), 66);
        expect_read("BAND reads the loop", 3'd2, 32'd93);
        expect_read("CODE reads the loop", 3'd3, 32'd201);

        // STATUS is read only
        expect_read("STATUS", 3'd4, {24'd0, 4'd7, 2'd2, 1'b0, 1'b1});
        write(3'd4, 32'h0);
        expect_read("STATUS after a write", 3'd4, {24'd0, 4'd7, 2'd2, 1'b0, 1'b1});

        // enabled without hold, manual or preset: settings, BAND and CODE refused
        write(3'd0, 32'h0000_0041);
        expect_value("settings closed", int'(settings_open), 0);
        write(3'd1, 32'h0);
        write(3'd5, 32'h0);
        write(3'd6, 32'h0);
        write(3'd2, 32'd5);
        write(3'd3, 32'd6);
        expect_read("GAIN kept", 3'd1, 32'h00ab_cdef);
        expect_read("NORM kept", 3'd5, {3'd0, 3'd5, 8'd71, 9'd163, 9'd92});
        expect_read("BSTEP kept", 3'd6, 32'h0000_4a3c);
        expect_value("band kept", int'(band_set), 17);
        expect_value("code kept", int'(code_set), 66);

        // calibration loads
        @(negedge ref_clk);
        gain_load      = 1'b1;
        kp_load        = 12'h123;
        ki_load        = 12'h456;
        norm_load      = 1'b1;
        k_load         = 9'd88;
        d_load         = 9'd170;
        zero_load      = 3'd2;
        dco_gain_load  = 1'b1;
        dco_gain_value = 8'd60;
        step_up_load   = 1'b1;
        step_up_value  = 8'd77;
        @(negedge ref_clk);
        {gain_load, norm_load, dco_gain_load, step_up_load} = '0;
        expect_read("GAIN loaded", 3'd1, 32'h0045_6123);
        expect_read("NORM loaded", 3'd5, {3'd0, 3'd2, 8'd60, 9'd170, 9'd88});
        expect_read("BSTEP up loaded", 3'd6, 32'h0000_4a4d);

        // unused address
        expect_read("address 7", 3'd7, 32'h0);

        report();
        $finish;
    end

endmodule
