// ---------------------------------------------------------------------------
// nocell.v           instance u3 of a cell outside the library
// ---------------------------------------------------------------------------

module outside (A, Y);
  input A;
  output Y;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__nocell_1 u3 (.A(n2), .Y(Y));
endmodule
