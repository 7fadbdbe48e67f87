// Deliberately wrong model for a test of ling.proofs: (~T_N | C) in place of (~T_N & C).
`timescale 1ns/1ps
module ling_sumsel_1 (S, E, G, T_N, C, C_N);
  output S;
  input E;
  input G;
  input T_N;
  input C;
  input C_N;

  assign S = (C ^ C_N) ? ((E ^ (G | (~T_N | C)))) : 1'bx;
endmodule
