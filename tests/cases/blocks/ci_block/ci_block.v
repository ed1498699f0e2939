// ---------------------------------------------------------------------------
// ci_block.v         CI block, the six block cells in one row
// ---------------------------------------------------------------------------

// Asymmetric output trunk Z_W and Z_E
// Two-port input A on a T trunk
// Inner net selected beside the A trunk

module ci_block (A, B, CI, D, S, OE_B, Z, CO);
  input A;
  input B;
  input CI;
  input D;
  input S;
  input OE_B;
  output Z;
  output CO;
  wire sum, parity, product, selected, data;

  sky130_fd_sc_hd__fa_1 u1 (.A(A), .B(B), .CIN(CI), .COUT(CO), .SUM(sum));
  sky130_fd_sc_hd__xnor3_1 u2 (.A(sum), .B(D), .C(1'b0), .X(parity));
  sky130_fd_sc_hd__a2bb2o_2 u3 (.A1_N(parity), .A2_N(1'b0), .B1(1'b0), .B2(1'b0), .X(product));
  sky130_fd_sc_hd__mux4_1 u4 (.A0(product), .A1(1'b1), .A2(1'b0), .A3(1'b0), .S0(S), .S1(1'b0),
                              .X(selected));
  sky130_fd_sc_hd__o311ai_4 u5 (.A1(selected), .A2(1'b0), .A3(1'b0), .B1(1'b1), .C1(1'b1),
                                .Y(data));
  sky130_fd_sc_hd__ebufn_8 u6 (.A(data), .TE_B(OE_B), .Z(Z));
endmodule
