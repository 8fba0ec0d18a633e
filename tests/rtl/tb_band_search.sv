// ----------------------------------------------------------------------------
// tb_band_search.sv
// Band search against a counted DCO stand-in
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_band_search;

    `include "check.svh"

    localparam real CONTROL_PERIOD = 12.8e-9;
    localparam real TARGET         = 5.0e9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       stop = 1'b0;
    logic [7:0] count_len = 8'd64;
    logic [7:0] count_gap = 8'd2;
    logic [5:0] fine_offset = 6'd0;
    logic [7:0] state = '0;
    logic [7:0] state_sync;
    logic [3:0] index;
    logic       valid;
    logic       set;
    logic [4:0] set_coarse;
    logic [5:0] set_fine;
    logic [3:0] set_sub;
    logic       busy;
    logic       done;
    logic       no_band;
    logic       stopped;
    logic [4:0] band;
    logic [7:0] residual;

    bus_sync #(.WIDTH(8)) sync (.clk(clk), .rst_n(rst_n), .d(state), .q(state_sync));
    johnson_decode decode (.state(state_sync), .index(index), .valid(valid));
    band_search dut (.*);

    always #6.4 clk = ~clk;

    // ------------------------------------------------------------------------
    // DCO stand-in
    // ------------------------------------------------------------------------
    // Band, fine and sub steps are linear in code, scaled together by the
    // tank's capacitance. The Johnson state is the 2.5 GHz phase sampled at
    // each control edge, with the codes registered on that edge.
    real band_hz     = 30.0e6;
    real fine_hz     = 2.0e6;
    real sub_hz      = 0.125e6;
    real base_hz     = 4.487e9;
    real scale       = 1.0;
    real phase       = 0.0;
    int  coarse      = 16;
    int  fine        = 16;
    int  sub         = 8;
    int  sets        = 0;
    bit  corrupt     = 1'b0;
    bit  frozen      = 1'b0;

    function automatic real frequency(input int c, input int f, input int s);
        frequency = scale * (base_hz + c * band_hz + f * fine_hz + s * sub_hz);
    endfunction

    always @(posedge clk) begin
        if (!frozen)
            state <= corrupt ? 8'b0101_0101 : johnson($rtoi($floor(phase)) % 16);
        if (set) begin
            coarse = set_coarse;
            fine   = set_fine;
            sub    = set_sub;
            sets++;
        end
        phase += frequency(coarse, fine, sub) / 2.0 * CONTROL_PERIOD;
        if (phase > 1.0e6)
            phase -= 1.0e6;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    int clocks;

    // five coarse trials of a quarter count_len, then five windows of count_len
    function automatic int schedule(input int length, input int gap);
        schedule = 5 * (((length >> 2) == 0 ? 1 : (length >> 2)) + gap) + 5 * (length + gap) + 1;
    endfunction

    task automatic search(output int elapsed);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        elapsed = 1;
        while (!done && elapsed < 5000) begin
            @(negedge clk);
            elapsed++;
        end
    endtask

    // codes that put the stand-in closest to the target
    function automatic real best_error(input int fine_from, input int fine_to);
        real best;
        best = 1.0e12;
        for (int c = 0; c < 32; c++)
            for (int f = fine_from; f <= fine_to; f++)
                if ($abs(frequency(c, f, 8) - TARGET) < best)
                    best = $abs(frequency(c, f, 8) - TARGET);
        best_error = best;
    endfunction

    real error_hz;
    real scales[] = '{0.945, 0.96, 0.98, 1.0, 1.02, 1.04, 1.066};
    real steps[]  = '{1.6e6, 2.0e6, 2.42e6, 2.6e6};
    real near[]   = '{8.0e6, -8.0e6, 9.5e6, -9.5e6};
    bit  sweep_ok;
    int  worst_scale;
    real worst_error;

    initial begin
        #20 rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // --------------------------------------------------------------------
        // Nominal tank
        // --------------------------------------------------------------------
        sets = 0;
        search(clocks);
        error_hz = frequency(coarse, fine, sub) - TARGET;
        $display("INFO nominal: coarse %0d fine %0d, %.3f MHz off in %0d clocks", coarse, fine,
                 error_hz / 1e6, clocks);
        check(done && !no_band && !stopped && !busy, "nominal search finds a band");
        check($abs(error_hz) < 3.0e6, $sformatf("nominal hand-over within 3 MHz (%.3f MHz)", error_hz / 1e6));
        check(clocks == schedule(64, 2), $sformatf("five quarter and five whole windows with their gaps, done on the next (%0d)", clocks));
        check(sets == 11, $sformatf("codes set at the start and after each window (%0d)", sets));
        check(sub == 8 && band == coarse, "sub at mid-code, band reports the coarse code");
        check(coarse == 16, $sformatf("nominal tank lands on band 16 (%0d)", coarse));

        // --------------------------------------------------------------------
        // Capacitance spread and fine step
        // --------------------------------------------------------------------
        foreach (steps[k]) begin
            fine_hz = steps[k];
            sweep_ok = 1'b1;
            worst_error = 0.0;
            foreach (scales[s]) begin
                scale = scales[s];
                search(clocks);
                error_hz = frequency(coarse, fine, sub) - TARGET;
                if (no_band || stopped || $abs(error_hz) >= 3.0e6)
                    sweep_ok = 1'b0;
                if ($abs(error_hz) > $abs(worst_error)) begin
                    worst_error = error_hz;
                    worst_scale = s;
                end
            end
            check(sweep_ok, $sformatf("fine step %.2f MHz, capacitance -12 to +12 percent, within 3 MHz (worst %.3f MHz at scale %.3f)",
                                      steps[k] / 1e6, worst_error / 1e6, scales[worst_scale]));
        end
        fine_hz = 2.0e6;

        // fine sweep across a band: target between bands at every position
        sweep_ok = 1'b1;
        worst_error = 0.0;
        for (int k = 0; k < 30; k++) begin
            scale = 1.0;
            base_hz = 4.487e9 - 15.0e6 + k * 1.0e6;
            search(clocks);
            error_hz = frequency(coarse, fine, sub) - TARGET;
            if (no_band || $abs(error_hz) >= 3.0e6)
                sweep_ok = 1'b0;
            if ($abs(error_hz) > $abs(worst_error))
                worst_error = error_hz;
        end
        check(sweep_ok, $sformatf("band offsets over one band spacing: within 3 MHz (worst %.3f MHz)", worst_error / 1e6));
        base_hz = 4.487e9;

        // --------------------------------------------------------------------
        // Neighbour check
        // --------------------------------------------------------------------
        // Band 16 at mid-fine sits 1 MHz above the target, inside one count,
        // so the SAR's decision on bit 0 can go either way; the neighbour
        // check and the fine steps still land within 3 MHz.
        base_hz = 4.487e9 + 1.0e6;
        search(clocks);
        error_hz = frequency(coarse, fine, sub) - TARGET;
        check(!no_band && $abs(error_hz) < 3.0e6 && (coarse == 16 || coarse == 15),
              $sformatf("target inside a count of band 16: band %0d, %.3f MHz", coarse, error_hz / 1e6));
        // Band spacing of 48 MHz, the least overlap the bands allow, with the
        // target halfway between two bands at mid-fine.
        band_hz = 48.0e6;
        base_hz = TARGET - 16 * 48.0e6 - 16 * 2.0e6 - 8 * 0.125e6 - 24.0e6;
        search(clocks);
        error_hz = frequency(coarse, fine, sub) - TARGET;
        check(!no_band && $abs(error_hz) < 3.0e6,
              $sformatf("target halfway between 48 MHz bands: band %0d fine %0d, %.3f MHz", coarse, fine, error_hz / 1e6));
        band_hz = 30.0e6;
        base_hz = 4.487e9;
        // Band 16 sits 8 MHz above and then below the target, inside one
        // coarse count (9.8 MHz) but beyond a fine count.
        foreach (near[k]) begin
            base_hz = 4.487e9 + near[k];
            search(clocks);
            error_hz = frequency(coarse, fine, sub) - TARGET;
            check(!no_band && $abs(error_hz) < 3.0e6 && (coarse == 16 || coarse == 15),
                  $sformatf("band 16 %.1f MHz off the target: band %0d fine %0d, %.3f MHz",
                            near[k] / 1e6, coarse, fine, error_hz / 1e6));
        end
        base_hz = 4.487e9;

        // --------------------------------------------------------------------
        // Starting fine code
        // --------------------------------------------------------------------
        fine_offset = 6'd8;
        search(clocks);
        error_hz = frequency(coarse, fine, sub) - TARGET;
        check(!no_band && $abs(error_hz) < 3.0e6 && fine >= 16 && fine <= 32,
              $sformatf("offset +8 searches about fine 24 (coarse %0d fine %0d, %.3f MHz)", coarse, fine, error_hz / 1e6));
        check(coarse < 16, $sformatf("offset +8 picks a lower band (%0d)", coarse));
        fine_offset = -6'sd8;
        search(clocks);
        error_hz = frequency(coarse, fine, sub) - TARGET;
        check(!no_band && $abs(error_hz) < 3.0e6 && fine <= 16,
              $sformatf("offset -8 searches about fine 8 (coarse %0d fine %0d, %.3f MHz)", coarse, fine, error_hz / 1e6));
        fine_offset = 6'd31;
        search(clocks);
        check(!no_band && fine >= 24, $sformatf("offset +31 clamps the start to fine 32 (fine %0d)", fine));
        fine_offset = 6'd0;

        // --------------------------------------------------------------------
        // No band
        // --------------------------------------------------------------------
        scale = 0.88;
        search(clocks);
        check(done && no_band && coarse == 16 && fine == 16 && sub == 8,
              $sformatf("every band too slow: no band, codes at mid-scale (coarse %0d fine %0d sub %0d)", coarse, fine, sub));
        check(clocks == schedule(64, 2), "no-band search keeps the schedule");
        scale = 1.16;
        search(clocks);
        check(done && no_band && coarse == 16 && fine == 16 && sub == 8,
              "every band too fast: no band, codes at mid-scale");
        scale = 1.0;
        search(clocks);
        check(done && !no_band, "next search clears the no-band status");

        // --------------------------------------------------------------------
        // Ends of the bank
        // --------------------------------------------------------------------
        // The reachable ends are band 31 at fine 32 with sub 15 and band 0
        // at fine 0 with sub 0. A target 2.5 MHz beyond either is about one
        // count off with the fine code against its end, so the last fine
        // step runs past the bank.
        base_hz = TARGET - 2.5e6 - 31 * band_hz - 32 * fine_hz - 15 * sub_hz;
        search(clocks);
        check(done && no_band && !stopped && coarse == 16 && fine == 16 && sub == 8 && clocks == schedule(64, 2),
              $sformatf("target 2.5 MHz above the top: no band, codes at mid-scale (band %0d, residual %0d)",
                        band, $signed(residual)));
        base_hz = TARGET + 2.5e6;
        search(clocks);
        check(done && no_band && !stopped && coarse == 16 && fine == 16 && sub == 8,
              $sformatf("target 2.5 MHz below the bottom: no band, codes at mid-scale (band %0d, residual %0d)",
                        band, $signed(residual)));
        base_hz = TARGET - 31 * band_hz - 29 * fine_hz - 8 * sub_hz;
        search(clocks);
        error_hz = frequency(coarse, fine, sub) - TARGET;
        check(done && !no_band && coarse == 31 && $abs(error_hz) < 3.0e6,
              $sformatf("target at band 31 fine 29: found (fine %0d, %.3f MHz)", fine, error_hz / 1e6));
        base_hz = TARGET - 3 * fine_hz - 8 * sub_hz;
        search(clocks);
        error_hz = frequency(coarse, fine, sub) - TARGET;
        check(done && !no_band && coarse == 0 && $abs(error_hz) < 3.0e6,
              $sformatf("target at band 0 fine 3: found (fine %0d, %.3f MHz)", fine, error_hz / 1e6));
        base_hz = 4.487e9;

        // --------------------------------------------------------------------
        // Stopped divider
        // --------------------------------------------------------------------
        // A frozen state reads zero on every trial, as a DCO on frequency
        // would, so the search ends on band 31 unless the stillness of two
        // trials two bands apart is caught.
        frozen = 1'b1;
        search(clocks);
        check(done && no_band && stopped && coarse == 16 && fine == 16 && sub == 8 && clocks == schedule(64, 2),
              $sformatf("frozen state: no band and stopped, codes at mid-scale (band %0d)", band));
        frozen = 1'b0;
        corrupt = 1'b1;
        search(clocks);
        check(done && no_band && stopped, "state words outside the sequence: no band and stopped");
        corrupt = 1'b0;
        search(clocks);
        check(done && !no_band && !stopped, "next search clears stopped");

        // Healthy searches at shorter counts never read as stopped: the
        // neighbour trials alone rule it out down to count_len 16.
        foreach (steps[k]) begin
            fine_hz = steps[k];
            sweep_ok = 1'b1;
            foreach (scales[s]) begin
                scale = scales[s];
                for (int length = 16; length <= 32; length += 16) begin
                    count_len = 8'(length);
                    search(clocks);
                    if (stopped)
                        sweep_ok = 1'b0;
                end
            end
            check(sweep_ok, $sformatf("fine step %.2f MHz, count_len 16 and 32, capacitance spread: never stopped",
                                      steps[k] / 1e6));
        end
        fine_hz = 2.0e6;
        scale = 1.0;
        count_len = 8'd64;

        // --------------------------------------------------------------------
        // Window registers
        // --------------------------------------------------------------------
        count_len = 8'd128;
        search(clocks);
        error_hz = frequency(coarse, fine, sub) - TARGET;
        check(!no_band && $abs(error_hz) < 3.0e6 && clocks == schedule(128, 2),
              $sformatf("count_len 128: %.3f MHz in %0d clocks", error_hz / 1e6, clocks));
        count_len = 8'd64;
        count_gap = 8'd0;
        search(clocks);
        check(clocks == schedule(64, 2), $sformatf("count_gap below 2 runs as 2 (%0d clocks)", clocks));
        count_gap = 8'd6;
        search(clocks);
        error_hz = frequency(coarse, fine, sub) - TARGET;
        check(!no_band && $abs(error_hz) < 3.0e6 && clocks == schedule(64, 6), "count_gap 6 adds four clocks a window");
        count_gap = 8'd2;

        // --------------------------------------------------------------------
        // Stop and invalid words
        // --------------------------------------------------------------------
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (100) @(negedge clk);
        sets = 0;
        stop = 1'b1;
        @(negedge clk);
        stop = 1'b0;
        repeat (900) @(negedge clk);
        check(!busy && !done && sets == 0, "stop ends a search with no further code change");

        corrupt = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (30) @(negedge clk);
        check(dut.sum == 0, "invalid state words hold the last index");
        corrupt = 1'b0;
        while (!done) @(negedge clk);

        finish_checks();
    end

endmodule
