name = "signoff"
process = "tt"
temperature = 25
supplies = [1.80, 0.90]
samples = 1
seed = 1

[signoff]
published = "signoff/pair.toml"
internal = "signoff/pair-internal.toml"
