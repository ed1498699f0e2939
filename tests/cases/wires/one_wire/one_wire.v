// ---------------------------------------------------------------------------
// one_wire.v         one inverter with a met2 wire on each port
// ---------------------------------------------------------------------------

module one_wire (A, Y);
  input A;
  output Y;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y));
endmodule
