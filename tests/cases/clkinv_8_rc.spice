* clkinv_8 with Magic's own port order and a small network on Y
.subckt sky130_fd_sc_hd__clkinv_8 VNB VPB VGND VPWR A
+ Y
X0 Y.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y.t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 Y.t0 Y 2
R1 Y.t1 Y 20
C0 A Y 0.1f
.ends
