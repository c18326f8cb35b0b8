name = "garbled"
process = "tt"
temperature = 25
supplies = [1.80, 1.60
samples = 1
seed = 1
