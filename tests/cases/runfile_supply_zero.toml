name = "supply_zero"
process = "tt"
temperature = 25
samples = 1
seed = 1
supplies = [1.80, 0]
