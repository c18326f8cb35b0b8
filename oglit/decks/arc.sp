* OGLIT arc ${title}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option klu method=gear

* supplies
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* input edges and side inputs
Vdrive ${pin} 0 PWL(0 ${low} ${t1} ${low} ${t1r} ${high} ${t2} ${high} ${t2r} ${low})
${sides}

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
