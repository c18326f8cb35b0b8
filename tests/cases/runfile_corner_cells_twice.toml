name = "corner-cells"
cells = ["clkinv_8"]
samples = 1
seed = 1

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80
cells = ["fa_2", "fa_2"]
