// Error words in eighths of a step, one a cycle. The task returns 1 ns after the
// last edge, so the outputs can be checked at once.

task automatic words(input int value, input int count, input logic word_valid = 1'b1);
    repeat (count) begin
        @(negedge clk);
        error = 13'(value);
        valid = word_valid;
        @(posedge clk);
        #1;
    end
endtask
