# usage: FLOW_CORNER=slow|fast FLOW_RESULTS=DIR FLOW_REPORT=FILE openroad -exit -no_init scripts/flow_timing.tcl

proc fail {message} {
  puts stderr "flow_timing: $message"
  exit 1
}

foreach name {FLOW_HOME FLOW_CORNER FLOW_RESULTS FLOW_REPORT} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set liberty [dict create \
  slow $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
if {![dict exists $liberty $corner]} {
  fail "unknown corner '$corner'"
}
foreach file [list [dict get $liberty $corner] $results/6_final.odb $results/6_final.spef] {
  if {![file readable $file]} {
    fail "cannot read $file"
  }
}

# one corner alone, with the routed parasitics
read_liberty [dict get $liberty $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source [file dirname [info script]]/../flow/adc_sequencer.sdc

# the violation counters crash unless a limit report has run first
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_string_end

set lines [list "corner $corner" \
  "window_open $window_open" \
  "window_close $window_close" \
  "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]" \
  "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]" \
  "max_slew_violations [sta::max_slew_violation_count]" \
  "max_capacitance_violations [sta::max_capacitance_violation_count]" \
  "max_fanout_violations [sta::max_fanout_violation_count]" \
  "antenna_violations [check_antennas]"]

# launching clock edge of a path, rise or fall, from its tag; empty for an unclocked start
proc launch_edge {end} {
  if {![regexp {[v^](?:max|min) \S+ ([v^]) clk_src} [[$end path] tag] -> mark]} {
    return ""
  }
  return [expr {$mark eq "^" ? "rise" : "fall"}]
}

proc capture_edge {end} {
  return [expr {[[$end target_clk_edge] transition] eq "^" ? "rise" : "fall"}]
}

# outputs and register inputs that no late check reaches
set unconstrained 0
foreach pin [concat [all_outputs] [all_registers -data_pins] [all_registers -async_pins]] {
  set timed 0
  foreach end [find_timing_paths -to $pin -path_delay max -group_path_count 10 -endpoint_path_count 10] {
    if {![$end is_unconstrained]} {
      set timed 1
    }
  }
  if {!$timed} {
    incr unconstrained
    lappend lines "unconstrained [get_full_name $pin]"
  }
}
lappend lines "unconstrained_endpoints $unconstrained"

# Every output but the results is a switch or strobe control. Each edge that launches a change
# must be timed to the window of that same edge, late and early. The window lines give each
# output's earliest and latest change after the mean clock arrival.
set results [get_ports {data[*] data_valid}]
set result_names [lmap port $results {get_full_name $port}]
set untimed 0
foreach port [all_outputs] {
  set name [get_full_name $port]
  if {$name in $result_names} continue

  set launches {}
  set found [dict create]
  foreach side {max min} {
    foreach end [find_timing_paths -to $port -unconstrained -path_delay $side -group_path_count 100 -endpoint_path_count 100] {
      set edge [launch_edge $end]
      if {$edge eq ""} continue
      if {$edge ni $launches} {
        lappend launches $edge
      }
      if {[$end is_unconstrained] || ![$end is_output_delay] || [capture_edge $end] ne $edge} continue
      # a false pairing has no finite slack
      set slack [$end slack]
      if {abs($slack) > 1e-6} continue
      if {![dict exists $found $edge $side] || $slack < [dict get $found $edge $side]} {
        dict set found $edge $side $slack
      }
    }
  }
  if {![llength $launches]} {
    incr untimed
    lappend lines "untimed $name none"
    continue
  }

  foreach edge [lsort $launches] {
    if {![dict exists $found $edge max] || ![dict exists $found $edge min]} {
      incr untimed
      lappend lines "untimed $name $edge"
      continue
    }
    set latest [expr {$window_close - [sta::time_sta_ui [dict get $found $edge max]]}]
    set earliest [expr {$window_open + [sta::time_sta_ui [dict get $found $edge min]]}]
    lappend lines [format "window %s %s %.4f %.4f" $name $edge $earliest $latest]
  }
}
lappend lines "untimed_controls $untimed"

set handle [open $::env(FLOW_REPORT) w]
puts $handle [join $lines \n]
close $handle
