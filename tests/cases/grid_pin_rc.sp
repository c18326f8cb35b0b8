* OGLIT pin charging through a resistor ${title}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option klu method=gear

* supplies
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* step through the series resistor
Vstep step 0 PWL(0 0 ${t1} 0 ${t1r} ${vdd} ${t2} ${vdd} ${t2r} 0)
Rseries step a ${resistance}

Xdut ${ports} ${cell}
Cload y 0 ${load}

.tran ${step} ${stop} 0 ${step}
.measure tran trise TRIG v(step) VAL=${mid} RISE=1 TARG v(a) VAL=${mid} RISE=1
.measure tran tfall TRIG v(step) VAL=${mid} TD=${t2} FALL=1 TARG v(a) VAL=${mid} TD=${t2} FALL=1

.control
set num_threads=1
run
quit
.endc
.end
