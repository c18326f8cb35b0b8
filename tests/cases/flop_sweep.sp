* OGLIT flop sweep ${title}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option klu method=gear

* swept values, set again with alterparam before each run
.param shift=0 prior=0 gap=${gap} span=${span} step=${step}
.param vdd=${vdd}
${times}

* supplies
Vvpwr vpwr 0 {vdd}
Vvpb vpb 0 {vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* inputs
Vclk clk 0 PWL(${clk})
Vd d 0 PWL(${d})
Vreset_b reset_b 0 PWL(${reset_b})

Xdut ${ports} ${cell}
Cload q 0 ${load}

.tran {step} {stop} 0 {step}
.measure tran qend FIND v(q) AT={stop - step}
.measure tran qpeak MAX v(q) FROM={watch} TO={stop}
.measure tran delay TRIG AT={event} TARG v(q) VAL=${level} TD={event} CROSS=1
.measure tran second WHEN v(q)=${level} CROSS=2 FROM={event}

.control
set num_threads=1
.endc
.end
