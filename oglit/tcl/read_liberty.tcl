# Read one Liberty file
read_liberty $::env(OGLIT_LIBERTY)
puts "read [get_name [lindex [get_libs *] 0]]"
