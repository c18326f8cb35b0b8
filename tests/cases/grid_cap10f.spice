* clkinv_8 ports around a 10 fF input capacitor
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
C1 A VGND 10f
R1 Y VGND 1meg
.ends
