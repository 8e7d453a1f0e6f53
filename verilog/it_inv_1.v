// Inverter, one unit of drive.
`timescale 1ns / 1ps
module it_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
