# Timing, routing DRC and antennas of the final database at one corner
proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
  return $::env($name)
}

proc markers {category} {
  set count [llength [$category getMarkers]]
  foreach inner [$category getMarkerCategories] {
    incr count [markers $inner]
  }
  return $count
}

proc finite {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "$name is $value, so no path was timed"
  }
  return $value
}

# design at one corner
read_db [required FINAL_ODB]
read_liberty [required FINAL_LIB]
if {[info exists ::env(FINAL_SPEF)] && $::env(FINAL_SPEF) ne ""} {
  read_spef $::env(FINAL_SPEF)
}
read_sdc [required FINAL_SDC]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# slack in ns
set setup [finite setup_slack_ns [sta::worst_slack -max]]
set hold [finite hold_slack_ns [sta::worst_slack -min]]

# The router's own checker runs again on the finished layout, fill included.
set block [ord::get_db_block]
drt::check_drc -output_file final_drc.rpt -marker_name final_check
set category [$block findMarkerCategory final_check]
if {$category eq "NULL" || $category eq ""} {
  error "the DRC check left no markers"
}
set drc [markers $category]

check_antennas
set antenna [ant::antenna_violation_count]

puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
