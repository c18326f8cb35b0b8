+ w=0.42 l=0.15
.subckt sky130_fd_sc_hd__clkinv_8 A VGND
X0
