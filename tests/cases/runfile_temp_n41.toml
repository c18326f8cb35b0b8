name = "temp_n41"
process = "tt"
temperature = -41
supplies = [1.80]
samples = 1
seed = 1
