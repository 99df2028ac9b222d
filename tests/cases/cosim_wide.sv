`timescale 1ns / 1ps

module wide (
    input  logic in,
    input  logic enable,
    output logic out
);

  assign out = in & enable;

endmodule
