# Time one path case
read_liberty $::env(OGLIT_LIBERTY)
read_verilog $::env(OGLIT_VERILOG)
link_design $::env(OGLIT_TOP)
read_sdc $::env(OGLIT_SDC)
if {$::env(OGLIT_SPEF) ne ""} {
  read_spef $::env(OGLIT_SPEF)
}

set digits $::env(OGLIT_DIGITS)
set endpoint $::env(OGLIT_ENDPOINT)
set text $::env(OGLIT_TEXT)
close [open $text w]

# Append a titled report to the text file, through a string because report_edges
# takes no > redirection
proc append_report {title command} {
  sta::redirect_string_begin
  if {[catch {uplevel 1 $command} message]} {
    sta::redirect_string_end
    error $message
  }
  set report [sta::redirect_string_end]
  set stream [open $::text a]
  puts $stream "### $title"
  puts -nonewline $stream $report
  close $stream
}

# Report the path to the endpoint for each edge
foreach delay $::env(OGLIT_DELAYS) {
  foreach edge {rise fall} {
    set json "$::env(OGLIT_JSON).$edge.$delay.json"
    report_checks -path_delay $delay -${edge}_to $endpoint -fields {slew cap input_pins} -format json > $json
    append_report "checks $edge $delay" {
      report_checks -path_delay $delay -${edge}_to $endpoint -fields {slew cap input_pins} -digits $digits
    }
  }
}

# Report the timing arcs of every stage
foreach {from to} $::env(OGLIT_ARCS) {
  append_report "arcs $from $to" {
    report_edges -from $from -to $to -digits $digits
  }
}

# Write the SDF of the final run
if {$::env(OGLIT_SDF) ne ""} {
  write_sdf -digits $digits $::env(OGLIT_SDF)
}
puts "timed $::env(OGLIT_TOP) to $endpoint"
