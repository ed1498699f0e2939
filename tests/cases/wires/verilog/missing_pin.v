// ---------------------------------------------------------------------------
// missing_pin.v      pin B of u1 not named
// ---------------------------------------------------------------------------

module missing (A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__nand2_1 u1 (.A(A), .Y(Y));
endmodule
