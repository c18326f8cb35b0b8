# Read back the SDF of a path case
read_liberty $::env(OGLIT_LIBERTY)
read_verilog $::env(OGLIT_VERILOG)
link_design $::env(OGLIT_TOP)
read_sdf $::env(OGLIT_SDF)

# Count the annotated arcs
report_annotated_delay
report_annotated_check
