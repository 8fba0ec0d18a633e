// ----------------------------------------------------------------------------
// tb_integral.sv
// Integral path split, carry and saturation
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_integral;

    `include "check.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic [5:0]  preset_fine = '0;
    logic [3:0]  preset_sub = '0;
    logic        run = 1'b0;
    logic        dec = 1'b0;
    logic        dec_d = 1'b0;
    logic [7:0]  gain = 8'd8;
    logic        preload_add = 1'b0;
    logic        preload_remove = 1'b0;
    logic [7:0]  preload = 8'd38;
    logic [13:0] window_mean = 14'd1600;
    logic [13:0] level;
    logic [9:0]  code;
    logic [31:0] fine;
    logic [3:0]  sub;

    integral_path dut (.*);

    always #6.4 clk = ~clk;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic preset(input int fine_count, input int sub_code);
        @(negedge clk);
        preset_fine = 6'(fine_count);
        preset_sub  = 4'(sub_code);
        load        = 1'b1;
        run         = 1'b0;
        @(negedge clk);
        load        = 1'b0;
    endtask

    task automatic step(input bit older, input bit newer, input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            dec_d = older;
            dec   = newer;
            run   = 1'b1;
        end
        @(negedge clk);
        run = 1'b0;
    endtask

    function automatic bit split_ok(input int expected);
        split_ok = (code == 10'(expected)) &&
                   (fine == thermometer(expected / 16)) &&
                   (sub == 4'(expected % 16));
    endfunction

    int accumulator_before;
    bit walk_ok;

    initial begin
        // reset
        #20 rst_n = 1'b1;
        check(code == 0 && fine == 0 && sub == 0, "reset clears the codes");

        // every preset count
        walk_ok = 1'b1;
        for (int count = 0; count <= 32; count++) begin
            preset(count, 5);
            walk_ok &= split_ok(count * 16 + 5);
        end
        check(walk_ok, "preset fine 0 to 32 gives the thermometer");
        preset(40, 3);
        check(split_ok(32 * 16 + 3), "preset fine above 32 clamps to 32");

        // lower end
        preset(0, 0);
        check(split_ok(0), "preset 0 splits to fine 0 sub 0");
        gain = 8'd8;
        step(1'b0, 1'b0, 5);
        check(split_ok(0) && dut.accumulator == 0, "saturates at 0");
        step(1'b1, 1'b1, 1);
        check(split_ok(1), "leaves 0 by one sub LSB");

        // upper end
        preset(32, 15);
        check(split_ok(527) && fine == 32'hffff_ffff, "preset 527 gives fine 32 sub 15");
        step(1'b1, 1'b1, 5);
        check(split_ok(527) && dut.accumulator == 14'd8447, "saturates at 527");
        step(1'b0, 1'b0, 16);
        check(split_ok(511), "511 is fine 31 sub 15");
        step(1'b1, 1'b1, 1);
        check(split_ok(512), "512 is fine 32 sub 0");

        // carry
        preset(3, 15);
        check(split_ok(63), "63 is fine 3 sub 15");
        step(1'b1, 1'b1, 1);
        check(split_ok(64) && fine == 32'h0000_000f, "carry sub 15 to fine 4 sub 0");
        step(1'b0, 1'b0, 1);
        check(split_ok(63) && fine == 32'h0000_0007, "borrow back to fine 3 sub 15");

        // whole range at one sub LSB per clock
        preset(0, 0);
        walk_ok = 1'b1;
        for (int expected = 1; expected <= 540; expected++) begin
            step(1'b1, 1'b1, 1);
            walk_ok &= split_ok(expected > 527 ? 527 : expected);
        end
        check(walk_ok, "split holds over the whole range upwards");
        walk_ok = 1'b1;
        for (int expected = 526; expected >= -10; expected--) begin
            step(1'b0, 1'b0, 1);
            walk_ok &= split_ok(expected < 0 ? 0 : expected);
        end
        check(walk_ok, "split holds over the whole range downwards");

        // fractional bits
        preset(6, 4);
        gain = 8'd1;
        step(1'b1, 1'b1, 7);
        check(split_ok(100) && dut.accumulator == 14'd1614, "gain 1 adds 2/16 per clock");
        step(1'b1, 1'b1, 1);
        check(split_ok(101), "eighth clock carries into the integer");
        step(1'b1, 1'b0, 4);
        step(1'b0, 1'b1, 4);
        check(dut.accumulator == 14'd1616, "opposite decisions cancel");

        // hold
        @(negedge clk);
        dec_d = 1'b1;
        dec   = 1'b1;
        repeat (4) @(negedge clk);
        check(dut.accumulator == 14'd1616, "run low holds the code");

        // preload
        accumulator_before = dut.accumulator;
        @(negedge clk);
        dec_d = 1'b1;
        dec = 1'b0;
        run = 1'b1;
        preload_add = 1'b1;
        @(negedge clk);
        preload_add = 1'b0;
        check(dut.accumulator == 14'd1600 + 38, "shift takes the window mean plus 38/16");
        check(level == dut.accumulator, "level is the whole accumulator");
        @(negedge clk);
        check(dut.accumulator == 14'd1600 + 38, "preload is not repeated");
        preload_remove = 1'b1;
        @(negedge clk);
        preload_remove = 1'b0;
        run = 1'b0;
        check(dut.accumulator == 14'd1600, "preload removal takes 38/16 back out");

        // the shift ignores the clock's own decisions
        accumulator_before = dut.accumulator;
        window_mean = 14'd1650;
        @(negedge clk);
        dec_d = 1'b1;
        dec = 1'b1;
        run = 1'b1;
        preload_add = 1'b1;
        @(negedge clk);
        preload_add = 1'b0;
        run = 1'b0;
        check(dut.accumulator == 14'd1650 + 38, "shift ignores the decisions of its clock");

        preset(32, 15);
        window_mean = 14'd8440;
        @(negedge clk);
        run = 1'b1;
        preload_add = 1'b1;
        @(negedge clk);
        preload_add = 1'b0;
        run = 1'b0;
        check(dut.accumulator == 14'd8447 && split_ok(527), "preload saturates at the top");

        finish_checks();
    end

endmodule
