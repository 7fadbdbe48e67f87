// Deliberately wrong model for a test of ling.proofs: (A1 & B1) in place of (A1 | B1).
`timescale 1ns/1ps
module ling_h_1 (H_N, A0, A1, A2, A3, B0, B1, B2, B3);
  output H_N;
  input A0;
  input A1;
  input A2;
  input A3;
  input B0;
  input B1;
  input B2;
  input B3;

  assign H_N = ~(((A3 & B3) | (A2 & B2)) | ((A2 | B2) & ((A1 & B1) | (((A1 & B1) & A0) & B0))));
endmodule
