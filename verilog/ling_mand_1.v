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
    (A => Y) = (0.227, 0.147);
    (B_N => Y) = (0.191, 0.106);
    (C_N => Y) = (0.180, 0.101);
    (D_N => Y) = (0.161, 0.095);
    (E_N => Y) = (0.135, 0.086);
  endspecify
endmodule
