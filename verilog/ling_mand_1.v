// ling_mand_1: special AND, A inverted into a NOR5
// Written by ling.generate from the cell description in ling/library.py. Do not edit.
`timescale 1ns/1ps
module ling_mand_1 (Y, A, B_N, C_N, D_N, E_N);
  output Y;
  input A;
  input B_N;
  input C_N;
  input D_N;
  input E_N;

  assign Y = ((((A & ~B_N) & ~C_N) & ~D_N) & ~E_N);

  // Liberty at typ_1p20V_25C, input slew 0.06 ns, load 0.015 pF
  specify
    (A => Y) = (0.225, 0.146);
    (B_N => Y) = (0.188, 0.105);
    (C_N => Y) = (0.177, 0.100);
    (D_N => Y) = (0.159, 0.094);
    (E_N => Y) = (0.133, 0.085);
  endspecify
endmodule
