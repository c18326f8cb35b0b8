name = "samples_fraction"
process = "tt"
temperature = 25
supplies = [1.80]
samples = 1.5
seed = 1
