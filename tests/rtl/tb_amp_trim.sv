// ----------------------------------------------------------------------------
// tb_amp_trim.sv
// Tail trim SAR against a clocked comparator model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_amp_trim;

    `include "check.svh"

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [5:0] preset_tail = 6'd13;
    logic       start = 1'b0;
    logic [7:0] step_clocks = 8'd2;
    logic       knee_enable = 1'b0;
    logic [2:0] amp_target = 3'd7;
    logic       amp_hi = 1'b0;
    logic [5:0] tail;
    logic [2:0] target;
    logic       knee_found;
    logic       busy;
    logic       done;

    amp_trim dut (.*);

    always #6.4 clk = ~clk;

    // ------------------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------------------
    // Decides at each rising edge on the tail code present before the edge
    // and holds until the next, as the clocked peak detector does.
    int threshold;

    always @(posedge clk)
        amp_hi <= (int'(tail) > threshold);

    // ------------------------------------------------------------------------
    // Trim run
    // ------------------------------------------------------------------------
    int clocks;
    int trials;
    int trial_codes[$];

    task automatic trim(input int level, input int step, output int result);
        threshold   = level;
        step_clocks = 8'(step);
        trial_codes.delete();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start  = 1'b0;
        clocks = 0;
        trial_codes.push_back(tail);
        while (!done && clocks < 2000) begin
            @(negedge clk);
            clocks++;
            if (busy && tail != trial_codes[$])
                trial_codes.push_back(tail);
        end
        result = tail;
    endtask

    function automatic int expected_code(input int level);
        expected_code = (level < 0) ? 0 : (level > 63) ? 63 : level;
    endfunction

    int result;
    int levels[] = '{-1, 0, 1, 2, 21, 31, 32, 33, 42, 62, 63, 100};
    int steps[]  = '{2, 3, 20};

    initial begin
        threshold = 0;
        #20 rst_n = 1'b1;

        // preset load
        @(negedge clk);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        check(tail == 6'd13 && !busy && !done, "load takes the preset tail");

        foreach (steps[s]) begin
            foreach (levels[l]) begin
                trim(levels[l], steps[s], result);
                check(result == expected_code(levels[l]) && done,
                      $sformatf("step %0d threshold %0d ends at %0d (got %0d)",
                                steps[s], levels[l], expected_code(levels[l]), result));
                check(clocks == 6 * steps[s],
                      $sformatf("step %0d threshold %0d takes 6 trials of %0d clocks (%0d clocks)",
                                steps[s], levels[l], steps[s], clocks));
                check(trial_codes[0] == 32,
                      $sformatf("step %0d threshold %0d first trial is code 32", steps[s], levels[l]));
            end
        end

        // trial sequence for one threshold
        trim(42, 2, result);
        check(trial_codes.size() >= 6 && trial_codes[0] == 32 && trial_codes[1] == 48 &&
              trial_codes[2] == 40 && trial_codes[3] == 44 && trial_codes[4] == 42 &&
              trial_codes[5] == 43,
              "threshold 42 tries 32 48 40 44 42 43");

        // step below 2 still samples the trial code
        trim(21, 1, result);
        check(result == 21 && clocks == 12, "step 1 runs as step 2");

        // result held
        repeat (10) @(negedge clk);
        threshold = 0;
        repeat (10) @(negedge clk);
        check(tail == 6'd21 && done && !busy, "code and done held after the trim");

        finish_checks();
    end

endmodule
