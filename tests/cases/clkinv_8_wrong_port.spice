* clkinv_8 with its output port renamed
.subckt sky130_fd_sc_hd__clkinv_8 VNB VPB VGND VPWR A Z
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
