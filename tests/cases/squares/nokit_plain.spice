* a device whose model has an extrinsic resistance of neither kind
.subckt squares_case A Y VPWR VPB
X0 Y A VPWR VPB nokit_fet_plain w=1 l=0.15
.ends
