// ----------------------------------------------------------------------------
// johnson_decode.sv
// Divide-by-16 Johnson state to phase index
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module johnson_decode (
    input  logic [7:0] state,
    output logic [3:0] index,
    output logic       valid
);

    always_comb begin
        valid = 1'b1;
        case (state)
            8'b0000_0000: index = 4'd0;
            8'b0000_0001: index = 4'd1;
            8'b0000_0011: index = 4'd2;
            8'b0000_0111: index = 4'd3;
            8'b0000_1111: index = 4'd4;
            8'b0001_1111: index = 4'd5;
            8'b0011_1111: index = 4'd6;
            8'b0111_1111: index = 4'd7;
            8'b1111_1111: index = 4'd8;
            8'b1111_1110: index = 4'd9;
            8'b1111_1100: index = 4'd10;
            8'b1111_1000: index = 4'd11;
            8'b1111_0000: index = 4'd12;
            8'b1110_0000: index = 4'd13;
            8'b1100_0000: index = 4'd14;
            8'b1000_0000: index = 4'd15;
            default: begin
                index = 4'd0;
                valid = 1'b0;
            end
        endcase
    end

endmodule
