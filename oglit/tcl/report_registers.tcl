# Time the register paths of a mapped netlist
read_liberty $::env(OGLIT_LIBERTY)
read_verilog $::env(OGLIT_NETLIST)
link_design $::env(OGLIT_TOP)
create_clock -name clk -period $::env(OGLIT_PERIOD) [get_ports $::env(OGLIT_CLOCK)]

# Report the worst path to each endpoint, as JSON and as text
set count $::env(OGLIT_PATHS)
report_checks -path_delay max -group_path_count $count -endpoint_path_count 1 -format json > $::env(OGLIT_JSON)
report_checks -path_delay max -group_path_count $count -endpoint_path_count 1 -digits 4 > $::env(OGLIT_REPORT)
puts "reported register paths of $::env(OGLIT_TOP)"
