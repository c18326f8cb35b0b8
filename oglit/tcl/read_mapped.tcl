# Read and link a mapped netlist
read_liberty $::env(OGLIT_LIBERTY)
read_verilog $::env(OGLIT_NETLIST)
link_design $::env(OGLIT_TOP)

# Report the longest unconstrained path
report_checks -unconstrained -digits 4
