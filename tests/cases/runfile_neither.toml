name = "neither"
process = "tt"
temperature = 25
samples = 1
seed = 1
