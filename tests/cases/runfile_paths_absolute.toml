name = "paths_absolute"
process = "tt"
temperature = 25
supplies = [1.80, 0.90]
samples = 1
seed = 1

[paths]
cases = ["/tmp/ci_path.path"]
