name = "unknown_key"
process = "tt"
temperature = 25
supplies = [1.80]
samples = 1
seed = 1
volts = 1.80
