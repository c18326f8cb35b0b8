name = "temp_text"
process = "tt"
temperature = "hot"
supplies = [1.80]
samples = 1
seed = 1
