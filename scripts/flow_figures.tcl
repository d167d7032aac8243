# usage: tclsh scripts/flow_figures.tcl TIMING_REPORT TIMING_REPORT DRC_REPORT ROUTE_LOG
# The two timing reports come from scripts/flow_timing.tcl, one for each corner, in either order.

set corners {slow fast}
set window_width 0.5
set slack_keys {window_open window_close setup_slack hold_slack}
set count_keys {max_slew_violations max_capacitance_violations max_fanout_violations
  antenna_violations unconstrained_endpoints untimed_controls}

proc fail {message} {
  puts stderr "flow_figures: $message"
  exit 1
}

proc read_text {path} {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

proc number {value line} {
  if {![string is double -strict $value]} {
    fail "not a number in '$line'"
  }
  return $value
}

proc read_timing {path} {
  global slack_keys count_keys
  set report [dict create windows {} untimed {} unconstrained {}]
  foreach line [split [read_text $path] \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    set words [regexp -all -inline {\S+} $line]
    set key [lindex $words 0]
    switch -- $key {
      corner {
        if {[llength $words] != 2} {
          fail "unparsed line '$line' in $path"
        }
        set value [lindex $words 1]
      }
      window {
        if {[llength $words] != 5 || [lindex $words 2] ni {rise fall}} {
          fail "unparsed line '$line' in $path"
        }
        lassign $words - port edge earliest latest
        dict lappend report windows [list $port $edge [number $earliest $line] [number $latest $line]]
        continue
      }
      untimed {
        if {[llength $words] != 3 || [lindex $words 2] ni {rise fall none}} {
          fail "unparsed line '$line' in $path"
        }
        dict lappend report untimed [lrange $words 1 2]
        continue
      }
      unconstrained {
        if {[llength $words] != 2} {
          fail "unparsed line '$line' in $path"
        }
        dict lappend report unconstrained [lindex $words 1]
        continue
      }
      default {
        if {[llength $words] != 2} {
          fail "unparsed line '$line' in $path"
        }
        set value [lindex $words 1]
        if {$key in $slack_keys} {
          set value [number $value $line]
        } elseif {$key in $count_keys} {
          if {![string is digit -strict $value]} {
            fail "not a count in '$line'"
          }
          set value [scan $value %d]
        } else {
          fail "unparsed line '$line' in $path"
        }
      }
    }
    if {[dict exists $report $key]} {
      fail "$key given twice in $path"
    }
    dict set report $key $value
  }

  foreach key [concat corner $slack_keys $count_keys] {
    if {![dict exists $report $key]} {
      fail "no $key in $path"
    }
  }
  if {[llength [dict get $report untimed]] != [dict get $report untimed_controls]} {
    fail "untimed_controls does not match the untimed lines in $path"
  }
  if {[llength [dict get $report unconstrained]] != [dict get $report unconstrained_endpoints]} {
    fail "unconstrained_endpoints does not match the unconstrained lines in $path"
  }
  return $report
}

# the window must be the 0.5 ns one, and its paths must be among those that set the worst slacks
proc check_window {report} {
  global window_width
  set corner [dict get $report corner]
  set open [dict get $report window_open]
  set close [dict get $report window_close]
  if {abs($close - $open - $window_width) > 1e-6} {
    fail "$corner: the window is [expr {$close - $open}] ns wide, not $window_width ns"
  }
  if {![llength [dict get $report windows]]} {
    fail "$corner: no output window was timed"
  }
  foreach window [dict get $report windows] {
    lassign $window port edge earliest latest
    if {$earliest > $latest + 1e-6} {
      fail "$corner: $port ($edge) changes earliest after its latest change"
    }
    if {$close - $latest < [dict get $report setup_slack] - 1e-4 || $earliest - $open < [dict get $report hold_slack] - 1e-4} {
      fail "$corner: the window of $port ($edge) is not in the worst slacks"
    }
  }
}

# violations left by the detailed router, from its report and the last count in its log
proc route_violations {report_path log_path} {
  set count 0
  set open 0
  foreach line [split [read_text $report_path] \n] {
    if {[string trim $line] eq ""} continue
    if {[regexp {^violation type: \S} $line]} {
      incr count
      set open 1
    } elseif {$open && [regexp {^\s+(srcs|bbox|comment)\M} $line]} {
      continue
    } else {
      fail "unparsed line '$line' in $report_path"
    }
  }
  set logged [regexp -all -inline {Number of violations = (\d+)\.} [read_text $log_path]]
  if {![llength $logged]} {
    fail "no violation count in $log_path"
  }
  set last [scan [lindex $logged end] %d]
  if {$last != $count} {
    fail "the router logged $last violations and reported $count"
  }
  return $count
}

if {[llength $argv] != 4} {
  fail "usage: flow_figures.tcl TIMING_REPORT TIMING_REPORT DRC_REPORT ROUTE_LOG"
}
lassign $argv first_timing second_timing drc_report route_log

set reports [dict create]
foreach path [list $first_timing $second_timing] {
  set report [read_timing $path]
  set corner [dict get $report corner]
  if {$corner ni $corners} {
    fail "unknown corner '$corner' in $path"
  }
  if {[dict exists $reports $corner]} {
    fail "corner $corner given twice"
  }
  check_window $report
  dict set reports $corner $report
}

set violations [route_violations $drc_report $route_log]
set antenna 0
set setup {}
set hold {}
foreach corner $corners {
  set report [dict get $reports $corner]
  foreach key {max_slew_violations max_capacitance_violations max_fanout_violations unconstrained_endpoints untimed_controls} {
    incr violations [dict get $report $key]
  }
  # the antenna check reads the layout, which is the same at both corners
  set antenna [expr {max($antenna, [dict get $report antenna_violations])}]
  lappend setup [dict get $report setup_slack]
  lappend hold [dict get $report hold_slack]

  set earliest [tcl::mathfunc::min {*}[lmap window [dict get $report windows] {lindex $window 2}]]
  set latest [tcl::mathfunc::max {*}[lmap window [dict get $report windows] {lindex $window 3}]]
  puts [format "%s: setup slack %.4f ns, hold slack %.4f ns, controls change %.4f ns to %.4f ns after the mean clock arrival, window %.4f ns to %.4f ns" \
    $corner [dict get $report setup_slack] [dict get $report hold_slack] $earliest $latest \
    [dict get $report window_open] [dict get $report window_close]]
  foreach item [dict get $report untimed] {
    lassign $item port edge
    if {$edge eq "none"} {
      puts "$corner: no clock edge launches $port"
    } else {
      puts "$corner: $port is not timed to the window of the $edge edge"
    }
  }
  foreach pin [dict get $report unconstrained] {
    puts "$corner: $pin is unconstrained"
  }
}
incr violations $antenna

puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "violations = $violations"
