name = "temp_125"
process = "tt"
temperature = 125
supplies = [1.80]
samples = 1
seed = 1
