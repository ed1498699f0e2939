// ---------------------------------------------------------------------------
// pair.spef     output Y as an RC chain to Y_E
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

*D_NET Y 9.0
*CONN
*P Y_W O
*P Y_E O
*I core:Y O
*CAP
1 core:Y 1.0
2 Y_W 1.0
3 Y:1 5.0
4 Y_E 2.0
*RES
1 core:Y Y_W 100.0
2 core:Y Y:1 400.0
3 Y:1 Y_E 600.0
*END
