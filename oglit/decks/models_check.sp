dfrtp_4 clock to Q for the model library check
.option seed=$seed
$library
.include "$netlist"

vpwr vpwr 0 $supply
vgnd vgnd 0 0
vd d 0 $supply

* clear Q, then clock D high through
vreset reset_b 0 pwl(0 0 0.5n 0 0.55n $supply)
vclk clk 0 pwl(0 0 2n 0 2.05n $supply)
x1 clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
cload q 0 5f

.control
set num_threads=1
set numdgt=12
tran 1p 3n
meas tran clk_to_q trig v(clk) val=$half rise=1 targ v(q) val=$half rise=1
print clk_to_q
.endc
.end
