// ----------------------------------------------------------------------------
// tb_pll_ctrl.sv
// Control logic sequence, gear shift and loss of lock
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_pll_ctrl;

    `include "check.svh"

    // ------------------------------------------------------------------------
    // Device and registers
    // ------------------------------------------------------------------------
    // Reset values of this testbench's device. Each case writes its own
    // register values over APB and restarts the sequencer.
    localparam logic [4:0] RESET_COARSE = 5'd21;
    localparam logic [5:0] RESET_FINE   = 6'd5;
    localparam logic [3:0] RESET_SUB    = 4'd9;
    localparam logic [5:0] RESET_TAIL   = 6'd13;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec = 1'b0;
    logic        dec_d = 1'b0;
    logic [7:0]  state = '0;
    logic        amp_hi = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    logic        manual = 1'b1;
    logic        start_gear = 1'b0;
    logic        trim_enable = 1'b0;
    logic        lol_search = 1'b1;
    logic [4:0]  preset_coarse = RESET_COARSE;
    logic [5:0]  preset_fine = RESET_FINE;
    logic [3:0]  preset_sub = RESET_SUB;
    logic [5:0]  preset_tail = RESET_TAIL;
    logic [7:0]  start_wait  = 8'd0;
    logic [2:0]  amp_target = 3'd5;
    logic [7:0]  trim_step = 8'd2;
    logic [7:0]  count_len = 8'd16;
    logic [7:0]  count_gap = 8'd2;
    logic [8:0]  win_len = 9'd16;
    logic [7:0]  ki_acq = 8'd8;
    logic [7:0]  ki_trk = 8'd1;
    logic [7:0]  shift_preload = 8'd38;
    logic [9:0]  sum_limit = 10'd4;
    logic [5:0]  run_limit = 6'd10;
    logic [7:0]  span_acq = 8'd3;
    logic [7:0]  span_trk = 8'd1;
    logic [9:0]  lol_limit = 10'd8;
    // the reset limit of 12 windows scaled by 128 over this win_len
    logic [7:0]  acq_limit = 8'd96;

    logic [4:0]  coarse;
    logic [31:0] fine;
    logic [3:0]  sub;
    logic [5:0]  tail;
    logic [3:0]  prop_en;
    logic [2:0]  target;
    logic        div_rst;
    logic        locked;
    logic        tracking;
    logic        trim_done;
    logic        lol;
    logic        slip;

    pll_ctrl #(
        .TRIM_ENABLE   (1'b0),
        .PRESET_COARSE (RESET_COARSE),
        .PRESET_FINE   (RESET_FINE),
        .PRESET_SUB    (RESET_SUB),
        .PRESET_TAIL   (RESET_TAIL),
        .START_WAIT    (8'd0),
        .AMP_TARGET    (3'd5),
        .TRIM_STEP     (8'd2),
        .WIN_LEN       (9'd16),
        .SUM_LIMIT     (10'd4),
        .LOL_LIMIT     (10'd8),
        .ACQ_LIMIT     (8'd96)
    ) dut (.*);

    `include "apb.svh"

    always #6.4 clk = ~clk;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // HEALTHY is a ++-- limit cycle with the state sample dithering n, n+1, n.
    // During a band search its state gains half a step a clock for each
    // band above 16, so the search finds band 16 and a live DCO is seen.
    // OFFSET keeps the same decisions while the state advances one step every
    // four clocks, as a loop beating against a held frequency offset does.
    typedef enum {HEALTHY, OFFSET, RISING, FALLING} pattern_t;

    pattern_t pattern = HEALTHY;
    int       tick = 0;
    int       jump = 0;
    int       threshold = 37;
    real      drift = 0.0;

    always @(negedge clk) begin
        tick++;
        case (pattern)
            HEALTHY: begin
                dec_d = tick % 2;
                dec   = tick % 2;
                if (dut.search_busy)
                    drift += 0.5 * (int'(coarse) - 16);
                state = johnson(5 + (tick % 3 == 1) + jump + $rtoi($floor(drift)));
            end
            OFFSET: begin
                dec_d = tick % 2;
                dec   = tick % 2;
                state = johnson(5 + tick / 4 + $rtoi($floor(drift)));
            end
            RISING: begin
                dec_d = 1'b1;
                dec   = 1'b1;
                state = johnson(5 + (tick % 3 == 1) + $rtoi($floor(drift)));
            end
            FALLING: begin
                dec_d = 1'b0;
                dec   = 1'b0;
                state = johnson(5 + (tick % 3 == 1) + $rtoi($floor(drift)));
            end
        endcase
    end

    always @(posedge clk)
        amp_hi <= (int'(tail) > threshold);

    // ------------------------------------------------------------------------
    // Integral monitor
    // ------------------------------------------------------------------------
    // Predicts each accumulator update from the registered decisions, the
    // gear and the register values, and counts preload additions and
    // removals. At the shift the accumulator takes the last window's mean.
    int clock_count;
    int mismatches;
    int adds;
    int removes;
    int slips;
    int add_clock;

    always @(posedge clk) begin
        int previous;
        int expected;
        int gain;
        bit was_tracking;
        bit was_run;
        bit was_load;
        bit add;
        bit remove;
        bit older;
        bit newer;
        int mean;

        previous     = dut.integral.accumulator;
        was_tracking = tracking;
        was_run      = dut.integral.run;
        was_load     = dut.integral.load;
        add          = dut.integral.preload_add;
        remove       = dut.integral.preload_remove;
        older        = dut.dec_d_q;
        newer        = dut.dec_q;
        mean         = dut.integral.window_mean;
        clock_count++;
        #1;
        slips += slip;
        if (was_run && !was_load) begin
            gain     = was_tracking ? ki_trk : ki_acq;
            expected = previous + ((older && newer) ? 2 * gain : (!older && !newer) ? -2 * gain : 0);
            if (add) begin
                expected  = mean + shift_preload;
                adds++;
                add_clock = clock_count;
            end
            if (remove) begin
                expected -= shift_preload;
                removes++;
            end
            expected = (expected < 0) ? 0 : (expected > 8447) ? 8447 : expected;
            if (dut.integral.accumulator != expected)
                mismatches++;
        end
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    int release_clock;

    // Reset, the case's registers over APB, then a sequencer restart.
    task automatic restart_device();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        check(coarse == RESET_COARSE && tail == RESET_TAIL && sub == RESET_SUB && fine == thermometer(RESET_FINE),
              "code lines show the reset presets in reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        apb_write(REG_PRESET, {2'd0, preset_tail, 4'd0, preset_sub, 2'd0, preset_fine, 3'd0, preset_coarse});
        apb_write(REG_TRIM,   {13'd0, amp_target, trim_step, start_wait});
        apb_write(REG_SEARCH, {16'd0, count_gap, count_len});
        apb_write(REG_GAIN,   {8'd0, shift_preload, ki_trk, ki_acq});
        apb_write(REG_WINDOW, {acq_limit, 2'd0, run_limit, 7'd0, win_len});
        apb_write(REG_LIMIT,  {6'd0, lol_limit, 6'd0, sum_limit});
        apb_write(REG_SPAN,   {16'd0, span_trk, span_acq});
        apb_write(REG_CTRL,   {27'd0, lol_search, 1'b0, trim_enable, start_gear, manual});
        apb_write(REG_STATUS, 32'h0000_0004);
        drift = 0.0;
        apb_write(REG_CTRL,   {23'd0, 1'b1, 3'd0, lol_search, 1'b0, trim_enable, start_gear, manual});
        mismatches = 0;
        adds       = 0;
        removes    = 0;
        slips      = 0;
        release_clock = clock_count;
    endtask

    // clocks from the restart until the condition holds, -1 if never
    task automatic wait_for(input string what, input int limit, output int clocks);
        clocks = -1;
        for (int k = 0; k < limit; k++) begin
            @(posedge clk);
            #2;
            if ((what == "load"      && !dut.load && coarse == preset_coarse) ||
                (what == "trim_done" && trim_done) ||
                (what == "run"       && !div_rst) ||
                (what == "integrate" && dut.integrate) ||
                (what == "detect"    && dut.detect) ||
                (what == "tracking"  && tracking) ||
                (what == "locked"    && locked) ||
                (what == "lol"       && lol) ||
                (what == "search"    && dut.search_busy) ||
                (what == "searched"  && dut.sequencer.phase != 3'd3 && !dut.search_busy) ||
                (what == "halt"      && dut.sequencer.phase == 3'd6) ||
                (what == "reload"    && dut.sequencer.phase == 3'd0)) begin
                clocks = clock_count - release_clock;
                break;
            end
        end
    endtask

    int clocks;
    int load_clock;
    int run_clock;
    int fine_count;
    int search_clock;
    int trim_clock;
    int shift_clock;
    bit ever_locked;
    logic [31:0] status;

    // locked seen high since the flag was last cleared
    always @(posedge clk)
        if (locked)
            ever_locked = 1'b1;

    function automatic bit status_timeout();
        status_timeout = dut.acq_timeout;
    endfunction

    function automatic int count_ones(input logic [31:0] value);
        count_ones = $countones(value);
    endfunction

    initial begin
        clock_count = 0;

        // --------------------------------------------------------------------
        // Trim, then run in acquisition
        // --------------------------------------------------------------------
        trim_enable = 1'b1;
        pattern     = RISING;
        restart_device();
        wait_for("load", 20, load_clock);
        $display("INFO presets load %0d clocks after the restart", load_clock);
        check(load_clock > 0 && fine == thermometer(5) && sub == 4'd9,
              "presets reach coarse, fine and sub");
        check(div_rst && prop_en == 4'b0000 && target == 3'd5,
              "trim holds div_rst and parks the prop units");
        wait_for("trim_done", 200, clocks);
        $display("INFO trim done %0d clocks after the restart", clocks);
        check(clocks == load_clock + 6 * 2, "trim takes 6 steps of trim_step clocks");
        check(tail == 6'd37, $sformatf("trim ends at the comparator threshold 37 (%0d)", tail));
        check(fine == thermometer(5) && sub == 4'd9 && !dut.detect,
              "loop frozen during trim");
        wait_for("run", 20, run_clock);
        $display("INFO div_rst released %0d clocks after the restart", run_clock);
        check(run_clock == clocks + 1, "div_rst falls the clock after trim_done");
        check(prop_en == 4'b1111 && !tracking, "acquisition gear enables four prop units");
        wait_for("integrate", 20, clocks);
        $display("INFO integral runs %0d clocks after the restart", clocks);
        check(clocks == run_clock + 2, "integral starts two clocks after the divider release, past the stale decisions in the decision flops");
        wait_for("detect", 20, clocks);
        $display("INFO lock detector runs %0d clocks after the restart", clocks);
        repeat (40) @(negedge clk);
        check(count_ones(fine) > 5, "fine code rises with dec held at 1");
        check(mismatches == 0, $sformatf("integral follows K x (d_old + d_new) with ki_acq (%0d mismatches)", mismatches));

        // --------------------------------------------------------------------
        // Preset start without trim
        // --------------------------------------------------------------------
        trim_enable = 1'b0;
        pattern     = HEALTHY;
        restart_device();
        wait_for("load", 20, load_clock);
        check(tail == 6'd13 && !trim_done, "without trim the tail takes its preset");
        wait_for("run", 20, clocks);
        $display("INFO without trim div_rst released %0d clocks after the restart", clocks);
        check(clocks == load_clock + 1, "div_rst falls the clock after the presets load");

        // --------------------------------------------------------------------
        // Start wait holds the presets and the dividers
        // --------------------------------------------------------------------
        start_wait = 8'd6;
        restart_device();
        wait_for("load", 20, load_clock);
        check(tail == 6'd13 && div_rst && prop_en == 4'b0000, "start wait holds the preset tail and div_rst");
        wait_for("run", 40, clocks);
        $display("INFO with start_wait 6 div_rst released %0d clocks after the restart", clocks);
        check(clocks == load_clock + 6, "div_rst falls start_wait clocks after the load");
        start_wait = 8'd0;
        restart_device();
        wait_for("load", 20, load_clock);
        wait_for("run", 20, clocks);

        // --------------------------------------------------------------------
        // Lock in acquisition, shift, lock in tracking
        // --------------------------------------------------------------------
        wait_for("tracking", 200, clocks);
        $display("INFO shift to tracking %0d clocks after the restart", clocks);
        check(clocks > 0 && prop_en == 4'b0001, "two passing windows shift to tracking with one prop unit");
        check(adds == 1 && removes == 0, $sformatf("preload added once at the shift (%0d)", adds));
        wait_for("locked", 200, clocks);
        $display("INFO locked %0d clocks after the restart", clocks);
        check(clocks > 0 && locked && tracking, "two passing tracking windows set locked");
        repeat (100) @(negedge clk);
        check(locked && !lol && slips == 0 && adds == 1, "healthy limit cycle stays locked with no slip");
        check(mismatches == 0, $sformatf("integral steps follow the gear's K (%0d mismatches)", mismatches));

        // --------------------------------------------------------------------
        // Loss of lock on a slip
        // --------------------------------------------------------------------
        @(negedge clk);
        jump = 4;
        @(negedge clk);
        jump = 0;
        wait_for("lol", 10, clocks);
        check(clocks > 0 && !locked && lol && !tracking && prop_en == 4'b1111,
              "slip after lock drops locked, flags lol and returns to acquisition");
        check(slips >= 1 && removes == 1, "preload taken back out at the loss");
        wait_for("locked", 300, clocks);
        check(clocks > 0 && lol && adds == 2, "locks again through a second shift, lol stays flagged");
        check(mismatches == 0, $sformatf("integral consistent through the loss (%0d mismatches)", mismatches));

        // --------------------------------------------------------------------
        // Loss of lock on the window sum
        // --------------------------------------------------------------------
        restart_device();
        wait_for("locked", 300, clocks);
        pattern = RISING;
        wait_for("lol", 40, clocks);
        check(clocks > 0 && lol && !locked && !tracking, "window sum over lol_limit is loss of lock");
        check(slips == 0, "sum loss without a slip");
        pattern = HEALTHY;

        // --------------------------------------------------------------------
        // Held frequency offset
        // --------------------------------------------------------------------
        pattern = OFFSET;
        restart_device();
        wait_for("tracking", 40 * 16, clocks);
        check(clocks < 0 && !locked, "held frequency offset never locks");
        check(!status_timeout(), "40 windows stay within the scaled acquisition limit of 96");
        check(slips >= 30, $sformatf("held frequency offset slips (%0d)", slips));
        pattern = HEALTHY;

        // --------------------------------------------------------------------
        // Start in the tracking gear
        // --------------------------------------------------------------------
        start_gear = 1'b1;
        restart_device();
        wait_for("run", 20, clocks);
        check(tracking && prop_en == 4'b0001, "tracking start enables one prop unit");
        wait_for("locked", 200, clocks);
        $display("INFO tracking start locked %0d clocks after the restart", clocks);
        check(clocks > 0 && adds == 0, "tracking start locks with no preload");
        check(mismatches == 0, $sformatf("tracking start integral uses ki_trk (%0d mismatches)", mismatches));
        start_gear = 1'b0;

        // --------------------------------------------------------------------
        // Integral reaches the top of the range
        // --------------------------------------------------------------------
        preset_fine = 6'd31;
        preset_sub  = 4'd0;
        pattern     = RISING;
        restart_device();
        repeat (60) @(negedge clk);
        check(fine == 32'hffff_ffff && sub == 4'd15, "integral saturates at fine 32 sub 15");
        pattern = FALLING;
        repeat (600) @(negedge clk);
        check(fine == 32'h0 && sub == 4'd0, "integral saturates at fine 0 sub 0");
        check(mismatches == 0, "integral consistent through saturation");

        // --------------------------------------------------------------------
        // Slip between the shift and lock
        // --------------------------------------------------------------------
        preset_fine = 6'd5;
        preset_sub  = 4'd9;
        pattern     = HEALTHY;
        restart_device();
        wait_for("tracking", 200, shift_clock);
        ever_locked = 1'b0;
        check(shift_clock > 0 && !locked, "shift to tracking before lock is declared");
        @(negedge clk);
        jump = 4;
        @(negedge clk);
        jump = 0;
        wait_for("lol", 10, clocks);
        check(clocks > 0 && lol && !tracking && !ever_locked && prop_en == 4'b1111,
              $sformatf("slip in tracking before lock is loss of lock (%0d clocks after the shift)", clocks - shift_clock));
        check(removes == 1, "preload taken out at the loss before lock");

        // lol is sticky and cleared by writing 1
        wait_for("locked", 300, clocks);
        apb_read(REG_STATUS, status);
        check(status[2] && status[0] && status[1], $sformatf("STATUS shows lol, tracking and locked after relock (%08h)", status));
        apb_write(REG_STATUS, 32'h0000_0003);
        check(lol, "writing 0 to the lol bit leaves it set");
        apb_write(REG_STATUS, 32'h0000_0004);
        @(negedge clk);
        check(!lol && locked, "writing 1 to the lol bit clears it");

        // --------------------------------------------------------------------
        // Window sum between the shift and lock
        // --------------------------------------------------------------------
        restart_device();
        wait_for("tracking", 200, shift_clock);
        ever_locked = 1'b0;
        pattern = RISING;
        wait_for("lol", 40, clocks);
        check(clocks > 0 && lol && !tracking && !ever_locked && slips == 0,
              "window sum over lol_limit in tracking before lock is loss of lock");
        pattern = HEALTHY;

        // --------------------------------------------------------------------
        // Automatic start: trim, band search, restart, acquisition
        // --------------------------------------------------------------------
        manual      = 1'b0;
        trim_enable = 1'b1;
        start_wait  = 8'd4;
        restart_device();
        wait_for("trim_done", 200, trim_clock);
        check(trim_clock > 0 && div_rst, "trim runs with the dividers held");
        repeat (2) @(negedge clk);
        check(!div_rst && prop_en == 4'b0000 && dut.sequencer.phase == 3'd3,
              "dividers released for the band search, prop units parked");
        wait_for("search", 20, search_clock);
        $display("INFO band search starts %0d clocks after trim done", search_clock - trim_clock);
        check(search_clock == trim_clock + 5, "band search starts four clocks after the divider release");
        fine_count = 0;
        run_clock  = 0;
        while (dut.search_busy) begin
            @(negedge clk);
            fine_count++;
            if (div_rst || prop_en != 4'b0000 || dut.integrate || dut.detect)
                run_clock = -1;
        end
        check(fine_count == 5 * (4 + 2) + 5 * (16 + 2) + 1,
              $sformatf("five coarse windows of count_len / 4 and five of count_len, each with count_gap (%0d falling edges)", fine_count));
        check(run_clock != -1, "loop frozen and dividers running through the search");
        check(sub == 4'd8 && !dut.no_band, "search ends with sub at mid-code and a band");
        @(negedge clk);
        check(div_rst && dut.sequencer.phase == 3'd4, "dividers restarted after the search");
        repeat (2) @(negedge clk);
        check(!div_rst && prop_en == 4'b1111 && !tracking, "acquisition after a two-clock divider restart");
        wait_for("locked", 300, clocks);
        check(clocks > 0 && adds == 1, "automatic start locks through the shift");
        check(mismatches == 0, $sformatf("integral consistent through the automatic start (%0d mismatches)", mismatches));

        // loss of lock returns through the band search
        @(negedge clk);
        jump = 4;
        @(negedge clk);
        jump = 0;
        wait_for("lol", 10, clocks);
        @(negedge clk);
        check(lol && !tracking && !locked && prop_en == 4'b0000 && !div_rst,
              "loss of lock parks the prop units and keeps the dividers running");
        wait_for("search", 20, clocks);
        check(clocks > 0 && removes == 0, "loss of lock reruns the band search, no preload removal");
        wait_for("locked", 600, clocks);
        check(clocks > 0 && lol && adds == 2, "locks again after the second search");

        // with lol_search cleared it returns to acquisition
        lol_search = 1'b0;
        restart_device();
        wait_for("locked", 600, clocks);
        @(negedge clk);
        jump = 4;
        @(negedge clk);
        jump = 0;
        wait_for("lol", 10, clocks);
        @(negedge clk);
        check(lol && prop_en == 4'b1111 && dut.sequencer.phase == 3'd5 && removes == 1,
              "lol_search 0 returns to acquisition with the preload taken out");
        lol_search = 1'b1;

        // --------------------------------------------------------------------
        // No band
        // --------------------------------------------------------------------
        // The state gains one step in four clocks, every band reads fast.
        trim_enable = 1'b0;
        pattern     = OFFSET;
        restart_device();
        wait_for("halt", 400, clocks);
        check(clocks > 0, "search that finds no band halts the sequencer");
        repeat (200) @(negedge clk);
        apb_read(REG_STATUS, status);
        check(status[3] && !status[0] && !status[1], $sformatf("STATUS shows no band found (%08h)", status));
        check(coarse == 5'd16 && fine == thermometer(16) && sub == 4'd8 && prop_en == 4'b0000 && !tracking,
              "no band leaves the codes at mid-scale and the loop parked");
        pattern = HEALTHY;
        restart_device();
        wait_for("locked", 600, clocks);
        apb_read(REG_STATUS, status);
        check(clocks > 0 && !status[3], "restart clears no band and locks");
        manual     = 1'b1;
        start_wait = 8'd0;

        // --------------------------------------------------------------------
        // Acquisition limit
        // --------------------------------------------------------------------
        // Windows that end without a shift are counted in the acquisition
        // gear; the acq_limit-th sets acq_timeout and restarts from LOAD.
        pattern   = OFFSET;
        acq_limit = 8'd4;
        restart_device();
        wait_for("detect", 20, run_clock);
        wait_for("reload", 200, clocks);
        $display("INFO acquisition limit 4: restart %0d clocks after the lock detector starts", clocks - run_clock);
        // one clock more for the registered window flag
        check(clocks - run_clock == 4 * 16 + 1, "acquisition limit 4 restarts at the end of the fourth window");
        @(negedge clk);
        check(div_rst && prop_en == 4'b0000 && !tracking && !locked && dut.acq_timeout,
              "the restart holds the dividers, parks the prop units and sets acq_timeout");
        wait_for("run", 20, clocks);
        check(clocks > 0 && prop_en == 4'b1111, "the preset start repeats in acquisition");
        wait_for("reload", 200, clocks);
        apb_read(REG_STATUS, status);
        check(clocks > 0 && status[11], $sformatf("limit fires again, STATUS shows acq_timeout (%08h)", status));
        apb_write(REG_STATUS, 32'h0000_0004);
        apb_read(REG_STATUS, status);
        check(status[11], "writing 0 to the acq_timeout bit leaves it set");
        apb_write(REG_STATUS, 32'h0000_0800);
        apb_read(REG_STATUS, status);
        check(!status[11], "writing 1 to the acq_timeout bit clears it");

        // a shift on the limit's own window is no timeout
        pattern   = HEALTHY;
        acq_limit = 8'd2;
        restart_device();
        wait_for("tracking", 200, clocks);
        wait_for("locked", 200, clocks);
        check(clocks > 0 && !dut.acq_timeout, "a shift at the second window beats acquisition limit 2");

        // automatic start: the restart reruns trim and band search, and a
        // band search that then finds no band halts with both bits set
        manual      = 1'b0;
        trim_enable = 1'b1;
        acq_limit   = 8'd3;
        restart_device();
        wait_for("detect", 400, clocks);
        pattern = OFFSET;
        wait_for("reload", 200, clocks);
        check(clocks > 0 && dut.acq_timeout && !lol, "automatic start: acquisition limit restarts from LOAD");
        wait_for("trim_done", 200, clocks);
        check(clocks > 0, "the restart trims again");
        wait_for("halt", 600, clocks);
        apb_read(REG_STATUS, status);
        check(clocks > 0 && status[3] && status[11] && !status[7],
              $sformatf("second search finds no band, STATUS shows no_band and acq_timeout (%08h)", status));
        pattern     = HEALTHY;
        manual      = 1'b1;
        trim_enable = 1'b0;
        acq_limit   = 8'd96;
        apb_write(REG_STATUS, 32'h0000_0800);

        finish_checks();
    end

endmodule
