* net A with a network whose substrate capacitors repeat its coupling; Y lumped
.subckt coupling_case A Y VPWR VNB
R0 A A.t1 50
R1 A.t1 A.n1 30
C0 A Y 1f
C1 A VPWR 0.5f
C2 A VNB 1f
C3 A.t1 VNB 0.9f $ **FLOATING
C4 A.n1 VNB 0.6f $ **FLOATING
C5 Y VNB 0.3f
X0 Y A.n1 VPWR VNB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
