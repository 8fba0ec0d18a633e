// ----------------------------------------------------------------------------
// tb_lock_detect.sv
// Lock detector windows, slips and loss of lock
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_lock_detect;

    `include "check.svh"

    localparam int WINDOW = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       restart = 1'b0;
    logic       dec = 1'b0;
    logic       dec_d = 1'b0;
    logic [9:0] code = 10'd200;
    logic [13:0] level = 14'd3200;
    logic [7:0] state = '0;
    logic [8:0] win_len = 9'(WINDOW);
    logic [9:0] sum_limit = 10'd4;
    logic [5:0] run_limit = 6'd10;
    logic [7:0] span_limit = 8'd1;
    logic [9:0] lol_limit = 10'd8;
    logic       window_end;
    logic       window_pass;
    logic [13:0] window_mean;
    logic       lock_event;
    logic       sum_loss;
    logic       slip;

    lock_detect dut (.*);

    always #6.4 clk = ~clk;

    // ------------------------------------------------------------------------
    // Event counters
    // ------------------------------------------------------------------------
    int windows;
    int passes;
    int locks;
    int slips;
    int losses;

    always @(posedge clk) begin
        #1;
        windows += window_end;
        passes  += window_pass;
        locks   += lock_event;
        slips   += slip;
        losses  += sum_loss;
    end

    task automatic clear_counts();
        windows = 0;
        passes  = 0;
        locks   = 0;
        slips   = 0;
        losses  = 0;
    endtask

    task automatic begin_windows();
        @(negedge clk);
        restart = 1'b1;
        enable  = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        clear_counts();
    endtask

    // one control clock: older and newer decision, integer code, state index;
    // the accumulator below the integer code carries `fraction`
    int fraction = 0;

    task automatic cycle(input bit older, input bit newer, input int integer_code, input int index);
        dec_d = older;
        dec   = newer;
        code  = 10'(integer_code);
        level = 14'(integer_code * 16 + fraction);
        state = johnson(index);
        @(negedge clk);
    endtask

    task automatic steady(input int clocks, input int index);
        for (int k = 0; k < clocks; k++)
            cycle(k % 2 == 0, k % 2 == 0, 200 + (k % 2), index);
    endtask

    // ++-- limit cycle, code dithering by one, sample on a state boundary
    task automatic healthy(input int clocks, input int base);
        for (int k = 0; k < clocks; k++)
            cycle(k % 2 == 0, k % 2 == 0, 200 + (k % 2), base + (k % 3 == 1));
    endtask

    // The transistor loop's acquisition limit cycle: both decisions agree on
    // every clock, so the code moves one sub LSB a clock, in a 10-clock
    // pattern. A 16-clock window sums twice the code change over six clocks.
    localparam bit [9:0] ACQUISITION_PATTERN = 10'b10_1011_0100;

    task automatic acquisition_cycle(input int clocks, input int base);
        int level_now;
        level_now = 200;
        for (int k = 0; k < clocks; k++) begin
            bit up;
            up = ACQUISITION_PATTERN[k % 10];
            level_now += up ? 1 : -1;
            cycle(up, up, level_now, base + (k % 3 == 1));
        end
    endtask

    // the same dither with the window's first sample on the upper state
    task automatic healthy_upper(input int clocks, input int base);
        for (int k = 0; k < clocks; k++)
            cycle(k % 2 == 0, k % 2 == 0, 200 + (k % 2), base + 1 - (k % 3 == 1));
    endtask

    initial begin
        clear_counts();
        #20 rst_n = 1'b1;

        // healthy limit cycle
        begin_windows();
        healthy(4 * WINDOW, 5);
        check(windows == 4, $sformatf("four windows counted (%0d)", windows));
        check(passes == 4 && slips == 0, $sformatf("healthy cycle passes every window with no slip (%0d passes, %0d slips)", passes, slips));
        check(locks == 3, $sformatf("lock event from the second window on (%0d)", locks));

        // acquisition limit cycle: span 2, window sums 0, -4, +4, -4, +4
        span_limit = 8'd3;
        begin_windows();
        acquisition_cycle(10 * WINDOW, 5);
        check(windows == 10 && slips == 0, "acquisition limit cycle counts ten windows with no slip");
        check(passes == 10 && locks == 9, $sformatf("acquisition limit cycle locks with sum_limit 4 and span 3 (%0d passes, %0d locks)", passes, locks));
        sum_limit = 10'd2;
        begin_windows();
        acquisition_cycle(10 * WINDOW, 5);
        check(passes == 2 && locks == 0, $sformatf("sum_limit 2 never passes two of its windows in a row (%0d passes, %0d locks)", passes, locks));
        sum_limit = 10'd4;
        span_limit = 8'd1;
        begin_windows();
        acquisition_cycle(3 * WINDOW, 5);
        check(passes == 0, "span of two fails the tracking span of one");
        span_limit = 8'd3;

        // window mean of the accumulator
        begin_windows();
        fraction = 4;
        for (int k = 0; k < WINDOW; k++)
            cycle(k % 2 == 0, k % 2 == 0, 200 + (k % 4 == 3 ? 2 : 0), 4);
        @(posedge clk);
        #1;
        check(window_mean == 14'(200 * 16 + 4 + 8), $sformatf("window mean of the accumulator (%0d)", window_mean));
        win_len = 9'd20;
        begin_windows();
        for (int k = 0; k < 20; k++)
            cycle(k % 2 == 0, k % 2 == 0, (k < 4) ? 300 : 210, 4);
        @(posedge clk);
        #1;
        check(window_mean == 14'(210 * 16 + 4), $sformatf("mean over the last 16 clocks of a 20-clock window (%0d)", window_mean));
        win_len = 9'(WINDOW);
        fraction = 0;
        span_limit = 8'd1;

        // state wrapping through 15 to 0 on the boundary
        begin_windows();
        healthy(3 * WINDOW, 15);
        check(passes == 3 && slips == 0, "dither across the 15 to 0 wrap is no slip");

        // first sample on the upper state, later ones a state below
        begin_windows();
        healthy_upper(3 * WINDOW, 9);
        check(passes == 3 && slips == 0, "deviation of minus one from the first sample is no slip");
        begin_windows();
        healthy_upper(3 * WINDOW, 15);
        check(passes == 3 && slips == 0, "deviation of minus one across the 0 to 15 wrap is no slip");

        // deviation of two across the wrap
        begin_windows();
        steady(5, 15);
        cycle(1'b1, 1'b1, 200, 1);
        check(slips == 1, "deviation of two across the 15 to 0 wrap is a slip");
        begin_windows();
        steady(5, 0);
        cycle(1'b1, 1'b1, 200, 14);
        check(slips == 1, "deviation of minus two across the 0 to 15 wrap is a slip");

        // deviation of two from the window's first sample
        begin_windows();
        steady(WINDOW + 1, 7);
        healthy(4, 7);
        cycle(1'b1, 1'b1, 200, 9);
        check(slips == 1, "deviation of two is a slip");
        healthy(WINDOW - 6, 7);
        check(passes == 1, $sformatf("window with the slip fails (%0d of 2 pass)", passes));
        check(locks == 0, "no lock across the slip");

        // deviation of two backwards
        begin_windows();
        steady(5, 7);
        cycle(1'b1, 1'b1, 200, 5);
        check(slips == 1, "deviation of minus two is a slip");

        // word outside the Johnson code
        begin_windows();
        steady(5, 7);
        dec_d = 1'b1;
        dec   = 1'b1;
        state = 8'b0000_0101;
        @(negedge clk);
        check(slips == 1, "invalid state word is a slip");

        // held frequency offset, one state every four clocks
        begin_windows();
        for (int k = 0; k < 20 * WINDOW; k++)
            cycle(k % 2 == 0, k % 2 == 0, 200 + (k % 2), 3 + k / 4);
        check(locks == 0 && passes == 0, $sformatf("held offset never locks (%0d passes)", passes));
        check(slips >= 20, $sformatf("held offset slips in every window (%0d)", slips));

        // run limit, exactly ten equal decisions pass
        sum_limit  = 10'd100;
        span_limit = 8'd100;
        begin_windows();
        for (int k = 0; k < WINDOW; k++)
            cycle((k / 5) % 2 == 0, (k / 5) % 2 == 0, 200, 4);
        check(passes == 1, "runs of ten pass with run_limit 10");

        // run of eleven fails
        begin_windows();
        cycle(1'b0, 1'b1, 200, 4);
        for (int k = 0; k < 5; k++)
            cycle(1'b1, 1'b1, 200, 4);
        for (int k = 0; k < WINDOW - 6; k++)
            cycle(k % 2 == 0, k % 2 == 0, 200, 4);
        check(windows == 1 && passes == 0, "run of eleven fails the window");

        // run spanning a window boundary
        begin_windows();
        for (int k = 0; k < WINDOW - 3; k++)
            cycle(k % 2 == 0, k % 2 == 0, 200, 4);
        for (int k = 0; k < 6; k++)
            cycle(1'b0, 1'b0, 200, 4);
        for (int k = 0; k < WINDOW - 3; k++)
            cycle(k % 2 == 0, k % 2 == 0, 200, 4);
        check(windows == 2 && passes == 1, "run across the window boundary fails the second window");
        sum_limit  = 10'd4;
        span_limit = 8'd1;

        // window sum of +4 at and over the limit
        begin_windows();
        for (int k = 0; k < WINDOW; k++)
            cycle(k % 2 == 0 || k < 2, k % 2 == 0 || k < 2, 200, 4);
        check(passes == 1, "sum equal to sum_limit passes");
        sum_limit = 10'd3;
        begin_windows();
        for (int k = 0; k < WINDOW; k++)
            cycle(k % 2 == 0 || k < 2, k % 2 == 0 || k < 2, 200, 4);
        check(windows == 1 && passes == 0, "sum over sum_limit fails");
        check(losses == 0, "sum within lol_limit is no loss");
        sum_limit = 10'd4;

        // loss of lock on a window sum of +8 and +-12
        begin_windows();
        for (int k = 0; k < WINDOW; k++)
            cycle(k % 2 == 0 || k < 5, k % 2 == 0 || k < 5, 200, 4);
        check(windows == 1 && losses == 0, "sum equal to lol_limit is no loss");
        begin_windows();
        for (int k = 0; k < WINDOW; k++)
            cycle(k % 2 == 0 || k < 6, k % 2 == 0 || k < 6, 200, 4);
        check(losses == 1, "sum over lol_limit flags loss");
        begin_windows();
        for (int k = 0; k < WINDOW; k++)
            cycle(!(k % 2 == 0 || k < 6), !(k % 2 == 0 || k < 6), 200, 4);
        check(losses == 1, "negative sum over lol_limit flags loss");

        // integral span
        begin_windows();
        for (int k = 0; k < WINDOW; k++)
            cycle(k % 2 == 0, k % 2 == 0, 200 + (k % 2), 4);
        check(passes == 1, "span of one passes");
        begin_windows();
        for (int k = 0; k < WINDOW; k++)
            cycle(k % 2 == 0, k % 2 == 0, (k == 9) ? 202 : 200 + (k % 2), 4);
        check(windows == 1 && passes == 0, "span of two fails with span_limit 1");
        span_limit = 8'd3;
        begin_windows();
        for (int k = 0; k < WINDOW; k++)
            cycle(k % 2 == 0, k % 2 == 0, (k == 9) ? 197 : 200, 4);
        check(passes == 1, "span of three passes with span_limit 3");
        span_limit = 8'd1;

        // restart clears the pass history
        begin_windows();
        healthy(WINDOW, 5);
        @(negedge clk);
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        healthy(WINDOW, 5);
        check(locks == 0 && passes == 2, "restart needs two new windows");

        // disabled detector is silent
        @(negedge clk);
        enable = 1'b0;
        clear_counts();
        for (int k = 0; k < 3 * WINDOW; k++)
            cycle(1'b1, 1'b1, 200 + k, k);
        check(windows == 0 && slips == 0 && locks == 0, "disabled detector reports nothing");

        finish_checks();
    end

endmodule
