// ---------------------------------------------------------------------------
// open_pin.v         pin B of u1 connected to nothing
// ---------------------------------------------------------------------------

module open (A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__nand2_1 u1 (.A(A), .B(), .Y(Y));
endmodule
