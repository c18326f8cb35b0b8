* resistors either side of a 10 ohm threshold
.subckt rc_case A Y VGND VNB
R0 A A.n1 9.99
R1 A.n1 A.t0 10.01
R2 Y.t0 Y 50
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A.t0 VNB 0.1f
.ends
