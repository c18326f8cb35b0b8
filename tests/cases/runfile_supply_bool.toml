name = "supply_bool"
process = "tt"
temperature = 25
supplies = [true]
samples = 1
seed = 1
