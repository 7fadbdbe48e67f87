// ling_pg_1: bit generate, transmit and propagate
// Written by ling.generate from the cell description in ling/library.py. Do not edit.
`timescale 1ns/1ps
module ling_pg_1 (G_N, T_N, P, A, B);
  output G_N;
  output T_N;
  output P;
  input A;
  input B;

  assign G_N = ~(A & B);
  assign T_N = ~(A | B);
  assign P = (A ^ B);
endmodule
