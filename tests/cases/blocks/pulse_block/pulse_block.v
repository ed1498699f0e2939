// ---------------------------------------------------------------------------
// pulse_block.v      case S2, P reaches X only as a pulse
// ---------------------------------------------------------------------------

// P to X directly and through two sums
// Carry nets carry0 and carry1 unread
// Output X equal to !Q

module pulse_block (P, Q, X);
  input P;
  input Q;
  output X;
  wire sum0, sum2, carry0, carry1;

  sky130_fd_sc_hd__fa_1 u1 (.A(P), .B(Q), .CIN(1'b0), .COUT(carry0), .SUM(sum0));
  sky130_fd_sc_hd__fa_1 u2 (.A(sum0), .B(1'b0), .CIN(1'b0), .COUT(carry1), .SUM(sum2));
  sky130_fd_sc_hd__xnor3_1 u3 (.A(P), .B(sum2), .C(1'b0), .X(X));
endmodule
