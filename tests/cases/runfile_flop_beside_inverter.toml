# A cell the flow cannot characterise yet beside one it can
name = "flop-beside-inverter"
cells = ["dfrtp_4", "clkinv_8"]
samples = 1
seed = 1

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80
