name = "supply_negative"
process = "tt"
temperature = 25
supplies = [-1]
samples = 1
seed = 1
