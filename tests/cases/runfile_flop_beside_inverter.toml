# A flop whose netlist is broken beside an inverter
name = "flop-beside-inverter"
cells = ["dfrtp_4", "clkinv_8"]
samples = 1
seed = 1

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80
