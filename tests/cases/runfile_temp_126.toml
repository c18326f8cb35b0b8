name = "temp_126"
process = "tt"
temperature = 126
supplies = [1.80]
samples = 1
seed = 1
