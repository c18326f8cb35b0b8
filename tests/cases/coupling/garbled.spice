* a capacitor with no value in farads
.subckt coupling_case A Y VPWR VNB
R0 A A.t1 50
C0 A Y 1f
C1 A.t1 VNB many
.ends
