name = "supply_text"
process = "tt"
temperature = 25
supplies = [1.80, "x"]
samples = 1
seed = 1
