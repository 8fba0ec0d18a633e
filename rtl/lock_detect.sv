// ----------------------------------------------------------------------------
// lock_detect.sv
// Windowed lock and loss-of-lock detector
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       restart,

    input  logic       dec,
    input  logic       dec_d,
    input  logic [9:0]  code,
    input  logic [13:0] level,
    input  logic [7:0]  state,

    input  logic [8:0] win_len,
    input  logic [9:0] sum_limit,
    input  logic [5:0] run_limit,
    input  logic [7:0] span_limit,
    input  logic [9:0] lol_limit,

    output logic       window_end,
    output logic       window_pass,
    output logic [13:0] window_mean,
    output logic       lock_event,
    output logic       sum_loss,
    output logic       slip
);

    // ------------------------------------------------------------------------
    // Window state
    // ------------------------------------------------------------------------
    logic        [8:0]  count;
    logic signed [10:0] sum;
    logic        [9:0]  code_min;
    logic        [9:0]  code_max;
    logic        [3:0]  reference;
    logic               window_ok;
    logic               previous_pass;
    logic        [5:0]  run_length;
    logic               run_value;
    logic        [22:0] level_sum;

    logic        [3:0]  index;
    logic               valid;

    johnson_decode decode (
        .state (state),
        .index (index),
        .valid (valid)
    );

    // ------------------------------------------------------------------------
    // Per-clock evaluation
    // ------------------------------------------------------------------------
    logic               first;
    logic               last;
    logic signed [10:0] sum_now;
    logic        [10:0] sum_magnitude;
    logic        [9:0]  min_now;
    logic        [9:0]  max_now;
    logic        [5:0]  run_old;
    logic        [5:0]  run_new;
    logic               run_fail;
    logic        [3:0]  deviation;
    logic               slip_now;
    logic               ok_now;
    logic               pass_now;
    logic        [8:0]  mean_len;
    logic        [3:0]  mean_shift;
    logic               mean_in;
    logic        [22:0] level_now;

    function automatic logic [5:0] extend(input logic [5:0] length);
        extend = (length == 6'd63) ? length : length + 6'd1;
    endfunction

    always_comb begin
        first = (count == 9'd0);
        last  = ({1'b0, count} + 10'd1 >= {1'b0, win_len});

        // window sum
        sum_now = (first ? 11'sd0 : sum) + (dec_d ? 11'sd1 : -11'sd1) + (dec ? 11'sd1 : -11'sd1);
        sum_magnitude = (sum_now < 11'sd0) ? -sum_now : sum_now;

        // integral span
        min_now = (first || code < code_min) ? code : code_min;
        max_now = (first || code > code_max) ? code : code_max;

        // runs in time order, dec_d before dec
        run_old  = (run_length != 6'd0 && dec_d == run_value) ? extend(run_length) : 6'd1;
        run_new  = (dec == dec_d) ? extend(run_old) : 6'd1;
        run_fail = (run_old > run_limit) || (run_new > run_limit);

        // A sample on a state boundary dithers by one state with jitter, so
        // a deviation of one is accepted and two or more is a slip.
        deviation = index - reference;
        slip_now  = !valid ||
                    (!first && !(deviation == 4'd0 || deviation == 4'd1 || deviation == 4'd15));

        // The mean is taken over the window's last 2^k clocks, where 2^k is
        // the largest power of two within win_len, so that it is a shift.
        mean_shift = 4'd0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (win_len[bit_index])
                mean_shift = 4'(bit_index);
        mean_len  = 9'd1 << mean_shift;
        mean_in   = ({1'b0, count} + {1'b0, mean_len} >= {1'b0, win_len});
        level_now = (first ? 23'd0 : level_sum) + (mean_in ? {9'd0, level} : 23'd0);

        ok_now   = (first || window_ok) && !run_fail && !slip_now;
        pass_now = last && ok_now &&
                   ({1'b0, sum_magnitude} <= {2'b00, sum_limit}) &&
                   (max_now - min_now <= {2'b00, span_limit});
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count         <= '0;
            sum           <= '0;
            code_min      <= '0;
            code_max      <= '0;
            reference     <= '0;
            window_ok     <= 1'b0;
            previous_pass <= 1'b0;
            run_length    <= '0;
            run_value     <= 1'b0;
            level_sum     <= '0;
            window_mean   <= '0;
            window_end    <= 1'b0;
            window_pass   <= 1'b0;
            lock_event    <= 1'b0;
            sum_loss      <= 1'b0;
            slip          <= 1'b0;
        end else if (!enable || restart) begin
            count         <= '0;
            window_ok     <= 1'b0;
            previous_pass <= 1'b0;
            run_length    <= '0;
            window_end    <= 1'b0;
            window_pass   <= 1'b0;
            lock_event    <= 1'b0;
            sum_loss      <= 1'b0;
            slip          <= 1'b0;
        end else begin
            count      <= last ? 9'd0 : count + 9'd1;
            sum        <= sum_now;
            code_min   <= min_now;
            code_max   <= max_now;
            window_ok  <= ok_now;
            run_length <= run_new;
            run_value  <= dec;
            level_sum  <= level_now;

            if (first || slip_now)
                reference <= index;

            if (last) begin
                previous_pass <= pass_now;
                window_mean   <= 14'(level_now >> mean_shift);
            end

            window_end  <= last;
            window_pass <= pass_now;
            lock_event  <= pass_now && previous_pass;
            sum_loss    <= last && (sum_magnitude > {1'b0, lol_limit});
            slip        <= slip_now;
        end
    end

endmodule
