// codelock_tdc_norm on testbench signals, one word a clock pulse

logic               clk = 1'b1;
logic               rst_n = 1'b1;
logic [7:0]         coarse = '0;
logic [39:0]        fine = '0;
logic [1:0]         div_s = '0;
logic               done = 1'b0;
logic [8:0]         d_cal = 9'd160;
logic [8:0]         k_cal = 9'd136;
logic [2:0]         zero_octant = 3'd0;
logic [1:0]         cal_mode = 2'b00;
logic               cal_start = 1'b0;
logic signed [12:0] error;
logic               valid;
logic               in_vernier;
logic [8:0]         measured_d;
logic [8:0]         measured_k;
logic [2:0]         measured_zero;
logic               cal_done;
logic               cal_valid;

codelock_tdc_norm norm (.*);

task automatic reset_decoder();
    rst_n = 1'b0;
    #1;
    rst_n = 1'b1;
    #1;
endtask

task automatic take_word();
    clk = 1'b0;
    #1;
    clk = 1'b1;
    #1;
endtask

// A calibration run is started one word ahead, which it does not take, as the
// sequencer does after it switches the TDC's mode.
task automatic start_run(input logic [1:0] mode);
    cal_mode  = mode;
    cal_start = 1'b1;
    #1;
    take_word();
    cal_start = 1'b0;
endtask

// back to normal mode with no word on the pins
task automatic end_run();
    cal_mode = 2'b00;
    done     = 1'b0;
    #1;
endtask

// the samplers' word when p[octant] rose last
function automatic logic [7:0] ring(input int octant);
    logic [7:0] word = '0;
    for (int i = 0; i < 4; i++)
        word[(octant - i + 8) % 8] = 1'b1;
    return word;
endfunction

// Fine bits set, counted one by one: Icarus's $countones reads uninitialised
// memory when it is called from procedural code.
function automatic int fine_ones(input logic [39:0] word);
    int total = 0;
    for (int i = 0; i < 40; i++)
        total += int'(word[i]);
    return total;
endfunction
