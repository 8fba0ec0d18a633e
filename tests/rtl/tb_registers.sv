// ----------------------------------------------------------------------------
// tb_registers.sv
// APB register block reset values, access and errors
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_registers;

    `include "check.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    // opposite decisions hold the integral still
    logic        dec = 1'b1;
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

    pll_ctrl dut (.*);

    `include "apb.svh"

    always #6.4 clk = ~clk;

    // comparator trips above tail code 29
    always @(posedge clk)
        amp_hi <= (tail > 6'd29);

    // ------------------------------------------------------------------------
    // Register table
    // ------------------------------------------------------------------------
    // Reset value and writable mask of every word, as the datasheet lists.
    logic [7:0]  addresses[8] = '{REG_CTRL, REG_PRESET, REG_TRIM, REG_SEARCH,
                                  REG_GAIN, REG_WINDOW, REG_LIMIT, REG_SPAN};
    logic [31:0] resets[8]    = '{32'h0000_001c, 32'h2000_1010, 32'h0007_0350, 32'h0000_0240,
                                  32'h0026_0104, 32'h0c28_0080, 32'h0040_0010, 32'h0000_0203};
    logic [31:0] masks[8]     = '{32'h0000_001f, 32'h3f0f_3f1f, 32'h0007_ffff, 32'h003f_ffff,
                                  32'h00ff_ffff, 32'hff3f_01ff, 32'h03ff_03ff, 32'h0000_ffff};
    string       names[8]     = '{"CTRL", "PRESET", "TRIM", "SEARCH", "GAIN", "WINDOW", "LIMIT", "SPAN"};

    logic [31:0] value;
    logic [31:0] status;
    logic [31:0] codes;
    bit          ok;

    initial begin
        #20 rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // --------------------------------------------------------------------
        // Reset values
        // --------------------------------------------------------------------
        for (int k = 0; k < 8; k++) begin
            apb_read(addresses[k], value);
            check(value == resets[k] && !apb_error,
                  $sformatf("%s resets to %08h (read %08h)", names[k], resets[k], value));
        end
        check(pready, "pready is held high");

        // --------------------------------------------------------------------
        // Read back
        // --------------------------------------------------------------------
        for (int k = 0; k < 8; k++) begin
            if (addresses[k] == REG_CTRL)
                continue;
            apb_write(addresses[k], 32'hffff_ffff);
            apb_read(addresses[k], value);
            check(value == masks[k], $sformatf("%s reads its fields back as ones (%08h)", names[k], value));
            apb_write(addresses[k], 32'h0000_0000);
            apb_read(addresses[k], value);
            check(value == 32'h0, $sformatf("%s reads back zero", names[k]));
            apb_write(addresses[k], resets[k]);
        end

        apb_write(REG_CTRL, 32'hffff_fe1f);
        apb_read(REG_CTRL, value);
        check(value == 32'h0000_001f, $sformatf("CTRL reads its fields back as ones (%08h)", value));
        apb_write(REG_CTRL, 32'h0000_0000);
        apb_read(REG_CTRL, value);
        check(value == 32'h0, "CTRL reads back zero");
        apb_write(REG_CTRL, 32'h0000_0015);

        // register outputs reach the blocks
        apb_write(REG_PRESET, 32'h2a0b_1f07);
        check(dut.preset_coarse == 5'd7 && dut.preset_fine == 6'd31 && dut.preset_sub == 4'd11 &&
              dut.preset_tail == 6'd42, "PRESET fields drive the preset codes");
        apb_write(REG_SEARCH, 32'h003d_0580);
        check(dut.count_len == 8'd128 && dut.count_gap == 8'd5 && $signed(dut.fine_offset) == -3,
              "SEARCH fields drive count_len, count_gap and a negative fine_offset");
        apb_write(REG_LIMIT, 32'h0123_0321);
        check(dut.sum_limit == 10'h321 && dut.lol_limit == 10'h123, "LIMIT fields drive sum_limit and lol_limit");
        apb_write(REG_WINDOW, 32'h6028_0080);
        check(dut.acq_limit == 8'd96 && dut.win_len == 9'd128 && dut.run_limit == 6'd40,
              "WINDOW fields drive win_len, run_limit and acq_limit");
        for (int k = 0; k < 8; k++)
            apb_write(addresses[k], resets[k]);

        // --------------------------------------------------------------------
        // Errors
        // --------------------------------------------------------------------
        apb_read(8'h2c, value);
        check(apb_error && value == 0, "read of an unmapped word is an error and reads zero");
        apb_write(8'hfc, 32'hffff_ffff);
        check(apb_error, "write to an unmapped word is an error");
        apb_read(REG_CODES, codes);
        apb_write(REG_CODES, 32'hffff_ffff);
        check(apb_error, "write to CODES is an error");
        apb_write(REG_BAND, 32'hffff_ffff);
        check(apb_error, "write to BAND is an error");
        apb_write(REG_STATUS, 32'h0000_0000);
        check(!apb_error, "write to STATUS is no error");
        ok = 1'b1;
        for (int k = 0; k < 8; k++) begin
            apb_read(addresses[k], value);
            ok &= (value == resets[k]);
        end
        check(ok, "failed writes leave every register unchanged");

        // --------------------------------------------------------------------
        // Status after the preset start
        // --------------------------------------------------------------------
        // Reset values: trim after the start wait, then acquisition on the
        // presets.
        apb_write(REG_CTRL, 32'h0000_0115);
        repeat (300) @(negedge clk);
        apb_read(REG_STATUS, status);
        check(status[4] && !status[3] && status[10:8] == 3'd7 && status[14:12] == 3'd5 && !status[15],
              $sformatf("STATUS shows trim done, amp_target 7, the run phase and the released dividers (%08h)", status));
        check(!status[7] && !status[11], $sformatf("STATUS shows neither stopped nor acq_timeout (%08h)", status));
        apb_read(REG_CODES, codes);
        check(codes[4:0] == coarse && codes[29:24] == tail && codes[23:20] == prop_en &&
              codes[29:24] == 6'd29 && codes[23:20] == 4'b1111,
              $sformatf("CODES shows coarse, tail and prop_en (%08h)", codes));
        check(fine == thermometer(codes[13:8]) && sub == codes[19:16], "CODES shows the fine count and sub code");

        // --------------------------------------------------------------------
        // Restart
        // --------------------------------------------------------------------
        apb_write(REG_PRESET, 32'h2000_1009);
        apb_write(REG_CTRL, 32'h0000_0115);
        @(negedge clk);
        check(dut.sequencer.phase == 3'd0 && div_rst, "CTRL restart bit returns the sequencer to LOAD");
        check(coarse == 5'd9, "restart shows the new preset on the code lines");
        @(negedge clk);
        check(dut.sequencer.phase != 3'd0, "restart is a single pulse");
        apb_read(REG_CTRL, value);
        check(value == 32'h15, "restart bit reads zero");
        repeat (300) @(negedge clk);
        check(trim_done && !div_rst && coarse == 5'd9, "sequence completes again after the restart");

        // a second reset returns every register to its reset value
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        ok = 1'b1;
        for (int k = 0; k < 8; k++) begin
            apb_read(addresses[k], value);
            ok &= (value == resets[k]);
        end
        check(ok, "reset restores every register");

        finish_checks();
    end

endmodule
