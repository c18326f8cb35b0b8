name = "temp_n40"
process = "tt"
temperature = -40
supplies = [1.80]
samples = 1
seed = 1
