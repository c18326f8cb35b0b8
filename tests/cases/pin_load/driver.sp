* Pin load check, a deck of the test code: ${title}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option klu method=gear

Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* the driver's input falls and then rises, so the driven pin first rises and then falls
Vin in 0 PWL(0 ${vdd} ${t1} ${vdd} ${t1r} 0 ${t2} 0 ${t2r} ${vdd})
Xdriver ${driver} ${cell}
${load}

.tran ${step} ${stop} 0 ${step}
.measure tran drise TRIG v(in) VAL=${mid} FALL=1 TARG v(pin) VAL=${mid} RISE=1
.measure tran dfall TRIG v(in) VAL=${mid} RISE=1 TARG v(pin) VAL=${mid} FALL=1
.measure tran srise TRIG v(pin) VAL=${low} RISE=1 TARG v(pin) VAL=${high} RISE=1
.measure tran sfall TRIG v(pin) VAL=${high} FALL=1 TARG v(pin) VAL=${low} FALL=1

.control
set num_threads=1
run
quit
.endc
.end
