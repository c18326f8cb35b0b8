* OGLIT pool test: RC deck whose load capacitor card lost its second node and value
Vvpwr vpwr 0 1.8
Rcharge vpwr out 1k
Cout out 0 1p
Cload out
.ic v(out)=0

.tran 2p 5n uic
.measure tran tcross WHEN v(out)=0.5 RISE=1
.end
