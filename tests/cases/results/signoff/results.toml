# Published libraries of results.toml
name = "oglit-results"

[[corner]]
name = "tt_025C_0v90"
process = "tt"
vdd = 0.9
temp = 25
lib = ["build/lib/oglit_tt_025C_0v90.lib"]
