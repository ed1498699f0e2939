// ---------------------------------------------------------------------------
// pair_harness.v     harness of the read-back pair
// ---------------------------------------------------------------------------

module pair_harness (A_W, Y_E);
  input A_W;
  output Y_E;
  wire A;
  assign A = A_W;
  wire Y;
  assign Y_E = Y;
  pair core (.A(A), .Y(Y));
endmodule
