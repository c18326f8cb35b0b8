* a resistor card whose value is not a number
.subckt rc_case A Y VGND VNB
X0 Y.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 Y.t0 Y ohms
.ends
