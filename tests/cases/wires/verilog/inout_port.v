// ---------------------------------------------------------------------------
// inout_port.v       port Z is inout
// ---------------------------------------------------------------------------

module bidirectional (A, Z);
  input A;
  inout Z;
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Z));
endmodule
