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

  // Liberty at typ_1p20V_25C, input slew 0.06 ns, load 0.015 pF
  specify
    (E => S) = (0.243, 0.210);
    (G => S) = (0.272, 0.217);
    (T_N => S) = (0.267, 0.201);
    (C => S) = (0.248, 0.164);
  endspecify
endmodule
