`timescale 1ns/1ps

module row_decoder (
    input  logic [3:0]  address,
    output logic [15:0] row
);

    assign row = 16'b1 << address;

endmodule
