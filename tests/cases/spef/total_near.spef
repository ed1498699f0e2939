// ---------------------------------------------------------------------------
// total_near.spef     a D_NET total 0.001 fF above its entries
// ---------------------------------------------------------------------------

*SPEF "IEEE 1481-1998"
*DESIGN "pair_harness"
*DATE ""
*VENDOR "degray"
*PROGRAM "hand-made"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET A 1.601
*CONN
*P A_W I
*I core:A I
*CAP
1 A_W 1.0
2 core:A 0.5
3 core:A Y:2 0.1
*RES
10001 A_W core:A 5.0
*END

*D_NET Y 1.5
*CONN
*P Y_E O
*I core:Y O
*CAP
1 Y_E 0.8
2 Y:2 0.4
3 core:Y 0.2
4 Y:2 core:A 0.1
*RES
21000 core:Y Y:2 4.5
20001 Y:2 Y_E 20.0
*END
