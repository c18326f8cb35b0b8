name = "paths_bad_corner"
process = "tt"
temperature = 25
supplies = [1.80, 0.90]
samples = 1
seed = 1

[paths]
cases = ["tests/cases/paths/ci_path.path"]
corners = ["tt_025C_1v20"]
