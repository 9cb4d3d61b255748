// Pass and fail counts of a unit testbench

int passed = 0;
int failed = 0;

task automatic tally(input bit ok, input string message);
    if (ok) begin
        passed++;
    end else begin
        failed++;
        $display("FAIL %s", message);
    end
endtask

task automatic expect_value(input string name, input int actual, input int expected);
    tally(actual == expected, $sformatf("%s: %0d, expected %0d", name, actual, expected));
endtask

task automatic expect_range(input string name, input real actual, input real low, input real high);
    tally(actual >= low && actual <= high,
          $sformatf("%s: %0.2f, expected %0.2f to %0.2f", name, actual, low, high));
endtask

// result line for the unit-test loop
task automatic report();
    $display("TESTS %0d %0d", passed, failed);
endtask
