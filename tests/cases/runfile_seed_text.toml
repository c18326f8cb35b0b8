name = "seed_text"
process = "tt"
temperature = 25
supplies = [1.80]
samples = 1
seed = "1"
