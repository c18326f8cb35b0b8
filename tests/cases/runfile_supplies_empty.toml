name = "supplies_empty"
process = "tt"
temperature = 25
supplies = []
samples = 1
seed = 1
