// ----------------------------------------------------------------------------
// pll_ctrl.sv
// hacpll control logic top level
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module pll_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    // loop inputs
    input  logic        dec,
    input  logic        dec_d,
    input  logic [7:0]  state,
    input  logic        amp_hi,

    // registers
    // manual selects the preset start. Band search, its alternative, is not
    // in this revision, so both settings start from the presets.
    input  logic        manual,
    input  logic        start_gear,
    input  logic [4:0]  preset_coarse,
    input  logic [5:0]  preset_fine,
    input  logic [3:0]  preset_sub,
    input  logic [5:0]  preset_tail,
    input  logic        trim_enable,
    input  logic [7:0]  start_wait,
    input  logic        knee_enable,
    input  logic [2:0]  amp_target,
    input  logic [7:0]  trim_step,
    input  logic [8:0]  win_len,
    input  logic [7:0]  ki_acq,
    input  logic [7:0]  ki_trk,
    input  logic [7:0]  shift_preload,
    input  logic [9:0]  sum_limit,
    input  logic [5:0]  run_limit,
    input  logic [7:0]  span_acq,
    input  logic [7:0]  span_trk,
    input  logic [9:0]  lol_limit,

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
    logic [7:0]  state_sync;
    logic [9:0]  code;
    logic [4:0]  coarse_held;
    logic [31:0] fine_held;
    logic [3:0]  sub_held;
    logic [5:0]  tail_held;

    logic load;
    logic trim_start;
    logic integrate;
    logic detect;
    logic detect_restart;
    logic preload_add;
    logic preload_remove;
    logic window_end;
    logic window_pass;
    logic lock_event;
    logic sum_loss;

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

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------
    reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    bus_sync #(.WIDTH(8)) state_sync_flops (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .d     (state),
        .q     (state_sync)
    );

    // ------------------------------------------------------------------------
    // Sequencer and gears
    // ------------------------------------------------------------------------
    sequencer sequencer (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .trim_enable    (trim_enable),
        .start_wait     (start_wait),
        .start_gear     (start_gear),
        .preset_coarse  (preset_coarse),
        .trim_done      (trim_done),
        .lock_event     (lock_event),
        .sum_loss       (sum_loss),
        .slip           (slip),
        .load           (load),
        .trim_start     (trim_start),
        .integrate      (integrate),
        .detect         (detect),
        .detect_restart (detect_restart),
        .preload_add    (preload_add),
        .preload_remove (preload_remove),
        .coarse         (coarse_held),
        .prop_en        (prop_en),
        .div_rst        (div_rst),
        .tracking       (tracking),
        .locked         (locked),
        .lol            (lol)
    );

    // ------------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------------
    integral_path integral (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .load           (load),
        .preset_fine    (preset_fine),
        .preset_sub     (preset_sub),
        .run            (integrate),
        .dec            (dec),
        .dec_d          (dec_d),
        .gain           (tracking ? ki_trk : ki_acq),
        .preload_add    (preload_add),
        .preload_remove (preload_remove),
        .preload        (shift_preload),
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
        .dec         (dec),
        .dec_d       (dec_d),
        .code        (code),
        .state       (state_sync),
        .win_len     (win_len),
        .sum_limit   (sum_limit),
        .run_limit   (run_limit),
        .span_limit  (tracking ? span_trk : span_acq),
        .lol_limit   (lol_limit),
        .window_end  (window_end),
        .window_pass (window_pass),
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
        .knee_found  (),
        .busy        (),
        .done        (trim_done)
    );

endmodule
