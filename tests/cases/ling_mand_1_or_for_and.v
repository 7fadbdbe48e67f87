// Deliberately wrong model for a test of ling.proofs: | in place of the first &.
`timescale 1ns/1ps
module ling_mand_1 (Y, A, B_N, C_N, D_N, E_N);
  output Y;
  input A;
  input B_N;
  input C_N;
  input D_N;
  input E_N;

  assign Y = ((((A | ~B_N) & ~C_N) & ~D_N) & ~E_N);
endmodule
