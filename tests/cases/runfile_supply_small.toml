name = "supply_small"
process = "tt"
temperature = 25
supplies = [0.01]
samples = 1
seed = 1
