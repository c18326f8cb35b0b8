name = "unknown_cell"
process = "tt"
temperature = 25
supplies = [1.80]
cells = ["clkinv_8", "inv_1"]
samples = 1
seed = 1
