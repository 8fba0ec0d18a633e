// ----------------------------------------------------------------------------
// tb_reset.sv
// Known outputs during and after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

    `include "check.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        dec = 1'bx;
    logic        dec_d = 1'bx;
    logic [7:0]  state = 'x;
    logic        amp_hi = 1'bx;

    // The bus is idle in reset, with its address and data lines unknown.
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'bx;
    logic [7:0]  paddr = 'x;
    logic [31:0] pwdata = 'x;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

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

    localparam logic [4:0] PRESET_COARSE = 5'd16;
    localparam logic [5:0] PRESET_FINE   = 6'd16;
    localparam logic [3:0] PRESET_SUB    = 4'd8;
    localparam logic [5:0] PRESET_TAIL   = 6'd40;

    // Manual start: the stimulus below models no Johnson state, so the band
    // search of the automatic start would find no band. The logic bench's
    // reset test runs the product's reset values.
    pll_ctrl #(
        .MANUAL        (1'b1),
        .PRESET_COARSE (PRESET_COARSE),
        .PRESET_FINE   (PRESET_FINE),
        .PRESET_SUB    (PRESET_SUB),
        .PRESET_TAIL   (PRESET_TAIL),
        .START_WAIT    (8'd0),
        .AMP_TARGET    (3'd4),
        .TRIM_STEP     (8'd3),
        .WIN_LEN       (9'd16),
        .SUM_LIMIT     (10'd4),
        .LOL_LIMIT     (10'd8),
        .ACQ_LIMIT     (8'd96)     // 12 windows scaled by 128 / 16
    ) dut (.*);

    always #6.4 clk = ~clk;

    wire [93:0] outputs = {pslverr, pready, prdata, slip, lol, trim_done, tracking, locked, div_rst,
                           target, prop_en, tail, sub, fine, coarse};

    // ------------------------------------------------------------------------
    // Loop stimulus after reset
    // ------------------------------------------------------------------------
    bit running = 1'b0;
    int tick = 0;

    always @(negedge clk) begin
        if (running) begin
            tick++;
            dec_d  = tick % 2;
            dec    = tick % 2;
            state  = johnson(3 + (tick % 3 == 1));
            amp_hi = (tail > 6'd29);
        end
    end

    task automatic check_reset_values(input string when);
        check(!$isunknown(outputs), {"outputs known ", when});
        check(coarse == PRESET_COARSE && fine == 32'h0000_ffff && sub == PRESET_SUB &&
              tail == PRESET_TAIL && prop_en == 0,
              {"codes at their presets, prop units parked ", when});
        check(div_rst && !locked && !tracking && !trim_done && !lol && !slip,
              {"status at reset values ", when});
    endtask

    int unknown_clocks;

    initial begin
        // reset asserted from power-up, before any clock edge, with the loop
        // inputs still unknown
        #0.5 rst_n = 1'b0;
        #0.5;
        check_reset_values("before the first clock with unknown loop inputs");
        repeat (5) @(negedge clk);
        check_reset_values("through five clocks of reset");

        // release and run
        dec    = 1'b0;
        dec_d  = 1'b0;
        state  = '0;
        amp_hi = 1'b0;
        running = 1'b1;
        pwrite  = 1'b0;
        paddr   = '0;
        pwdata  = '0;
        rst_n = 1'b1;
        unknown_clocks = 0;
        repeat (400) begin
            @(posedge clk);
            #1;
            if ($isunknown(outputs))
                unknown_clocks++;
        end
        check(unknown_clocks == 0, $sformatf("outputs known for 400 clocks after release (%0d unknown)", unknown_clocks));
        check(locked && trim_done && tail == 6'd29, "sequence completes after reset");

        // reset in the middle of operation
        @(negedge clk);
        #3.2 rst_n = 1'b0;
        #0.1;
        check_reset_values("immediately on asynchronous reset");
        @(negedge clk);
        check_reset_values("one clock into a second reset");

        finish_checks();
    end

endmodule
