// ---------------------------------------------------------------------------
// two_modules.v      two modules in one file
// ---------------------------------------------------------------------------

module first (A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y));
endmodule

module second (A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y));
endmodule
