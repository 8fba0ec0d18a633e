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
    // The registers stay at their reset values, the parameters above, and
    // the APB port is idle.
    pll_ctrl #(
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
    ) pll_ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .dec      (dec),
        .dec_d    (dec_d),
        .state    (state),
        .amp_hi   (amp_hi),
        .psel     (1'b0),
        .penable  (1'b0),
        .pwrite   (1'b0),
        .paddr    (8'd0),
        .pwdata   (32'd0),
        .prdata   (),
        .pready   (),
        .pslverr  (),
        .coarse   (coarse),
        .fine     (fine),
        .sub      (sub),
        .tail     (tail),
        .prop_en  (prop_en),
        .target   (target),
        .div_rst  (div_rst),
        .locked   (locked),
        .tracking (tracking),
        .trim_done (trim_done),
        .lol      (lol),
        .slip     (slip)
    );

endmodule
