// Full adder, hybrid transmission-gate style, 21 transistors.
`timescale 1ns / 1ps
module it_fa21 (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
