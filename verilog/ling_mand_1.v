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
endmodule
