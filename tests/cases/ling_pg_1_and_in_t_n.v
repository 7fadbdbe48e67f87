// Deliberately wrong model for a test of ling.proofs: T_N with & in place of |.
`timescale 1ns/1ps
module ling_pg_1 (G_N, T_N, P, A, B);
  output G_N;
  output T_N;
  output P;
  input A;
  input B;

  assign G_N = ~(A & B);
  assign T_N = ~(A & B);
  assign P = (A ^ B);
endmodule
