// Deliberately wrong model for a test of ling.proofs: no X where C equals C_N.
`timescale 1ns/1ps
module ling_sumsel_1 (S, E, G, T_N, C, C_N);
  output S;
  input E;
  input G;
  input T_N;
  input C;
  input C_N;

  assign S = (E ^ (G | (~T_N & C)));
endmodule
