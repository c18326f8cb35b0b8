name = "paths_no_cases"
process = "tt"
temperature = 25
supplies = [1.80, 0.90]
samples = 1
seed = 1

[paths]
corners = ["tt_025C_1v80"]
