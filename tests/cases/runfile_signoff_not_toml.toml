name = "signoff_not_toml"
process = "tt"
temperature = 25
supplies = [1.80]
samples = 1
seed = 1

[signoff]
published = "signoff/pair.toml"
internal = "signoff/pair-internal"
