// ----------------------------------------------------------------------------
// tb_control_trace.sv
// pll_ctrl run phase traced against a stimulus file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Not self-checking: tests/test_model.py writes the stimulus, runs this bench
// with its registers as parameters and compares the trace with the model's
// copy of the logic, clock for clock.
module tb_control_trace #(
    parameter logic [5:0] PRESET_FINE   = 6'd16,
    parameter logic [3:0] PRESET_SUB    = 4'd8,
    parameter logic [7:0] KI_ACQ        = 8'd4,
    parameter logic [7:0] KI_TRK        = 8'd1,
    parameter logic [7:0] SHIFT_PRELOAD = 8'd38,
    parameter logic [8:0] WIN_LEN       = 9'd16,
    parameter logic [5:0] RUN_LIMIT     = 6'd10,
    parameter logic [9:0] SUM_LIMIT     = 10'd4,
    parameter logic [9:0] LOL_LIMIT     = 10'd20,
    parameter logic [7:0] SPAN_ACQ      = 8'd3,
    parameter logic [7:0] SPAN_TRK      = 8'd1,
    parameter logic [7:0] ACQ_LIMIT     = 8'd96
);

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec = 1'b0;
    logic        dec_d = 1'b0;
    logic [7:0]  state = '0;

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

    // manual start in the acquisition gear, no trim or knee, no wait
    pll_ctrl #(
        .MANUAL        (1'b1),
        .START_GEAR    (1'b0),
        .TRIM_ENABLE   (1'b0),
        .KNEE_ENABLE   (1'b0),
        .START_WAIT    (8'd0),
        .PRESET_FINE   (PRESET_FINE),
        .PRESET_SUB    (PRESET_SUB),
        .KI_ACQ        (KI_ACQ),
        .KI_TRK        (KI_TRK),
        .SHIFT_PRELOAD (SHIFT_PRELOAD),
        .WIN_LEN       (WIN_LEN),
        .RUN_LIMIT     (RUN_LIMIT),
        .SUM_LIMIT     (SUM_LIMIT),
        .LOL_LIMIT     (LOL_LIMIT),
        .SPAN_ACQ      (SPAN_ACQ),
        .SPAN_TRK      (SPAN_TRK),
        .ACQ_LIMIT     (ACQ_LIMIT)
    ) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .dec     (dec),
        .dec_d   (dec_d),
        .state   (state),
        .amp_hi  (1'b0),
        .psel    (1'b0),
        .penable (1'b0),
        .pwrite  (1'b0),
        .paddr   (8'd0),
        .pwdata  (32'd0),
        .*
    );

    always #6.4 clk = ~clk;

    // ------------------------------------------------------------------------
    // Stimulus in, trace out
    // ------------------------------------------------------------------------
    // Each stimulus line is {dec, dec_d, state} in hex, one a control clock
    // from the first clock of the run phase. Before it, dec, dec_d and state
    // are held at zero, as the model's decision flops and synchroniser start.
    string  stimulus_path;
    string  trace_path;
    integer stimulus_file;
    integer trace_file;
    integer found;
    logic [9:0] word;
    int     clock_index;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("trace=%s", trace_path))
            $fatal(1, "FAIL +stimulus= and +trace= are needed");
        stimulus_file = $fopen(stimulus_path, "r");
        trace_file = $fopen(trace_path, "w");
        if (stimulus_file == 0 || trace_file == 0)
            $fatal(1, "FAIL cannot open the stimulus or the trace");

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        while (dut.sequencer.phase != 3'd5)
            @(negedge clk);

        clock_index = 0;
        while (!$feof(stimulus_file)) begin
            found = $fscanf(stimulus_file, "%h\n", word);
            if (found != 1)
                $fatal(1, "FAIL stimulus line %0d is not one hex word", clock_index);
            {dec, dec_d, state} = word;
            @(posedge clk);
            #1;
            $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d", clock_index, dut.integral.accumulator,
                      tracking, locked, lol, prop_en, dut.acq_timeout);
            clock_index++;
            @(negedge clk);
        end
        $fclose(trace_file);
        $display("TRACE %0d clocks", clock_index);
        $finish;
    end

endmodule
