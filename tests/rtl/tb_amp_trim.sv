// ----------------------------------------------------------------------------
// tb_amp_trim.sv
// Tail trim and knee selection against comparator models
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
    // Comparator models
    // ------------------------------------------------------------------------
    // Both decide at each rising edge on the code and level present before
    // the edge and hold until the next, as the clocked peak detector does.
    // The threshold model is high above a fixed code. The plateau model has
    // swing rising by slope mV a code up to the knee code and by upper mV a
    // code above it, less offset mV, against the level 450 + 100 x target mV.
    bit  plateau = 1'b0;
    int  threshold;
    real slope;
    real upper;
    int  knee;
    real offset = 0.0;

    function automatic real swing_mv(input int code);
        if (code <= knee)
            swing_mv = slope * code - offset;
        else
            swing_mv = slope * knee + upper * (code - knee) - offset;
    endfunction

    always @(posedge clk)
        if (plateau)
            amp_hi <= swing_mv(int'(tail)) > 450.0 + 100.0 * int'(target);
        else
            amp_hi <= (int'(tail) > threshold);

    // ------------------------------------------------------------------------
    // Trim run
    // ------------------------------------------------------------------------
    int clocks;
    int trial_codes[$];
    int visited[$];
    int first_trials[$];

    task automatic trim(input int step, output int result);
        step_clocks = 8'(step);
        trial_codes.delete();
        visited.delete();
        first_trials.delete();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start  = 1'b0;
        clocks = 0;
        trial_codes.push_back(tail);
        visited.push_back(target);
        first_trials.push_back(tail);
        while (!done && clocks < 4000) begin
            @(negedge clk);
            clocks++;
            if (busy && target != visited[$]) begin
                visited.push_back(target);
                first_trials.push_back(tail);
            end
            if (busy && tail != trial_codes[$])
                trial_codes.push_back(tail);
        end
        result = tail;
    endtask

    function automatic int expected_code(input int level);
        expected_code = (level < 0) ? 0 : (level > 63) ? 63 : level;
    endfunction

    // ------------------------------------------------------------------------
    // Knee cases
    // ------------------------------------------------------------------------
    // Each expected setting and code is worked out by hand from the plateau
    // model: the trimmed code at a setting is the highest code whose swing
    // is not above the level.
    // name, then slope, upper, knee, offset, cap, step, setting, code,
    // knee_found and the highest setting searched
    string case_names[] = '{
        "equal steps, knee at 20",
        "unequal steps, knee at 22",
        "equal steps, slower clocks",
        "slope falls to 0.4 at 16",
        "knee below setting 2 enters the reference",
        "plateau below the lowest setting",
        "knee between settings 0 and 1",
        "knee above the cap",
        "knee above a cap of 4",
        "cap of 0",
        "DAC end below setting 6",
        "steps wider than the window",
        "step equal to the limit",
        "step one below the limit"
    };
    real case_slopes[]  = '{50.0, 46.0, 50.0, 50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 50.0,  20.0, 12.0, 40.0, 40.0};
    real case_uppers[]  = '{ 0.0,  0.0,  0.0, 20.0, 20.0,  0.0,  0.0, 20.0, 20.0,  0.0,  20.0, 12.0, 17.0, 18.0};
    int  case_knees[]   = '{  20,   22,   20,   16,   12,    8,   10,   63,   63,   20,    63,   63,   22,   22};
    real case_offsets[] = '{ 0.0,  0.0,  0.0,  0.0,  0.0,  0.0,  0.0,  0.0,  0.0,  0.0, 300.0,  0.0,  0.0,  0.0};
    int  case_caps[]    = '{   7,    7,    7,    7,    7,    7,    7,    7,    4,    0,     7,    7,    7,    7};
    int  case_steps[]   = '{   2,    2,    5,    2,    2,    2,    2,    2,    3,    2,     2,    2,    2,    2};
    int  want_setting[] = '{   5,    5,    5,    4,    2,    0,    0,    7,    4,    0,     5,    0,    4,    5};
    int  want_code[]    = '{  19,   20,   19,   18,   14,   63,    9,   57,   42,    9,    62,   37,   21,   25};
    bit  want_found[]   = '{   1,    1,    1,    1,    1,    1,    1,    0,    0,    0,     1,    1,    1,    1};
    int  want_highest[] = '{   6,    6,    6,    5,    3,    0,    1,    7,    4,    0,     6,    1,    5,    6};

    // codes trimmed at each setting, by hand, for the trial checks
    int equal_codes[]   = '{9, 11, 13, 15, 17, 19};
    int unequal_codes[] = '{9, 11, 14, 16, 18, 20};

    int result;
    int levels[] = '{-1, 0, 1, 2, 21, 31, 32, 33, 42, 62, 63, 100};
    int steps[]  = '{2, 3, 20};

    initial begin
        threshold = 0;
        slope     = 25.0;
        upper     = 0.0;
        knee      = 63;
        #20 rst_n = 1'b1;

        // --------------------------------------------------------------------
        // Trim at amp_target
        // --------------------------------------------------------------------
        @(negedge clk);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        check(tail == 6'd13 && !busy && !done, "load takes the preset tail");

        foreach (steps[s]) begin
            foreach (levels[l]) begin
                threshold = levels[l];
                trim(steps[s], result);
                check(result == expected_code(levels[l]) && done,
                      $sformatf("step %0d threshold %0d ends at %0d (got %0d)",
                                steps[s], levels[l], expected_code(levels[l]), result));
                check(clocks == 6 * steps[s],
                      $sformatf("step %0d threshold %0d takes 6 trials of %0d clocks (%0d clocks)",
                                steps[s], levels[l], steps[s], clocks));
                check(trial_codes[0] == 32,
                      $sformatf("step %0d threshold %0d first trial is code 32", steps[s], levels[l]));
                check(target == 3'd7 && !knee_found,
                      $sformatf("step %0d threshold %0d leaves target at amp_target", steps[s], levels[l]));
            end
        end

        // trial sequence for one threshold
        threshold = 42;
        trim(2, result);
        check(trial_codes.size() >= 6 && trial_codes[0] == 32 && trial_codes[1] == 48 &&
              trial_codes[2] == 40 && trial_codes[3] == 44 && trial_codes[4] == 42 &&
              trial_codes[5] == 43,
              "threshold 42 tries 32 48 40 44 42 43");

        // step below 2 still samples the trial code
        threshold = 21;
        trim(1, result);
        check(result == 21 && clocks == 12, "step 1 runs as step 2");

        // result held
        repeat (10) @(negedge clk);
        threshold = 0;
        repeat (10) @(negedge clk);
        check(tail == 6'd21 && done && !busy, "code and done held after the trim");

        // the plateau model without knee selection trims at amp_target alone
        plateau    = 1'b1;
        slope      = 25.0;
        upper      = 0.0;
        knee       = 40;
        amp_target = 3'd3;
        trim(2, result);
        check(result == 30 && target == 3'd3 && !knee_found && clocks == 12,
              $sformatf("plateau model at amp_target 3 trims to 30 (got %0d)", result));

        // --------------------------------------------------------------------
        // Knee selection
        // --------------------------------------------------------------------
        @(negedge clk);
        load = 1'b1;
        @(negedge clk);
        load        = 1'b0;
        knee_enable = 1'b1;
        amp_target  = 3'd6;
        @(negedge clk);
        check(target == 3'd6 && !busy && !done, "target shows amp_target before a knee selection starts");

        foreach (case_names[c]) begin
            slope      = case_slopes[c];
            upper      = case_uppers[c];
            knee       = case_knees[c];
            offset     = case_offsets[c];
            amp_target = 3'(case_caps[c]);
            trim(case_steps[c], result);
            check(done && !busy && result == want_code[c] && int'(target) == want_setting[c] &&
                  knee_found == want_found[c],
                  $sformatf("%s: setting %0d code %0d knee %0d (got %0d, %0d, %0d)", case_names[c],
                            want_setting[c], want_code[c], want_found[c], target, result, knee_found));
            check(visited.size() == want_highest[c] + 1 && visited[$] == want_highest[c],
                  $sformatf("%s: settings 0 to %0d visited in order (last %0d of %0d)", case_names[c],
                            want_highest[c], visited[$], visited.size()));
            check(clocks == case_steps[c] * (6 + 3 * want_highest[c]),
                  $sformatf("%s: one full and %0d short searches take %0d clocks (%0d)", case_names[c],
                            want_highest[c], case_steps[c] * (6 + 3 * want_highest[c]), clocks));
            foreach (visited[v])
                check(visited[v] == v,
                      $sformatf("%s: setting %0d trimmed in turn (%0d)", case_names[c], v, visited[v]));
        end

        // short searches start from the code below
        slope      = 50.0;
        upper      = 0.0;
        knee       = 20;
        offset     = 0.0;
        amp_target = 3'd7;
        trim(2, result);
        foreach (equal_codes[s])
            if (s + 1 < first_trials.size())
                check(first_trials[s + 1] == equal_codes[s] + 4,
                      $sformatf("equal steps: setting %0d first tries %0d (got %0d)",
                                s + 1, equal_codes[s] + 4, first_trials[s + 1]));

        slope = 46.0;
        knee  = 22;
        trim(2, result);
        foreach (unequal_codes[s])
            if (s + 1 < first_trials.size())
                check(first_trials[s + 1] == unequal_codes[s] + 4,
                      $sformatf("unequal steps: setting %0d first tries %0d (got %0d)",
                                s + 1, unequal_codes[s] + 4, first_trials[s + 1]));

        // result held, and a load restores the preset
        repeat (10) @(negedge clk);
        check(tail == 6'd20 && target == 3'd5 && knee_found && done, "selection held after it ends");
        @(negedge clk);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        check(tail == 6'd13 && !done, "load after a selection takes the preset tail");

        finish_checks();
    end

endmodule
