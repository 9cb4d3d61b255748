`timescale 1ns / 1ps

// Reset of codelock_ctrl with unknown and toggling inputs
module ctrl_reset_tb;

    logic        ref_clk = 1'bx;
    logic        div_clk = 1'bx;
    logic        rst_n = 1'b0;
    logic        bus_write = 1'bx;
    logic [2:0]  bus_addr = 'x;
    logic [31:0] bus_wdata = 'x;
    logic        bias_ok = 1'bx;
    logic [7:0]  coarse = 'x;
    logic [39:0] fine = 'x;
    logic [1:0]  div_s = 'x;
    logic        done = 1'bx;

    `include "ctrl_outputs.svh"
    `include "bus.svh"

    int unknowns = 0;
    int checks = 0;
    bit toggling = 1'b0;

    // clocks unknown for 10 ns, then the divider 3.1 ns after the reference
    initial begin
        #10 ref_clk = 1'b0;
        forever #12.5 ref_clk = ~ref_clk;
    end
    initial begin
        #13.1 div_clk = 1'b0;
        forever #12.5 div_clk = ~div_clk;
    end

    // inputs that toggle at random while reset is held
    always #3.3 if (toggling) begin
        bus_write = 1'($urandom);
        bus_addr  = 3'($urandom);
        bus_wdata = $urandom;
        bias_ok   = 1'($urandom);
        coarse    = 8'($urandom);
        fine      = {8'($urandom), 32'($urandom)};
        div_s     = 2'($urandom);
        done      = 1'($urandom);
    end

    function automatic int count_unknown(input logic [63:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            if ($isunknown(value[i]))
                count++;
        return count;
    endfunction

    // every output, bus_rdata at every address
    task automatic check(input string when);
        int found = 0;
        int here;
        logic [63:0] pins;
        pins = {bias_en, dco_en, out_en, ratio, band, code, tdc_cal, locked, lor, cal_fail, state};
        here = count_unknown(pins, 33);
        if (here > 0)
            $display("%s: unknown pins {bias_en dco_en out_en ratio band code tdc_cal locked lor cal_fail state} = %b",
                     when, pins[32:0]);
        found += here;
        for (int address = 0; address < 8; address++) begin
            bus_addr = 3'(address);
            #0.1;
            here = count_unknown({32'd0, bus_rdata}, 32);
            if (here > 0)
                $display("%s: bus_rdata at address %0d = %b", when, address, bus_rdata);
            found += here;
        end
        unknowns += found;
        checks++;
    endtask

    task automatic quiet_inputs();
        toggling  = 1'b0;
        bus_write = 1'b0;
        bus_addr  = 3'd0;
        bus_wdata = '0;
        bias_ok   = 1'b0;
        coarse    = '0;
        fine      = '0;
        div_s     = '0;
        done      = 1'b0;
    endtask

    int seed = 11;

    initial begin
        void'($urandom(seed));

        // unknown, then toggling, under reset
        #300;
        toggling = 1'b1;
        #400;
        quiet_inputs();
        #50;
        check("in reset");

        // released between edges
        #7.3;
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        #2;
        check("3 cycles after release");
        repeat (20) @(posedge ref_clk);
        #2;
        check("23 cycles after release");

        // enabled, with the TDC and bias inputs moving at random
        write(3'd0, 32'h43);
        bias_ok = 1'b1;
        repeat (200) begin
            @(negedge ref_clk);
            coarse = 8'($urandom);
            fine   = {8'($urandom), 32'($urandom)};
            div_s  = 2'($urandom);
            done   = 1'($urandom);
        end
        #2;
        check("200 cycles after enable");

        // asserted again away from any edge, then released with the inputs moving
        #4.1;
        rst_n = 1'b0;
        #0.5;
        check("0.5 ns into a second reset");
        toggling = 1'b1;
        #200;
        quiet_inputs();
        #30;
        rst_n = 1'b1;
        repeat (5) @(posedge ref_clk);
        #2;
        check("5 cycles after the second release");

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
