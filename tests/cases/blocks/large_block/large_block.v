// ---------------------------------------------------------------------------
// large_block.v      nine cells with a loaded carry and a reconvergence
// ---------------------------------------------------------------------------

// Carry CO loaded and feeding u2
// P to parity through two sums
// Two-port input P on a T trunk

module large_block (P, Q, R, CI, T, U, V, W, M0, OE_B, CO, S1, Z);
  input P;
  input Q;
  input R;
  input CI;
  input T;
  input U;
  input V;
  input W;
  input M0;
  input OE_B;
  output CO;
  output S1;
  output Z;
  wire sum0, sum2, carry1, carry2, not_carry2, parity, product, selected, data;

  sky130_fd_sc_hd__fa_1 u1 (.A(P), .B(Q), .CIN(CI), .COUT(CO), .SUM(sum0));
  sky130_fd_sc_hd__fa_1 u2 (.A(T), .B(U), .CIN(CO), .COUT(carry1), .SUM(S1));
  sky130_fd_sc_hd__fa_1 u3 (.A(sum0), .B(R), .CIN(1'b0), .COUT(carry2), .SUM(sum2));
  sky130_fd_sc_hd__xnor3_1 u4 (.A(P), .B(sum2), .C(V), .X(parity));
  sky130_fd_sc_hd__inv_1 u5 (.A(carry2), .Y(not_carry2));
  sky130_fd_sc_hd__a2bb2o_2 u6 (.A1_N(not_carry2), .A2_N(W), .B1(carry1), .B2(1'b1),
                                .X(product));
  sky130_fd_sc_hd__mux4_1 u7 (.A0(parity), .A1(product), .A2(1'b0), .A3(1'b0), .S0(M0),
                              .S1(1'b0), .X(selected));
  sky130_fd_sc_hd__o311ai_4 u8 (.A1(selected), .A2(1'b0), .A3(1'b0), .B1(1'b1), .C1(1'b1),
                                .Y(data));
  sky130_fd_sc_hd__ebufn_8 u9 (.A(data), .TE_B(OE_B), .Z(Z));
endmodule
