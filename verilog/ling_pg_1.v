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
    (A => G_N) = (0.088, 0.086);
    (B => G_N) = (0.092, 0.095);
    (A => T_N) = (0.110, 0.069);
    (B => T_N) = (0.113, 0.074);
    (A => P) = (0.151, 0.124);
    (B => P) = (0.153, 0.127);
  endspecify
endmodule
