* OGLIT FO4 ${title}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option klu method=gear

* supplies
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* shaping stage with a fanout of four, then the measured stage with four loads
Vdrive in 0 PWL(0 0 ${t1} 0 ${t1r} ${vdd} ${t2} ${vdd} ${t2r} 0)
${instances}

.tran ${step} ${stop} 0 ${step}
${measures}

.control
set num_threads=1
run
quit
.endc
.end
