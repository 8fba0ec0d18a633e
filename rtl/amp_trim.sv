// ----------------------------------------------------------------------------
// amp_trim.sv
// Tail code SAR against the amplitude comparator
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

    // Knee selection is not in this revision: the SAR trims at amp_target.
    assign target     = amp_target;
    assign knee_found = 1'b0;

    logic [2:0] bit_index;
    logic [7:0] wait_count;
    logic [7:0] wait_clocks;

    // amp_hi is sampled step_clocks edges after the trial bit is set. The
    // comparator decided one edge earlier, so the swing settles for
    // step_clocks - 1 clocks. Two is the least that samples the trial code
    // rather than the previous one.
    assign wait_clocks = (step_clocks < 8'd2) ? 8'd2 : step_clocks;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tail       <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            bit_index  <= '0;
            wait_count <= '0;
        end else if (start) begin
            tail       <= 6'b100000;
            busy       <= 1'b1;
            done       <= 1'b0;
            bit_index  <= 3'd5;
            wait_count <= 8'd1;
        end else if (load) begin
            tail       <= preset_tail;
            busy       <= 1'b0;
            done       <= 1'b0;
        end else if (busy) begin
            if (wait_count >= wait_clocks) begin
                if (amp_hi)
                    tail[bit_index] <= 1'b0;

                if (bit_index == 3'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    bit_index           <= bit_index - 3'd1;
                    tail[bit_index - 1] <= 1'b1;
                    wait_count          <= 8'd1;
                end
            end else begin
                wait_count <= wait_count + 8'd1;
            end
        end
    end

endmodule
