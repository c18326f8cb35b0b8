* OGLIT flop ${title}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option klu method=gear

* supplies
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* clock, data and reset edges
${sources}

Xdut ${ports} ${cell}
Cload ${output} 0 ${load}

.tran ${step} ${stop} 0 ${step}
${measures}

.control
set num_threads=1
run
quit
.endc
.end
