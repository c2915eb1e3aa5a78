proc captured { body } {
  sta::redirect_string_begin
  uplevel 1 $body
  return [sta::redirect_string_end]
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

set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
puts $report "liberty $::env(STA_LIBERTY)"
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
puts $report "end"
close $report

# paths for the reader
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
if { $setup_check ne "" } {
  puts $setup_check
}
