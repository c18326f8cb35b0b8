name = "corner_unknown_key"
samples = 1
seed = 1

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80

[[corner]]
process = "tt"
temperature = 25
volts = 1.20
