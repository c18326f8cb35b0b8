* Pin charge, a deck of the test code: ${title}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option klu method=gear

Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* an ideal ramp up and then down on the pin, the charge taken while it moves and over its whole half
Vpin pin 0 PWL(0 0 ${t1} 0 ${t1r} ${vdd} ${t2} ${vdd} ${t2r} 0)
Xcell ${ports} ${cell}
Cout out 0 ${load}

.tran ${step} ${stop} 0 ${step}
.measure tran qramprise INTEG i(vpin) FROM=${t1} TO=${t1r}
.measure tran qrampfall INTEG i(vpin) FROM=${t2} TO=${t2r}
.measure tran qwholerise INTEG i(vpin) FROM=0 TO=${t2}
.measure tran qwholefall INTEG i(vpin) FROM=${t2} TO=${stop}

.control
set num_threads=1
run
quit
.endc
.end
