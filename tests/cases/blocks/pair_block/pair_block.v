// ---------------------------------------------------------------------------
// pair_block.v       a2bb2o_2 driving ebufn_8, the CI gray box
// ---------------------------------------------------------------------------

// Asymmetric output trunk Z_W and Z_E
// Two-port input A on a T trunk
// Output X also feeds u2, cut at the driver

module pair_block (A, B, C, OE_B, X, Z);
  input A;
  input B;
  input C;
  input OE_B;
  output X;
  output Z;

  sky130_fd_sc_hd__a2bb2o_2 u1 (.A1_N(A), .A2_N(B), .B1(C), .B2(1'b1), .X(X));
  sky130_fd_sc_hd__ebufn_8 u2 (.A(X), .TE_B(OE_B), .Z(Z));
endmodule
