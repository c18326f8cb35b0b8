# Hand-made run of three supplies for the results document
name = "results"
process = "tt"
temperature = 25
supplies = [1.80, 0.90, 0.70]
cells = ["clkinv_8", "o311ai_2", "mux4_1", "fa_2"]
samples = 1
seed = 1

[signoff]
published = "signoff/results.toml"
internal = "signoff/results-internal.toml"
