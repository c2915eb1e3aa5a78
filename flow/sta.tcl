proc captured { body } {
  sta::redirect_string_begin
  uplevel 1 $body
  return [sta::redirect_string_end]
}

# data path delay of each endpoint's worst path, start point to end point
proc path_delays { kind } {
  set delays [dict create]
  foreach path_end [find_timing_paths -path_delay $kind -group_path_count 1000 -endpoint_path_count 1] {
    set points [get_property $path_end points]
    set start [get_property [lindex $points 0] arrival]
    set end [get_property [lindex $points end] arrival]
    dict set delays [get_full_name [get_property [lindex $points end] pin]] [expr {$end - $start}]
  }
  return $delays
}

proc count_from { text pattern } {
  if { ![regexp $pattern $text -> count] } {
    error "no match for '$pattern' in: $text"
  }
  return $count
}

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef

set annotation [captured { report_parasitic_annotation }]
set setup_check [string trim [captured { check_setup -verbose }]]
set antennas [check_antennas]

set libraries [get_libs *]
if { [llength $libraries] != 1 } {
  error "expected one Liberty library, found [llength $libraries]"
}
set library [lindex $libraries 0]

set late [path_delays max]
set early [path_delays min]

set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
puts $report "liberty $::env(STA_LIBERTY)"
puts $report "library [get_property $library name] [get_property $library filename]"
puts $report "time_unit [sta::unit_scale time]"

set outputs [get_ports -filter "direction == output" *]
puts $report "outputs [llength $outputs]"
foreach port $outputs {
  puts $report "endpoint [get_full_name $port] [get_property $port slack_max] [get_property $port slack_min]"
}
puts $report "worst_setup [sta::worst_slack -max]"
puts $report "worst_hold [sta::worst_slack -min]"

puts $report "unannotated_drivers [count_from $annotation {Found (\d+) unannotated drivers}]"
puts $report "partially_unannotated_drivers [count_from $annotation {Found (\d+) partially unannotated drivers}]"
puts $report "check_setup_lines [llength [split $setup_check \n]]"
puts $report "antenna_violations $antennas"

# paths for the reader, with the derate
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
if { $setup_check ne "" } {
  puts $setup_check
}

# the same paths once more without the derate, so the reader can see that it was applied
unset_timing_derate
set late_plain [path_delays max]
set early_plain [path_delays min]
foreach port $outputs {
  set name [get_full_name $port]
  foreach table {late late_plain early early_plain} {
    if { ![dict exists [set $table] $name] } {
      error "no $table path to $name"
    }
  }
  puts $report "delay $name [dict get $late $name] [dict get $late_plain $name] [dict get $early $name] [dict get $early_plain $name]"
}
puts $report "end"
close $report
