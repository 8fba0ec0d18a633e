// ----------------------------------------------------------------------------
// bus_sync.sv
// Two-flop synchroniser for a Gray-like bus
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Use it only on a bus in which one bit changes at a time (the Johnson state),
// so a sample taken during a change reads either the old or the new word.
module bus_sync #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule
