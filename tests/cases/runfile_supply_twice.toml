name = "supply_twice"
process = "tt"
temperature = 25
supplies = [1.80, 1.8]
samples = 1
seed = 1
