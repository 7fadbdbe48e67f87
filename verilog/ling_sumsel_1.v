// ling_sumsel_1: sum select of bit 3, carry in both polarities
// Written by ling.generate from the cell description in ling/library.py. Do not edit.
`timescale 1ns/1ps
module ling_sumsel_1 (S, E, G, T_N, C, C_N);
  output S;
  input E;
  input G;
  input T_N;
  input C;
  input C_N;

  assign S = (C ^ C_N) ? (E ^ (G | (~T_N & C))) : 1'bx;
endmodule
