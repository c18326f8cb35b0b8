* OGLIT path ${title}
.include "${models}"
${netlists}
.temp ${temperature}
.option klu method=gear

* supplies
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* clock and launch data
${sources}

* cells
${instances}

* wires
${wires}

.tran ${step} ${stop} 0 ${step}
${measures}

.control
set num_threads=1
run
quit
.endc
.end
