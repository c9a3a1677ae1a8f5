# one library a session, FLOW_ROLE timing or typical
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Clock tree synthesis leaves dummy loads (clkload*), and a tie cell its unused output, with no net
# on the pin. Every other driver must be annotated, or the slack would rest on estimated wires.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if { ![regexp {Found 0 partially unannotated drivers} $annotation] } {
  error "partially annotated drivers"
}
foreach line [split $annotation "\n"] {
  set line [string trim $line]
  if { $line eq "" || [string match "Found *" $line] } {
    continue
  }
  set pin [get_pins $line]
  if { [llength $pin] == 1 && [$pin net] eq "NULL" } {
    continue
  }
  error "no parasitics on $line"
}

set figures [open $::env(FLOW_FIGURES) w]

if { $::env(FLOW_ROLE) eq "timing" } {
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05

  check_setup -verbose
  report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
  report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators

  foreach {name min_max} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [sta::worst_slack $min_max]
    # an unconstrained design reports an infinite slack
    if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
      error "$name reads $slack"
    }
    puts $figures "$name $slack"
  }
} else {
  # Reset, run and test mode hold still through a frame. A decision changes on half the cycles.
  set_power_activity -input_ports {rst_n en test} -activity 0
  set_power_activity -input_ports cmp -activity 0.5

  with_output_to_variable power { report_power -digits 6 }
  puts $power
  if { ![regexp {\nTotal\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> total] } {
    error "no total in report_power"
  }
  puts $figures "power_uw [expr { $total * 1e6 }]"

  puts $figures "antenna_nets [check_antennas -verbose]"
  report_design_area
  report_cell_usage
}

close $figures
