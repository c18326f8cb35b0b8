* a chain of small resistors from a device terminal to the port
.subckt rc_case A Y VGND VNB
X0 Y.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 Y.t0 Y.n0 1
R1 Y.n1 Y.n0 2.5
R2 Y.n1 Y 3
R3 Y.n0 Y.t0 40
C0 Y.n0 Y.n1 0.2f
C1 Y.n1 VGND 0.3f
C2 Y.t0 A 0.1f $ **FLOATING
R4 a_27_47#.t1 a_27_47#.n0 4
R5 a_27_47#.n0 a_27_47#.t2 5
X1 a_27_47#.t1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 a_27_47#.t2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
