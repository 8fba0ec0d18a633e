// ----------------------------------------------------------------------------
// band_search.sv
// Coarse band and fine code search by counting
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module band_search (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       start,
    input  logic       stop,
    input  logic [7:0] count_len,
    input  logic [7:0] count_gap,
    input  logic [5:0] fine_offset,

    input  logic [3:0] index,
    input  logic       valid,

    output logic       set,
    output logic [4:0] set_coarse,
    output logic [5:0] set_fine,
    output logic [3:0] set_sub,

    output logic       busy,
    output logic       done,
    output logic       no_band,
    output logic       stopped,
    output logic [4:0] band,
    output logic [7:0] residual
);

    localparam logic [4:0] COARSE_MID = 5'd16;
    localparam logic [5:0] FINE_MID   = 6'd16;
    localparam logic [3:0] SUB_MID    = 4'd8;

    // The neighbour check's count makes the first fine correction and a
    // count is about one cell, so three fine windows are enough from half a
    // band away, for fine steps of 1.6 to 2.6 MHz against a 2.44 MHz count.
    localparam logic [2:0] FINE_LAST  = 3'd2;

    typedef enum logic [1:0] {
        IDLE      = 2'd0,
        COARSE    = 2'd1,
        NEIGHBOUR = 2'd2,
        FINE      = 2'd3
    } stage_t;

    stage_t             stage;
    logic        [2:0]  step;
    logic               counting;
    logic        [7:0]  remaining;
    logic        [3:0]  last_index;
    logic signed [7:0]  sum;
    logic        [4:0]  coarse;
    logic        [5:0]  fine;
    logic signed [7:0]  first_error;
    logic               still;

    // ------------------------------------------------------------------------
    // Starting fine code
    // ------------------------------------------------------------------------
    logic signed [7:0] fine_sum;
    logic        [5:0] fine_start;

    assign fine_sum   = $signed({2'b00, FINE_MID}) + $signed({{2{fine_offset[5]}}, fine_offset});
    assign fine_start = (fine_sum < 8'sd0) ? 6'd0 : (fine_sum > 8'sd32) ? 6'd32 : 6'(fine_sum);

    // ------------------------------------------------------------------------
    // Counting window
    // ------------------------------------------------------------------------
    // The window opens count_gap clocks after the codes change. Two of those
    // clocks are the state synchroniser's, so a gap below two would count
    // states taken before the change.
    //
    // The coarse trials use only the sign of the error, and a band is about
    // 30 MHz, so they count a quarter of count_len (9.8 MHz a count at 64).
    // A trial within a count of the target can take either side, which still
    // ends on the band nearest the target or the one below it, as the
    // neighbour check expects.
    //
    // At lock the state advances 32 steps a control clock, which is 0 modulo
    // 16, so the signed 4-bit difference of two samples is the advance's
    // error in 2.5 GHz cycles, unwrapped while the DCO is within 25 % of its
    // target. The sum saturates at 127 counts, far beyond any band's reach.
    logic        [7:0] gap;
    logic        [7:0] coarse_len;
    logic              window_end;
    logic        [3:0] sample;
    logic        [3:0] advance;
    logic signed [8:0] total;
    logic signed [7:0] error_now;

    assign gap        = (count_gap < 8'd2) ? 8'd2 : count_gap;
    assign coarse_len = (count_len < 8'd4) ? 8'd1 : count_len >> 2;
    assign window_end = busy && !stop && counting && (remaining <= 8'd1);
    assign sample     = valid ? index : last_index;
    assign advance    = sample - last_index;
    assign total      = $signed({sum[7], sum}) + $signed({{5{advance[3]}}, advance});
    assign error_now  = !counting ? 8'sd0 :
                        (total > 9'sd127) ? 8'sd127 : (total < -9'sd127) ? -8'sd127 : 8'(total);

    // ------------------------------------------------------------------------
    // Neighbour choice
    // ------------------------------------------------------------------------
    logic [4:0] neighbour;
    logic       take_neighbour;
    logic [6:0] error_size;
    logic [6:0] first_size;

    function automatic logic [6:0] absolute(input logic signed [7:0] value);
        absolute = (value < 8'sd0) ? 7'(-value) : 7'(value);
    endfunction

    assign neighbour      = (coarse == 5'd31) ? 5'd30 : coarse + 5'd1;
    assign error_size     = absolute(error_now);
    assign first_size     = absolute(first_error);
    assign take_neighbour = error_size < first_size;

    // ------------------------------------------------------------------------
    // Fine correction
    // ------------------------------------------------------------------------
    // A count unit is 2.44 MHz at count_len 64, a little over one fine cell,
    // so the fine code moves one cell a count there. Longer windows scale
    // the count down by a shift. After the neighbour check the correction
    // starts from the chosen band's count.
    logic        [1:0] shift;
    logic signed [7:0] error_used;
    logic        [6:0] scaled;
    logic signed [8:0] moved;
    logic        [5:0] fine_moved;
    logic              unconverged;

    assign shift       = (count_len >= 8'd192) ? 2'd2 : (count_len >= 8'd96) ? 2'd1 : 2'd0;
    assign error_used  = (stage == NEIGHBOUR && !take_neighbour) ? first_error : error_now;
    assign scaled      = absolute(error_used) >> shift;
    assign moved       = (error_used < 8'sd0) ? $signed({3'd0, fine}) + $signed({2'd0, scaled})
                                              : $signed({3'd0, fine}) - $signed({2'd0, scaled});
    assign fine_moved  = (moved < 9'sd0) ? 6'd0 : (moved > 9'sd32) ? 6'd32 : 6'(moved);
    assign unconverged = (scaled >= 7'd2);

    // ------------------------------------------------------------------------
    // Failed searches
    // ------------------------------------------------------------------------
    // A last fine step that runs past either end of the bank leaves a
    // residual that the integral cannot take out, so the band is refused.
    //
    // A stopped DCO or divider freezes the state, and a frozen state reads
    // exactly like a DCO on frequency, so every trial reads zero. A live DCO
    // cannot read zero on the coarse trials of steps 2 and 3, which always
    // lie two bands apart, and on both neighbour trials, which lie one band
    // apart. A zero count is within one count of the target (9.8 MHz on a
    // coarse trial and 2.4 MHz on a neighbour trial at count_len 64), while
    // bands step by at least 21.6 MHz (bottom of the bank at the largest
    // capacitance). Each pair alone rules out a live DCO down to count_len
    // 32 (coarse) and 16 (neighbour).
    logic clamped;
    logic still_next;

    assign clamped    = (moved < 9'sd0) || (moved > 9'sd32);
    assign still_next = still && (error_now == 8'sd0);

    // ------------------------------------------------------------------------
    // Search steps
    // ------------------------------------------------------------------------
    // The next codes go out combinationally on the edge that ends a window,
    // so they are registered with the bank lines on that edge and the next
    // window starts from it.
    logic [4:0] coarse_next;
    logic [5:0] fine_next;
    logic [3:0] sub_next;
    logic       failed;

    always_comb begin
        coarse_next = coarse;
        fine_next   = fine;
        sub_next    = SUB_MID;
        failed      = 1'b0;

        if (start) begin
            coarse_next = COARSE_MID;
            fine_next   = fine_start;
        end else if (window_end) begin
            case (stage)
                COARSE: begin
                    if (error_now > 8'sd0)
                        coarse_next[3'd4 - step] = 1'b0;
                    if (step != 3'd4)
                        coarse_next[3'd3 - step] = 1'b1;
                    fine_next = fine_start;
                end

                NEIGHBOUR: begin
                    if (step == 3'd0) begin
                        coarse_next = neighbour;
                    end else begin
                        if (!take_neighbour)
                            coarse_next = band;
                        fine_next = fine_moved;
                    end
                end

                FINE: begin
                    fine_next = fine_moved;
                    if (step == FINE_LAST)
                        failed = unconverged || clamped || still;
                end

                default: ;
            endcase

            if (failed) begin
                coarse_next = COARSE_MID;
                fine_next   = FINE_MID;
            end
        end
    end

    assign set        = (start && !stop) || window_end;
    assign set_coarse = coarse_next;
    assign set_fine   = fine_next;
    assign set_sub    = sub_next;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage       <= IDLE;
            step        <= '0;
            counting    <= 1'b0;
            remaining   <= '0;
            last_index  <= '0;
            sum         <= '0;
            coarse      <= COARSE_MID;
            fine        <= FINE_MID;
            first_error <= '0;
            still       <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            no_band     <= 1'b0;
            stopped     <= 1'b0;
            band        <= COARSE_MID;
            residual    <= '0;
        end else begin
            last_index <= sample;
            done       <= 1'b0;

            if (stop) begin
                stage <= IDLE;
                busy  <= 1'b0;
            end else if (set) begin
                counting  <= 1'b0;
                remaining <= gap;
                sum       <= '0;
            end else if (busy) begin
                sum <= error_now;
                if (!counting && remaining <= 8'd1) begin
                    counting  <= 1'b1;
                    remaining <= (stage == COARSE) ? coarse_len : count_len;
                end else begin
                    remaining <= remaining - 8'd1;
                end
            end

            if (start && !stop) begin
                stage   <= COARSE;
                step    <= '0;
                busy    <= 1'b1;
                no_band <= 1'b0;
                stopped <= 1'b0;
                still   <= 1'b1;
            end else if (window_end) begin
                residual <= error_now;
                if ((stage == COARSE && step >= 3'd2) || stage == NEIGHBOUR)
                    still <= still_next;

                case (stage)
                    COARSE: begin
                        if (step == 3'd4) begin
                            stage <= NEIGHBOUR;
                            step  <= '0;
                            band  <= coarse_next;
                        end else begin
                            step <= step + 3'd1;
                        end
                    end

                    NEIGHBOUR: begin
                        if (step == 3'd0) begin
                            first_error <= error_now;
                            step        <= 3'd1;
                        end else begin
                            stage <= FINE;
                            step  <= '0;
                            band  <= coarse_next;
                        end
                    end

                    FINE: begin
                        if (step == FINE_LAST) begin
                            stage   <= IDLE;
                            busy    <= 1'b0;
                            done    <= 1'b1;
                            no_band <= failed;
                            stopped <= still;
                            band    <= coarse_next;
                        end else begin
                            step <= step + 3'd1;
                        end
                    end

                    default: ;
                endcase
            end

            if (set) begin
                coarse <= coarse_next;
                fine   <= fine_next;
            end
        end
    end

endmodule
