// ---------------------------------------------------------------------------
// case_clash.v       nets n and N
// ---------------------------------------------------------------------------

module pair (A, Y);
  input A;
  output Y;
  wire n, N;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n));
  sky130_fd_sc_hd__inv_1 u2 (.A(n), .Y(N));
  sky130_fd_sc_hd__inv_1 u3 (.A(N), .Y(Y));
endmodule
