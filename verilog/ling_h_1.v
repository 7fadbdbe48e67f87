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
endmodule
