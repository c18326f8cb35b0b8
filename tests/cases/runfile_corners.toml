name = "corners"
cells = ["dfrtp_4"]
samples = 1
seed = 1

[[corner]]
process = "ss"
temperature = -41
vdd = 1.28

[[corner]]
process = "ff"
temperature = -40
vdd = 1.95
