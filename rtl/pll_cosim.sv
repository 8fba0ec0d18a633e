// ----------------------------------------------------------------------------
// pll_cosim.sv
// pll_ctrl wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps the first node of each port list to the port's MSB. The
// outputs are split at bit 32 because the Icarus shim carries one 32-bit word
// a port and drops the rest. Declared high part first, the two ports take the
// same node list as one 60-bit vector would.
module pll_cosim #(
    parameter bit         MANUAL        = 1'b1,
    parameter bit         START_GEAR    = 1'b0,
    parameter logic [4:0] PRESET_COARSE = 5'd16,
    parameter logic [5:0] PRESET_FINE   = 6'd16,
    parameter logic [3:0] PRESET_SUB    = 4'd0,
    parameter logic [5:0] PRESET_TAIL   = 6'd32,
    parameter bit         TRIM_ENABLE   = 1'b1,
    parameter logic [7:0] START_WAIT    = 8'd80,
    parameter bit         KNEE_ENABLE   = 1'b0,
    parameter logic [2:0] AMP_TARGET    = 3'd7,
    parameter logic [7:0] TRIM_STEP     = 8'd20,
    parameter logic [8:0] WIN_LEN       = 9'd128,
    parameter logic [7:0] KI_ACQ        = 8'd8,
    parameter logic [7:0] KI_TRK        = 8'd1,
    parameter logic [7:0] SHIFT_PRELOAD = 8'd38,
    parameter logic [9:0] SUM_LIMIT     = 10'd16,
    parameter logic [5:0] RUN_LIMIT     = 6'd10,
    parameter logic [7:0] SPAN_ACQ      = 8'd3,
    parameter logic [7:0] SPAN_TRK      = 8'd1,
    parameter logic [9:0] LOL_LIMIT     = 10'd64
) (
    input  wire [12:0]  digital_in,
    output wire [59:32] digital_out_high,
    output wire [31:0]  digital_out_low
);

    // ------------------------------------------------------------------------
    // Vector bit map
    // ------------------------------------------------------------------------
    wire        clk    = digital_in[0];
    wire        rst_n  = digital_in[1];
    wire        dec    = digital_in[2];
    wire        dec_d  = digital_in[3];
    wire        amp_hi = digital_in[4];
    wire [7:0]  state  = digital_in[12:5];

    wire [4:0]  coarse;
    wire [31:0] fine;
    wire [3:0]  sub;
    wire [5:0]  tail;
    wire [3:0]  prop_en;
    wire [2:0]  target;
    wire        div_rst;
    wire        locked;
    wire        tracking;
    wire        trim_done;
    wire        lol;
    wire        slip;

    assign {digital_out_high, digital_out_low} =
        {slip, lol, trim_done, tracking, locked, div_rst,
         target, prop_en, tail, sub, fine, coarse};

    // ------------------------------------------------------------------------
    // Control logic
    // ------------------------------------------------------------------------
    pll_ctrl pll_ctrl (
        .clk           (clk),
        .rst_n         (rst_n),
        .dec           (dec),
        .dec_d         (dec_d),
        .state         (state),
        .amp_hi        (amp_hi),
        .manual        (MANUAL),
        .start_gear    (START_GEAR),
        .preset_coarse (PRESET_COARSE),
        .preset_fine   (PRESET_FINE),
        .preset_sub    (PRESET_SUB),
        .preset_tail   (PRESET_TAIL),
        .trim_enable   (TRIM_ENABLE),
        .start_wait    (START_WAIT),
        .knee_enable   (KNEE_ENABLE),
        .amp_target    (AMP_TARGET),
        .trim_step     (TRIM_STEP),
        .win_len       (WIN_LEN),
        .ki_acq        (KI_ACQ),
        .ki_trk        (KI_TRK),
        .shift_preload (SHIFT_PRELOAD),
        .sum_limit     (SUM_LIMIT),
        .run_limit     (RUN_LIMIT),
        .span_acq      (SPAN_ACQ),
        .span_trk      (SPAN_TRK),
        .lol_limit     (LOL_LIMIT),
        .coarse        (coarse),
        .fine          (fine),
        .sub           (sub),
        .tail          (tail),
        .prop_en       (prop_en),
        .target        (target),
        .div_rst       (div_rst),
        .locked        (locked),
        .tracking      (tracking),
        .trim_done     (trim_done),
        .lol           (lol),
        .slip          (slip)
    );

endmodule
