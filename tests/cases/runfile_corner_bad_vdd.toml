name = "corner_bad_vdd"
samples = 1
seed = 1

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80

[[corner]]
process = "tt"
temperature = 25
vdd = 0
