// ----------------------------------------------------------------------------
// amp_trim.sv
// Tail code trim and knee selection
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module amp_trim (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       load,
    input  logic [5:0] preset_tail,
    input  logic       start,
    input  logic [7:0] step_clocks,
    input  logic       knee_enable,
    input  logic [2:0] amp_target,
    input  logic       amp_hi,

    output logic [5:0] tail,
    output logic [2:0] target,
    output logic       knee_found,
    output logic       busy,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Search windows
    // ------------------------------------------------------------------------
    // A setting above the lowest is searched over the WINDOW codes from the
    // previous setting's code up. A result on the window's top or on code 63
    // has no code above it that the comparator saw high, so it counts as a
    // setting the tail cannot reach.
    localparam int         SHORT_BITS = 3;
    localparam int         WINDOW     = 1 << SHORT_BITS;
    localparam logic [2:0] FULL_MSB   = 3'd5;
    localparam logic [2:0] SHORT_MSB  = 3'(SHORT_BITS - 1);

    logic [2:0] setting;
    logic       full;
    logic [2:0] bit_index;
    logic [7:0] wait_count;
    logic [7:0] wait_clocks;
    logic [5:0] base;
    logic [5:0] offset;
    logic [5:0] previous;
    logic [5:0] first_step;
    logic [6:0] limit;

    logic       over;
    logic       decide;
    logic       high;
    logic [5:0] kept;
    logic [5:0] result;
    logic [5:0] step;
    logic       reached;
    logic       linear;

    // amp_hi is sampled step_clocks edges after the trial bit is set. The
    // comparator decided one edge earlier, so the swing settles for
    // step_clocks - 1 clocks. Two is the least that samples the trial code
    // rather than the previous one.
    assign wait_clocks = (step_clocks < 8'd2) ? 8'd2 : step_clocks;

    // The level lines show amp_target until a knee selection starts, and the
    // selected setting once it has run.
    assign target = (knee_enable && (busy || done)) ? setting : amp_target;

    // ------------------------------------------------------------------------
    // Trial decision
    // ------------------------------------------------------------------------
    // A short-search trial above code 63 is not applied (the tail shows 63)
    // and reads as high, so the search never ends above the DAC.
    assign over = ({1'b0, base} + {1'b0, offset}) > 7'd63;

    always_comb begin
        decide    = busy && (wait_count >= wait_clocks);
        high      = amp_hi || over;
        kept      = high ? (offset & ~(6'd1 << bit_index)) : offset;
        result    = base + kept;
        step      = kept;
        reached   = (result != 6'd63) && (full || kept != 6'(WINDOW - 1));
        linear    = reached && ({1'b0, step} < limit);
    end

    function automatic logic [5:0] applied(input logic [5:0] from, input logic [5:0] trial);
        applied = (({1'b0, from} + {1'b0, trial}) > 7'd63) ? 6'd63 : from + trial;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Setting 0 (or amp_target without knee selection) takes a full 6-step
    // SAR. Each higher setting takes a short SAR from the code below. A
    // setting is kept while its code step is below twice the step in the
    // current-limited region: twice the first step plus one code at setting
    // 2, and the sum of the first two above it. Steps are whole codes, two or
    // three at the lowest settings, so a single first step carries a whole
    // code of quantisation; at setting 2 that code is allowed for, and above
    // it the sum halves the quantisation of one step. A step
    // equal to the limit has the knee inside it and is not kept, because the
    // limiter bends the curve gradually and at the fast corner every step up
    // to the top setting stayed within an inclusive limit. The first setting
    // that fails ends the selection on the one below.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tail       <= '0;
            setting    <= '0;
            knee_found <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            full       <= 1'b1;
            bit_index  <= '0;
            wait_count <= '0;
            base       <= '0;
            offset     <= '0;
            previous   <= '0;
            first_step <= '0;
            limit      <= '0;
        end else if (start) begin
            tail       <= 6'b100000;
            setting    <= knee_enable ? 3'd0 : amp_target;
            knee_found <= 1'b0;
            busy       <= 1'b1;
            done       <= 1'b0;
            full       <= 1'b1;
            bit_index  <= FULL_MSB;
            wait_count <= 8'd1;
            base       <= '0;
            offset     <= 6'b100000;
        end else if (load) begin
            tail       <= preset_tail;
            busy       <= 1'b0;
            done       <= 1'b0;
        end else if (decide) begin
            if (bit_index != 3'd0) begin
                // next trial bit
                offset     <= kept | (6'd1 << (bit_index - 3'd1));
                tail       <= applied(base, kept | (6'd1 << (bit_index - 3'd1)));
                bit_index  <= bit_index - 3'd1;
                wait_count <= 8'd1;
            end else if (!knee_enable) begin
                tail <= result;
                busy <= 1'b0;
                done <= 1'b1;
            end else if (full && !reached) begin
                // swing below the lowest setting at code 63
                tail       <= result;
                knee_found <= 1'b1;
                busy       <= 1'b0;
                done       <= 1'b1;
            end else if (!full && !(linear || (setting == 3'd1 && reached))) begin
                // knee between this setting and the one below
                tail       <= previous;
                setting    <= setting - 3'd1;
                knee_found <= 1'b1;
                busy       <= 1'b0;
                done       <= 1'b1;
            end else if (setting >= amp_target) begin
                // cap reached in the current-limited region
                tail <= result;
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                // next setting, searched from this code
                if (setting == 3'd1) begin
                    first_step <= step;
                    limit      <= {step, 1'b1};
                end else if (setting == 3'd2) begin
                    limit      <= {1'b0, first_step} + {1'b0, step};
                end
                previous   <= result;
                base       <= result;
                setting    <= setting + 3'd1;
                full       <= 1'b0;
                offset     <= 6'(WINDOW / 2);
                tail       <= applied(result, 6'(WINDOW / 2));
                bit_index  <= SHORT_MSB;
                wait_count <= 8'd1;
            end
        end else if (busy) begin
            wait_count <= wait_count + 8'd1;
        end
    end

endmodule
