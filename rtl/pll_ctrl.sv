// ----------------------------------------------------------------------------
// pll_ctrl.sv
// hacpll control logic top level
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The parameters are the registers' reset values.
module pll_ctrl #(
    parameter bit         MANUAL        = 1'b0,
    parameter bit         START_GEAR    = 1'b0,
    parameter bit         TRIM_ENABLE   = 1'b1,
    parameter bit         KNEE_ENABLE   = 1'b1,
    parameter bit         LOL_SEARCH    = 1'b1,
    parameter logic [4:0] PRESET_COARSE = 5'd16,
    parameter logic [5:0] PRESET_FINE   = 6'd16,
    parameter logic [3:0] PRESET_SUB    = 4'd0,
    parameter logic [5:0] PRESET_TAIL   = 6'd32,
    parameter logic [7:0] START_WAIT    = 8'd80,
    parameter logic [7:0] TRIM_STEP     = 8'd3,
    parameter logic [2:0] AMP_TARGET    = 3'd7,
    parameter logic [7:0] COUNT_LEN     = 8'd64,
    parameter logic [7:0] COUNT_GAP     = 8'd2,
    parameter logic [5:0] FINE_OFFSET   = 6'd0,
    parameter logic [7:0] KI_ACQ        = 8'd4,
    parameter logic [7:0] KI_TRK        = 8'd1,
    parameter logic [7:0] SHIFT_PRELOAD = 8'd38,
    parameter logic [8:0] WIN_LEN       = 9'd128,
    parameter logic [5:0] RUN_LIMIT     = 6'd40,
    parameter logic [9:0] SUM_LIMIT     = 10'd16,
    parameter logic [9:0] LOL_LIMIT     = 10'd64,
    parameter logic [7:0] SPAN_ACQ      = 8'd3,
    parameter logic [7:0] SPAN_TRK      = 8'd2,
    parameter logic [7:0] ACQ_LIMIT     = 8'd12
) (
    input  logic        clk,
    input  logic        rst_n,

    // loop inputs
    input  logic        dec,
    input  logic        dec_d,
    input  logic [7:0]  state,
    input  logic        amp_hi,

    // APB3 slave, pclk is clk
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // codes
    output logic [4:0]  coarse,
    output logic [31:0] fine,
    output logic [3:0]  sub,
    output logic [5:0]  tail,
    output logic [3:0]  prop_en,
    output logic [2:0]  target,

    // status
    output logic        div_rst,
    output logic        locked,
    output logic        tracking,
    output logic        trim_done,
    output logic        lol,
    output logic        slip
);

    logic        rst_sync_n;
    logic        dec_q;
    logic        dec_d_q;
    logic [7:0]  state_sync;
    logic [3:0]  index;
    logic        index_valid;
    logic [9:0]  code;
    logic [13:0] level;
    logic [4:0]  coarse_held;
    logic [31:0] fine_held;
    logic [3:0]  sub_held;
    logic [5:0]  tail_held;

    // registers
    logic        manual;
    logic        start_gear;
    logic        trim_enable;
    logic        knee_enable;
    logic        lol_search;
    logic        restart;
    logic        lol_clear;
    logic        timeout_clear;
    logic [4:0]  preset_coarse;
    logic [5:0]  preset_fine;
    logic [3:0]  preset_sub;
    logic [5:0]  preset_tail;
    logic [7:0]  start_wait;
    logic [7:0]  trim_step;
    logic [2:0]  amp_target;
    logic [7:0]  count_len;
    logic [7:0]  count_gap;
    logic [5:0]  fine_offset;
    logic [7:0]  ki_acq;
    logic [7:0]  ki_trk;
    logic [7:0]  shift_preload;
    logic [8:0]  win_len;
    logic [5:0]  run_limit;
    logic [9:0]  sum_limit;
    logic [9:0]  lol_limit;
    logic [7:0]  span_acq;
    logic [7:0]  span_trk;
    logic [7:0]  acq_limit;

    // sequencing
    logic        load;
    logic        trim_start;
    logic        trim_done_in;
    logic        knee_found_in;
    logic        knee_found;
    logic        search_start;
    logic        search_set;
    logic [4:0]  search_coarse;
    logic [5:0]  search_fine;
    logic [3:0]  search_sub;
    logic        search_busy;
    logic        search_done;
    logic        search_no_band;
    logic        search_stopped;
    logic        no_band;
    logic        stopped;
    logic        acq_timeout;
    logic [4:0]  band;
    logic [7:0]  residual;
    logic [2:0]  phase;
    logic        integrate;
    logic        detect;
    logic        detect_restart;
    logic        preload_add;
    logic        preload_remove;
    logic        window_end;
    logic        window_pass;
    logic [13:0] window_mean;
    logic        lock_event;
    logic        sum_loss;

    // ------------------------------------------------------------------------
    // Code outputs
    // ------------------------------------------------------------------------
    // In reset and LOAD the code lines show the preset registers, so the tail
    // and banks are set from power-up and the DCO starts while the reset
    // synchroniser runs. The registers take the same values in LOAD.
    function automatic logic [31:0] thermometer(input logic [5:0] count);
        for (int i = 0; i < 32; i++)
            thermometer[i] = (i < count);
    endfunction

    assign coarse = load ? preset_coarse : coarse_held;
    assign fine   = load ? thermometer((preset_fine > 6'd32) ? 6'd32 : preset_fine) : fine_held;
    assign sub    = load ? preset_sub : sub_held;
    assign tail   = load ? preset_tail : tail_held;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            coarse_held <= '0;
        else if (load)
            coarse_held <= preset_coarse;
        else if (search_set)
            coarse_held <= search_coarse;
    end

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------
    reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // dec and dec_d change on the falling reference edge, 3.2 ns before the
    // control edge, while the adder, saturation and thermometer behind them
    // take about 6 ns at the slow corner. Both are registered here first; the
    // control clock of latency is booked in the model.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            dec_q   <= 1'b0;
            dec_d_q <= 1'b0;
        end else begin
            dec_q   <= dec;
            dec_d_q <= dec_d;
        end
    end

    bus_sync #(.WIDTH(8)) state_sync_flops (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .d     (state),
        .q     (state_sync)
    );

    johnson_decode state_decode (
        .state (state_sync),
        .index (index),
        .valid (index_valid)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    apb_regs #(
        .MANUAL        (MANUAL),
        .START_GEAR    (START_GEAR),
        .TRIM_ENABLE   (TRIM_ENABLE),
        .KNEE_ENABLE   (KNEE_ENABLE),
        .LOL_SEARCH    (LOL_SEARCH),
        .PRESET_COARSE (PRESET_COARSE),
        .PRESET_FINE   (PRESET_FINE),
        .PRESET_SUB    (PRESET_SUB),
        .PRESET_TAIL   (PRESET_TAIL),
        .START_WAIT    (START_WAIT),
        .TRIM_STEP     (TRIM_STEP),
        .AMP_TARGET    (AMP_TARGET),
        .COUNT_LEN     (COUNT_LEN),
        .COUNT_GAP     (COUNT_GAP),
        .FINE_OFFSET   (FINE_OFFSET),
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
    ) registers (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .manual        (manual),
        .start_gear    (start_gear),
        .trim_enable   (trim_enable),
        .knee_enable   (knee_enable),
        .lol_search    (lol_search),
        .restart       (restart),
        .lol_clear     (lol_clear),
        .timeout_clear (timeout_clear),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .preset_sub    (preset_sub),
        .preset_tail   (preset_tail),
        .start_wait    (start_wait),
        .trim_step     (trim_step),
        .amp_target    (amp_target),
        .count_len     (count_len),
        .count_gap     (count_gap),
        .fine_offset   (fine_offset),
        .ki_acq        (ki_acq),
        .ki_trk        (ki_trk),
        .shift_preload (shift_preload),
        .win_len       (win_len),
        .run_limit     (run_limit),
        .sum_limit     (sum_limit),
        .lol_limit     (lol_limit),
        .span_acq      (span_acq),
        .span_trk      (span_trk),
        .acq_limit     (acq_limit),
        .locked        (locked),
        .tracking      (tracking),
        .lol           (lol),
        .no_band       (no_band),
        .stopped       (stopped),
        .acq_timeout   (acq_timeout),
        .trim_done     (trim_done),
        .knee_found    (knee_found),
        .search_busy   (search_busy),
        .div_rst       (div_rst),
        .target        (target),
        .phase         (phase),
        .coarse        (coarse),
        .code          (code),
        .prop_en       (prop_en),
        .tail          (tail),
        .band          (band),
        .residual      (residual)
    );

    // ------------------------------------------------------------------------
    // Sequencer and gears
    // ------------------------------------------------------------------------
    sequencer sequencer (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .manual         (manual),
        .trim_enable    (trim_enable),
        .start_wait     (start_wait),
        .start_gear     (start_gear),
        .lol_search     (lol_search),
        .restart        (restart),
        .lol_clear      (lol_clear),
        .timeout_clear  (timeout_clear),
        .acq_limit      (acq_limit),
        .trim_done_in   (trim_done_in),
        .knee_found_in  (knee_found_in),
        .search_done    (search_done),
        .search_no_band (search_no_band),
        .search_stopped (search_stopped),
        .window_end     (window_end),
        .lock_event     (lock_event),
        .sum_loss       (sum_loss),
        .slip           (slip),
        .load           (load),
        .trim_start     (trim_start),
        .search_start   (search_start),
        .integrate      (integrate),
        .detect         (detect),
        .detect_restart (detect_restart),
        .preload_add    (preload_add),
        .preload_remove (preload_remove),
        .prop_en        (prop_en),
        .div_rst        (div_rst),
        .tracking       (tracking),
        .locked         (locked),
        .lol            (lol),
        .trim_done      (trim_done),
        .knee_found     (knee_found),
        .no_band        (no_band),
        .stopped        (stopped),
        .acq_timeout    (acq_timeout),
        .phase_code     (phase)
    );

    // ------------------------------------------------------------------------
    // Band search
    // ------------------------------------------------------------------------
    band_search band_search (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .start       (search_start),
        .stop        (restart),
        .count_len   (count_len),
        .count_gap   (count_gap),
        .fine_offset (fine_offset),
        .index       (index),
        .valid       (index_valid),
        .set         (search_set),
        .set_coarse  (search_coarse),
        .set_fine    (search_fine),
        .set_sub     (search_sub),
        .busy        (search_busy),
        .done        (search_done),
        .no_band     (search_no_band),
        .stopped     (search_stopped),
        .band        (band),
        .residual    (residual)
    );

    // ------------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------------
    // The band search loads its trial codes through the preset port, so the
    // fine and sub lines stay registered beside the coarse ones.
    integral_path integral (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .load           (load || search_set),
        .preset_fine    (search_set ? search_fine : preset_fine),
        .preset_sub     (search_set ? search_sub : preset_sub),
        .run            (integrate),
        .dec            (dec_q),
        .dec_d          (dec_d_q),
        .gain           (tracking ? ki_trk : ki_acq),
        .preload_add    (preload_add),
        .preload_remove (preload_remove),
        .preload        (shift_preload),
        .window_mean    (window_mean),
        .level          (level),
        .code           (code),
        .fine           (fine_held),
        .sub            (sub_held)
    );

    // ------------------------------------------------------------------------
    // Lock detector
    // ------------------------------------------------------------------------
    lock_detect lock_detect (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .enable      (detect),
        .restart     (detect_restart),
        .dec         (dec_q),
        .dec_d       (dec_d_q),
        .code        (code),
        .level       (level),
        .state       (state_sync),
        .win_len     (win_len),
        .sum_limit   (sum_limit),
        .run_limit   (run_limit),
        .span_limit  (tracking ? span_trk : span_acq),
        .lol_limit   (lol_limit),
        .window_end  (window_end),
        .window_pass (window_pass),
        .window_mean (window_mean),
        .lock_event  (lock_event),
        .sum_loss    (sum_loss),
        .slip        (slip)
    );

    // ------------------------------------------------------------------------
    // Amplitude trim
    // ------------------------------------------------------------------------
    amp_trim amp_trim (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .load        (load),
        .preset_tail (preset_tail),
        .start       (trim_start),
        .step_clocks (trim_step),
        .knee_enable (knee_enable),
        .amp_target  (amp_target),
        .amp_hi      (amp_hi),
        .tail        (tail_held),
        .target      (target),
        .knee_found  (knee_found_in),
        .busy        (),
        .done        (trim_done_in)
    );

endmodule
