// ---------------------------------------------------------------------------
// dollar_net.v       a net named n$1
// ---------------------------------------------------------------------------

module pair (A, Y);
  input A;
  output Y;
  wire n$1;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n$1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n$1), .Y(Y));
endmodule
