name = "corner_bad_process"
samples = 1
seed = 1

[[corner]]
process = "nokit"
temperature = 25
vdd = 1.80
