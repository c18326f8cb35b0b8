name = "signoff_same"
process = "tt"
temperature = 25
supplies = [1.80]
samples = 1
seed = 1

[signoff]
published = "signoff/pair.toml"
internal = "signoff/pair.toml"
