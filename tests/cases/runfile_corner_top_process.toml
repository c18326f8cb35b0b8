name = "corner_top_process"
process = "tt"
samples = 1
seed = 1

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80
