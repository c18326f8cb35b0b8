name = "signoff_not_table"
process = "tt"
temperature = 25
supplies = [1.80]
samples = 1
seed = 1
signoff = "signoff/pair.toml"
