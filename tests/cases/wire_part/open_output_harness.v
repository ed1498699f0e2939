// ---------------------------------------------------------------------------
// open_output_harness.v     the pair harness with an undriven output
// ---------------------------------------------------------------------------

module open_output_harness (A_W, Y_W, Y_E, Q);
  input A_W;
  output Y_W;
  output Y_E;
  output Q;
  wire A;
  assign A = A_W;
  wire Y;
  assign Y_W = Y;
  assign Y_E = Y;
  pair core (.A(A), .Y(Y));
endmodule
