// ---------------------------------------------------------------------------
// extra_pin.v        inverter u1 given a pin B
// ---------------------------------------------------------------------------

module extra (A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .B(A), .Y(Y));
endmodule
