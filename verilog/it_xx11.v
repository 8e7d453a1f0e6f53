// Exclusive OR and its complement, eleven transistors.
`timescale 1ns / 1ps
module it_xx11 (A, B, X, XN);
  input A;
  input B;
  output X;
  output XN;

  xor (X, A, B);
  xnor (XN, A, B);
endmodule
