// Register bus cycles on the falling reference edge

task automatic write(input logic [2:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    bus_write = 1'b1;
    bus_addr  = address;
    bus_wdata = data;
    @(negedge ref_clk);
    bus_write = 1'b0;
endtask

task automatic read(input logic [2:0] address, output logic [31:0] data);
    bus_addr = address;
    #1;
    data = bus_rdata;
endtask
