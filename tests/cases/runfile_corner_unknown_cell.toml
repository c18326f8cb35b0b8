name = "corner-cells"
cells = ["clkinv_8"]
samples = 1
seed = 1

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80

[[corner]]
process = "tt"
temperature = 25
vdd = 0.90
cells = ["clkinv_8", "inv_1"]
