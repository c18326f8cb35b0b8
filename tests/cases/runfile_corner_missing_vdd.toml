name = "corner_missing_vdd"
samples = 1
seed = 1

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80

[[corner]]
process = "ss"
temperature = -40
