* OGLIT pool test: RC charge from the supply to a fixed level
Vvpwr vpwr 0 ${vdd}
Rcharge vpwr out 1k
Cout out 0 1p
.ic v(out)=0

.tran 2p ${stop} uic
.measure tran tcross WHEN v(out)=${level} RISE=1
.end
