// ---------------------------------------------------------------------------
// pair_harness.v     one input, output Y at two ports
// ---------------------------------------------------------------------------

module pair_harness (A_W, Y_W, Y_E);
  input A_W;
  output Y_W;
  output Y_E;
  wire A;
  assign A = A_W;
  wire Y;
  assign Y_W = Y;
  assign Y_E = Y;
  pair core (.A(A), .Y(Y));
endmodule
