// ---------------------------------------------------------------------------
// assigned.v         nets joined by continuous assignments
// ---------------------------------------------------------------------------

module assigned (A, Y, Z);
  input A;
  output Y, Z;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  assign n2 = n1;
  assign Z = n1;
  sky130_fd_sc_hd__inv_1 u2 (.A(n2), .Y(Y));
endmodule
