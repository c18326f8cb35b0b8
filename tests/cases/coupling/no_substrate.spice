* net A with a network and no substrate node
.subckt coupling_case A Y VPWR VGND
R0 A A.t1 50
C0 A Y 1f
C1 A.t1 VGND 0.9f
.ends
