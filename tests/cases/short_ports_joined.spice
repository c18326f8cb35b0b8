* a small resistor between two ports
.subckt rc_case A Y VGND VNB
R0 A Y 1
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
