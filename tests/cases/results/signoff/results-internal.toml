# Internal libraries of results.toml, the twin of results.toml
name = "oglit-results-internal"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/lib/internal/oglit_tt_025C_1v80.lib"]

[[corner]]
name = "tt_025C_0v90"
process = "tt"
vdd = 0.9
temp = 25
lib = ["build/lib/internal/oglit_tt_025C_0v90.lib"]
