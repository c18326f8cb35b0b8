name = "signoff_corners"
samples = 1
seed = 1

[signoff]
internal = "signoff/pair-internal.toml"
published = 7

[[corner]]
process = "tt"
temperature = 25
vdd = 1.80
