`timescale 1ns / 1ps

module copy (
    input  logic in,
    output logic out
);

  assign out = in;

endmodule
