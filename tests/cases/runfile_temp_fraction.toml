name = "temp_fraction"
process = "tt"
temperature = 25.5
supplies = [1.80]
samples = 1
seed = 1
