// ling_h_1: Ling H of a 4-bit slice in one stage
// Written by ling.generate from the cell description in ling/library.py. Do not edit.
`timescale 1ns/1ps
module ling_h_1 (H_N, A0, B0, A1, B1, A2, B2, A3, B3);
  output H_N;
  input A0;
  input B0;
  input A1;
  input B1;
  input A2;
  input B2;
  input A3;
  input B3;

  assign H_N = ~(((A3 & B3) | (A2 & B2)) | ((A2 | B2) & ((A1 & B1) | (((A1 | B1) & A0) & B0))));

  // Liberty at typ_1p20V_25C, input slew 0.06 ns, load 0.015 pF
  specify
    (A0 => H_N) = (0.342, 0.239);
    (B0 => H_N) = (0.354, 0.243);
    (A1 => H_N) = (0.357, 0.262);
    (B1 => H_N) = (0.361, 0.253);
    (A2 => H_N) = (0.320, 0.200);
    (B2 => H_N) = (0.310, 0.213);
    (A3 => H_N) = (0.228, 0.129);
    (B3 => H_N) = (0.233, 0.131);
  endspecify
endmodule
