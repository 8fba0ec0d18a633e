// ----------------------------------------------------------------------------
// check.svh
// Pass and fail reporting for the logic testbenches
// ----------------------------------------------------------------------------

int failures = 0;
int checks   = 0;

task automatic check(input bit condition, input string name);
    checks++;
    if (condition) begin
        $display("PASS %s", name);
    end else begin
        $display("FAIL %s", name);
        failures++;
    end
endtask

task automatic finish_checks();
    if (checks == 0)
        $fatal(1, "FAIL no checks ran");
    if (failures != 0)
        $fatal(1, "FAIL %0d of %0d checks", failures, checks);
    $display("PASS %0d checks", checks);
    $finish;
endtask

function automatic logic [7:0] johnson(input int index);
    int n;
    n = ((index % 16) + 16) % 16;
    if (n <= 8)
        johnson = 8'((1 << n) - 1);
    else
        johnson = ~8'((1 << (n - 8)) - 1);
endfunction

function automatic logic [31:0] thermometer(input int count);
    thermometer = (count >= 32) ? 32'hffff_ffff : 32'((64'd1 << count) - 1);
endfunction
