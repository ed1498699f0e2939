// ---------------------------------------------------------------------------
// feedthrough.v      input trunk tapped twice, refused by the cut
// ---------------------------------------------------------------------------

// Input IN tapped between its ports
// No single boundary node

module feedthrough (IN, OUT1, OUT2);
  input IN;
  output OUT1;
  output OUT2;

  sky130_fd_sc_hd__inv_1 u1 (.A(IN), .Y(OUT1));
  sky130_fd_sc_hd__inv_1 u2 (.A(IN), .Y(OUT2));
endmodule
