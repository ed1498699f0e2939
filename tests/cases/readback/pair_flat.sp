* ---------------------------------------------------------------------------
* pair_flat.sp     flat netlist of the read-back check tests
* ---------------------------------------------------------------------------

.subckt pair_flat A_W Y_E VPWR VGND VPB VNB
RW10_1 A_W A:1 5.0
RW10_2 A:1 A:2 5.0
RV21 Y:1 Y:2 4.5
RW20_1 Y:2 Y_E 20.0
CG1 A_W VGND 1f
CG2 A:1 VGND 1f
CG3 A:2 VGND 1f
CG4 Y_E VGND 0.8f
CG5 Y:2 VGND 0.4f
CG6 Y:1 VGND 0.2f
CG7 n VGND 0.2f
CC1 A:2 n 0.3f
CC2 A:1 Y:2 0.1f
.ends pair_flat
