name = "both"
process = "tt"
temperature = 25
supplies = [1.80]
samples = 1
seed = 1

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80
