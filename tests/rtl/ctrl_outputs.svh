// codelock_ctrl on testbench signals, after the testbench has declared the inputs

logic [31:0] bus_rdata;
logic        bias_en;
logic        dco_en;
logic        out_en;
logic [4:0]  ratio;
logic [6:0]  band;
logic [7:0]  code;
logic [1:0]  tdc_cal;
logic        locked;
logic        lor;
logic [1:0]  cal_fail;
logic [3:0]  state;

codelock_ctrl dut (.*);
