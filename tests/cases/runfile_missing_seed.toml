name = "missing_seed"
process = "tt"
temperature = 25
supplies = [1.80]
samples = 1
