name = "bad_process"
process = "xx"
temperature = 25
supplies = [1.80]
samples = 1
seed = 1
