* devices of the made-up model library nokit_models.spice
.subckt squares_case A Y VPWR VGND VNB VPB
X0 Y A VGND VNB nokit_fet_combined w=0.5 l=0.15
X1 Y A VGND VNB nokit_fet_unknown w=0.5 l=0.15
.ends
