* a device that sets its own diffusion squares
.subckt squares_case A Y VPWR VPB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nrd=0.14 nrs=0.14
.ends
