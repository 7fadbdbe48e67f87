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

  // Liberty at typ_1p20V_25C, input slew 0.06 ns, load 0.015 pF
  specify
    (A => G_N) = (0.087, 0.085);
    (B => G_N) = (0.091, 0.094);
    (A => T_N) = (0.112, 0.070);
    (B => T_N) = (0.114, 0.074);
    (A => P) = (0.152, 0.125);
    (B => P) = (0.155, 0.129);
  endspecify
endmodule
