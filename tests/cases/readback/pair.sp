* ---------------------------------------------------------------------------
* pair.sp     core netlist of the read-back check tests
* ---------------------------------------------------------------------------

* Net A keeps its second section, net Y is promoted whole, and the inner
* net n couples to A inside the core.
.subckt pair A Y VPWR VGND VPB VNB
* boundary A A:1
* boundary Y Y:1
RW10_2 A A:2 5.0
CG1 A:2 VGND 1f
CG2 A VGND 0.5f
CG3 n VGND 0.2f
CC1 A:2 n 0.3f
.ends pair
