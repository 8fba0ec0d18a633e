// ----------------------------------------------------------------------------
// integral_path.sv
// Integral accumulator and fine/sub bank split
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module integral_path (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        load,
    input  logic [5:0]  preset_fine,
    input  logic [3:0]  preset_sub,

    input  logic        run,
    input  logic        dec,
    input  logic        dec_d,
    input  logic [7:0]  gain,
    input  logic        preload_add,
    input  logic        preload_remove,
    input  logic [7:0]  preload,
    input  logic [13:0] window_mean,

    output logic [13:0] level,
    output logic [9:0]  code,
    output logic [31:0] fine,
    output logic [3:0]  sub
);

    // ------------------------------------------------------------------------
    // Accumulator
    // ------------------------------------------------------------------------
    // Held in 1/16 sub LSB. The top is integer 527 with every fraction bit set,
    // so the integer part saturates at 527 and fine 32 still carries sub 0..15.
    localparam logic [13:0] TOP = 14'd8447;

    logic        [13:0] accumulator;
    logic        [13:0] target;
    logic        [5:0]  preset_count;
    logic signed [15:0] step;
    logic signed [15:0] offset;
    logic signed [15:0] total;

    always_comb begin
        preset_count = (preset_fine > 6'd32) ? 6'd32 : preset_fine;

        // two decisions, each +1 (dec = 1) or -1
        case ({dec_d, dec})
            2'b11:   step =  $signed({7'd0, gain, 1'b0});
            2'b00:   step = -$signed({7'd0, gain, 1'b0});
            default: step = 16'sd0;
        endcase

        if (preload_add)
            offset =  $signed({8'd0, preload});
        else if (preload_remove)
            offset = -$signed({8'd0, preload});
        else
            offset = 16'sd0;

        // The acquisition code dithers by up to 1.5 sub LSB, beyond the
        // tracking prop's reach, so the shift starts from the last window's
        // mean rather than from wherever the dither left the code.
        if (preload_add)
            total = $signed({2'b00, window_mean}) + offset;
        else
            total = $signed({2'b00, accumulator}) + step + offset;

        if (load)
            target = {preset_count, preset_sub, 4'b0000};
        else if (total < 16'sd0)
            target = 14'd0;
        else if (total > $signed({2'b00, TOP}))
            target = TOP;
        else
            target = 14'(total);
    end

    // ------------------------------------------------------------------------
    // Registers and bank split
    // ------------------------------------------------------------------------
    // fine and sub are registered from the same next value as the
    // accumulator, so the code lines change together and without glitches.
    function automatic logic [31:0] thermometer(input logic [5:0] count);
        for (int i = 0; i < 32; i++)
            thermometer[i] = (i < count);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            fine        <= '0;
            sub         <= '0;
        end else if (load || run) begin
            accumulator <= target;
            fine        <= thermometer(target[13:8]);
            sub         <= target[7:4];
        end
    end

    assign level = accumulator;
    assign code  = accumulator[13:4];

endmodule
