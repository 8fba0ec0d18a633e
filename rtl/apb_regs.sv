// ----------------------------------------------------------------------------
// apb_regs.sv
// APB3 register block of pll_ctrl
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module apb_regs #(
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

    // APB3 slave, pclk is clk
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control
    output logic        manual,
    output logic        start_gear,
    output logic        trim_enable,
    output logic        knee_enable,
    output logic        lol_search,
    output logic        restart,
    output logic        lol_clear,
    output logic        timeout_clear,
    output logic [4:0]  preset_coarse,
    output logic [5:0]  preset_fine,
    output logic [3:0]  preset_sub,
    output logic [5:0]  preset_tail,
    output logic [7:0]  start_wait,
    output logic [7:0]  trim_step,
    output logic [2:0]  amp_target,
    output logic [7:0]  count_len,
    output logic [7:0]  count_gap,
    output logic [5:0]  fine_offset,
    output logic [7:0]  ki_acq,
    output logic [7:0]  ki_trk,
    output logic [7:0]  shift_preload,
    output logic [8:0]  win_len,
    output logic [5:0]  run_limit,
    output logic [9:0]  sum_limit,
    output logic [9:0]  lol_limit,
    output logic [7:0]  span_acq,
    output logic [7:0]  span_trk,
    output logic [7:0]  acq_limit,

    // status
    input  logic        locked,
    input  logic        tracking,
    input  logic        lol,
    input  logic        no_band,
    input  logic        stopped,
    input  logic        acq_timeout,
    input  logic        trim_done,
    input  logic        knee_found,
    input  logic        search_busy,
    input  logic        div_rst,
    input  logic [2:0]  target,
    input  logic [2:0]  phase,
    input  logic [4:0]  coarse,
    input  logic [9:0]  code,
    input  logic [3:0]  prop_en,
    input  logic [5:0]  tail,
    input  logic [4:0]  band,
    input  logic [7:0]  residual
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------
    localparam logic [5:0] CTRL   = 6'h00;
    localparam logic [5:0] PRESET = 6'h01;
    localparam logic [5:0] TRIM   = 6'h02;
    localparam logic [5:0] SEARCH = 6'h03;
    localparam logic [5:0] GAIN   = 6'h04;
    localparam logic [5:0] WINDOW = 6'h05;
    localparam logic [5:0] LIMIT  = 6'h06;
    localparam logic [5:0] SPAN   = 6'h07;
    localparam logic [5:0] STATUS = 6'h08;
    localparam logic [5:0] CODES  = 6'h09;
    localparam logic [5:0] BAND   = 6'h0a;

    logic [5:0] word;
    logic       write;
    logic       mapped;
    logic [5:0] fine_count;
    logic [3:0] sub_code;

    assign word   = paddr[7:2];
    assign write  = psel && penable && pwrite;
    assign mapped = (word <= BAND);
    assign fine_count = code[9:4];
    assign sub_code   = code[3:0];
    assign pready  = 1'b1;
    assign pslverr = psel && penable && (!mapped || (pwrite && word > SPAN && word != STATUS));

    // ------------------------------------------------------------------------
    // Writable registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            manual        <= MANUAL;
            start_gear    <= START_GEAR;
            trim_enable   <= TRIM_ENABLE;
            knee_enable   <= KNEE_ENABLE;
            lol_search    <= LOL_SEARCH;
            preset_coarse <= PRESET_COARSE;
            preset_fine   <= PRESET_FINE;
            preset_sub    <= PRESET_SUB;
            preset_tail   <= PRESET_TAIL;
            start_wait    <= START_WAIT;
            trim_step     <= TRIM_STEP;
            amp_target    <= AMP_TARGET;
            count_len     <= COUNT_LEN;
            count_gap     <= COUNT_GAP;
            fine_offset   <= FINE_OFFSET;
            ki_acq        <= KI_ACQ;
            ki_trk        <= KI_TRK;
            shift_preload <= SHIFT_PRELOAD;
            win_len       <= WIN_LEN;
            run_limit     <= RUN_LIMIT;
            sum_limit     <= SUM_LIMIT;
            lol_limit     <= LOL_LIMIT;
            span_acq      <= SPAN_ACQ;
            span_trk      <= SPAN_TRK;
            acq_limit     <= ACQ_LIMIT;
            restart       <= 1'b0;
            lol_clear     <= 1'b0;
            timeout_clear <= 1'b0;
        end else begin
            restart       <= write && word == CTRL && pwdata[8];
            lol_clear     <= write && word == STATUS && pwdata[2];
            timeout_clear <= write && word == STATUS && pwdata[11];

            if (write) begin
                case (word)
                    CTRL: begin
                        manual      <= pwdata[0];
                        start_gear  <= pwdata[1];
                        trim_enable <= pwdata[2];
                        knee_enable <= pwdata[3];
                        lol_search  <= pwdata[4];
                    end
                    PRESET: begin
                        preset_coarse <= pwdata[4:0];
                        preset_fine   <= pwdata[13:8];
                        preset_sub    <= pwdata[19:16];
                        preset_tail   <= pwdata[29:24];
                    end
                    TRIM: begin
                        start_wait <= pwdata[7:0];
                        trim_step  <= pwdata[15:8];
                        amp_target <= pwdata[18:16];
                    end
                    SEARCH: begin
                        count_len   <= pwdata[7:0];
                        count_gap   <= pwdata[15:8];
                        fine_offset <= pwdata[21:16];
                    end
                    GAIN: begin
                        ki_acq        <= pwdata[7:0];
                        ki_trk        <= pwdata[15:8];
                        shift_preload <= pwdata[23:16];
                    end
                    WINDOW: begin
                        win_len   <= pwdata[8:0];
                        run_limit <= pwdata[21:16];
                        acq_limit <= pwdata[31:24];
                    end
                    LIMIT: begin
                        sum_limit <= pwdata[9:0];
                        lol_limit <= pwdata[25:16];
                    end
                    SPAN: begin
                        span_acq <= pwdata[7:0];
                        span_trk <= pwdata[15:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------
    // Read data is zero outside a selected transfer, so an idle bus with
    // unknown address lines leaves the output known.
    always_comb begin
        prdata = '0;
        if (psel) case (word)
            CTRL:   prdata = {27'd0, lol_search, knee_enable, trim_enable, start_gear, manual};
            PRESET: prdata = {2'd0, preset_tail, 4'd0, preset_sub, 2'd0, preset_fine, 3'd0, preset_coarse};
            TRIM:   prdata = {13'd0, amp_target, trim_step, start_wait};
            SEARCH: prdata = {10'd0, fine_offset, count_gap, count_len};
            GAIN:   prdata = {8'd0, shift_preload, ki_trk, ki_acq};
            WINDOW: prdata = {acq_limit, 2'd0, run_limit, 7'd0, win_len};
            LIMIT:  prdata = {6'd0, lol_limit, 6'd0, sum_limit};
            SPAN:   prdata = {16'd0, span_trk, span_acq};
            STATUS: prdata = {16'd0, div_rst, phase, acq_timeout, target, stopped, search_busy, knee_found,
                              trim_done, no_band, lol, tracking, locked};
            CODES:  prdata = {2'd0, tail, prop_en, sub_code, 2'd0, fine_count, 3'd0, coarse};
            BAND:   prdata = {16'd0, residual, 3'd0, band};
            default: prdata = '0;
        endcase
    end

endmodule
