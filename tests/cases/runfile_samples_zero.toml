name = "samples_zero"
process = "tt"
temperature = 25
supplies = [1.80]
samples = 0
seed = 0
