// ---------------------------------------------------------------------------
// good.v             two gates with constant inputs
// ---------------------------------------------------------------------------

module pair (A, B, Y);
  input A;
  input B;
  output Y;
  wire n1, spare;

  sky130_fd_sc_hd__nand2_1 u2 (.A(A), .B(1'b1), .Y(n1));
  sky130_fd_sc_hd__nor2_1 u10 (.A(n1), .B(1'b0), .Y(Y));
  sky130_fd_sc_hd__inv_1 u1 (.A(B), .Y(spare));
endmodule
