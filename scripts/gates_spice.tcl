# usage: tclsh scripts/gates_spice.tcl NETLIST.v KIT.spice NAME > NAME.spice

proc fail {message} {
  puts stderr "gates_spice: $message"
  exit 1
}

proc node {name} {
  global origin
  if {![regexp {^([A-Za-z_][A-Za-z0-9_$]*)(?:\[([0-9]+)\])?$} $name -> base bit]} {
    fail "net '$name' is not a plain net or bus bit"
  }
  set base [string map {$ _} $base]
  set plain [expr {$bit eq "" ? $base : "${base}_$bit"}]
  if {[info exists origin($plain)] && $origin($plain) ne $name} {
    fail "nets $origin($plain) and $name would both be $plain"
  }
  set origin($plain) $name
  return $plain
}

if {[llength $argv] != 3} {
  fail "usage: gates_spice.tcl NETLIST.v KIT.spice NAME"
}
lassign $argv netlist_file kit_file subckt_name

# pin order of every kit cell
set handle [open $kit_file]
set kit_text [string map {"\n+" " "} [read $handle]]
close $handle
foreach line [split $kit_text \n] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    set kit_pins([string tolower $cell]) [regexp -all -inline {\S+} $pins]
  }
}
if {![array size kit_pins]} {
  fail "no .subckt in $kit_file"
}

# verilog statements, with escaped names made plain
set handle [open $netlist_file]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text "" text
regsub -all {//[^\n]*} $text "" text
regsub -all {\\(\S+)\s+(\[[0-9]+\])} $text {\1\2} text
regsub -all {\\(\S+)\s} $text {\1 } text
set statements [lmap statement [split $text ";"] {string trim [regsub -all {\s+} $statement " "]}]

set module ""
set ports {}
set instances {}
foreach statement $statements {
  if {$statement eq ""} continue
  if {[regexp {^module (\S+)\s*\((.*)\)$} $statement -> module port_list]} {
    set ports [lmap port [split $port_list ,] {string trim $port}]
    continue
  }
  if {[regexp {^(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)$} $statement -> direction high low name]} {
    if {$direction eq "inout"} {
      fail "inout port $name"
    }
    set width($name) [expr {$high eq "" ? "" : [list $high $low]}]
    continue
  }
  if {[regexp {^wire } $statement] || $statement eq "endmodule"} continue
  if {[regexp {^assign } $statement]} {
    fail "'$statement' would be a short; buffer it in synthesis"
  }
  if {[regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell instance connections]} {
    lappend instances [list $cell $instance $connections]
    continue
  }
  fail "unparsed statement '$statement'"
}
if {$module eq "" || ![llength $ports] || ![llength $instances]} {
  fail "no module with ports and cells in $netlist_file"
}

# subcircuit pins
set pins {}
foreach port $ports {
  if {![info exists width($port)]} {
    fail "port $port has no direction"
  }
  if {$width($port) eq ""} {
    lappend pins [node $port]
  } else {
    lassign $width($port) high low
    set step [expr {$high >= $low ? -1 : 1}]
    for {set bit $high} {$bit != $low + $step} {incr bit $step} {
      lappend pins [node "$port\[$bit\]"]
    }
  }
}
lappend pins dvdd vss

set lines [list ".subckt $subckt_name"]
for {set first 0} {$first < [llength $pins]} {incr first 8} {
  lappend lines "+ [join [lrange $pins $first [expr {$first + 7}]]]"
}
set used {}
foreach entry $instances {
  lassign $entry cell instance connections
  set key [string tolower $cell]
  if {![info exists kit_pins($key)]} {
    fail "cell $cell of $instance is not in $kit_file"
  }
  array unset net
  foreach connection [split $connections ,] {
    if {![regexp {^\s*\.(\w+)\((.*)\)\s*$} $connection -> pin value]} {
      fail "$instance: unparsed connection '$connection'"
    }
    set value [string trim $value]
    if {$value eq "" || [regexp {'} $value]} {
      fail "$instance: pin $pin is open or tied to a constant"
    }
    set net([string toupper $pin]) [node $value]
  }
  set nodes {}
  foreach pin $kit_pins($key) {
    switch -- [string toupper $pin] {
      VDD {lappend nodes dvdd}
      VSS {lappend nodes vss}
      default {
        if {![info exists net([string toupper $pin])]} {
          fail "$instance ($cell) leaves pin $pin unconnected"
        }
        lappend nodes $net([string toupper $pin])
        unset net([string toupper $pin])
      }
    }
  }
  if {[array size net]} {
    fail "$instance ($cell) has pins [array names net] that the kit cell lacks"
  }
  lappend lines "x[node $instance] [join $nodes] $key"
  dict incr used $key
}
lappend lines ".ends $subckt_name"

puts "* $module on sg13g2_stdcell, [llength $instances] cells"
foreach cell [lsort [dict keys $used]] {
  puts "* [format %4d [dict get $used $cell]] $cell"
}
puts [join $lines \n]
