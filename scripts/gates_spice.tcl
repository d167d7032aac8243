# usage: tclsh scripts/gates_spice.tcl NETLIST.v KIT.spice KIT.lib ORDER.sv NAME > NAME.spice
# The subcircuit takes its pins in the port order of the module in ORDER.sv, then dvdd and vss.

proc fail {message} {
  puts stderr "gates_spice: $message"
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

# spice-safe name; two verilog names that would meet are an error
proc plain {kind name} {
  global origin
  regsub -all {[^A-Za-z0-9_]} $name _ result
  if {[info exists origin($kind,$result)] && $origin($kind,$result) ne $name} {
    fail "$kind $origin($kind,$result) and $name would both be $result"
  }
  set origin($kind,$result) $name
  return $result
}

# one pin a bit, in declaration order
proc bits {name high low} {
  if {$high eq ""} {
    return [list $name]
  }
  set step [expr {$high >= $low ? -1 : 1}]
  set result {}
  for {set bit $high} {$bit != $low + $step} {incr bit $step} {
    lappend result "$name\[$bit\]"
  }
  return $result
}

if {[llength $argv] != 5} {
  fail "usage: gates_spice.tcl NETLIST.v KIT.spice KIT.lib ORDER.sv NAME"
}
lassign $argv netlist_file kit_file liberty_file order_file subckt_name

# pin order and device count of every kit cell
set cell ""
foreach line [split [string map {"\n+" " "} [read_text $kit_file]] \n] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
    set cell [string tolower $name]
    set kit_pins($cell) [regexp -all -inline {\S+} $pins]
    set devices($cell) 0
  } elseif {[regexp -nocase {^\.ends} $line]} {
    set cell ""
  } elseif {$cell ne "" && [regexp -nocase {^[a-z]} $line]} {
    incr devices($cell)
  }
}
if {![array size kit_pins]} {
  fail "no .subckt in $kit_file"
}

# output pins of every cell, which may be left open
set cell ""
set pin ""
foreach line [split [read_text $liberty_file] \n] {
  if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> name]} {
    set cell [string tolower $name]
  } elseif {[regexp {^\s*pin\s*\(\s*"?(\w+)"?\s*\)} $line -> name]} {
    set pin [string toupper $name]
  } elseif {$cell ne "" && $pin ne "" && [regexp {^\s*direction\s*:\s*"?output"?\s*;} $line]} {
    dict set outputs $cell $pin 1
  }
}
if {![info exists outputs]} {
  fail "no output pins in $liberty_file"
}

# port order of the module in the order file
set text [read_text $order_file]
regsub -all {//[^\n]*} $text "" text
if {![regexp {module\s+\w+\s*\(([^;]*)\);} $text -> header]} {
  fail "no module header in $order_file"
}
set order {}
foreach declaration [split $header ,] {
  if {![regexp {^\s*(?:input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*$} $declaration -> high low name]} {
    fail "unparsed port '[string trim $declaration]' in $order_file"
  }
  lappend order {*}[bits $name $high $low]
}

# verilog statements, with escaped names made plain
set text [read_text $netlist_file]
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
    continue
  }
  if {[regexp {^(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)$} $statement -> direction high low name]} {
    if {$direction eq "inout"} {
      fail "inout port $name"
    }
    lappend ports {*}[bits $name $high $low]
    continue
  }
  if {[regexp {^wire } $statement] || $statement eq "endmodule"} continue
  if {[regexp {^assign } $statement]} {
    fail "'$statement' would be a short; buffer it in the flow"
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
if {[lsort $ports] ne [lsort $order]} {
  fail "the ports of $netlist_file differ from those of $order_file"
}

set pins [lmap port $order {plain net $port}]
lappend pins dvdd vss
set lines [list ".subckt $subckt_name"]
for {set first 0} {$first < [llength $pins]} {incr first 8} {
  lappend lines "+ [join [lrange $pins $first [expr {$first + 7}]]]"
}

# Fill cells have no devices, so they are counted and left out. Every other cell is placed, and
# an output that the flow left open (a clock tree's dummy load) gets a node of its own.
set used {}
set empty {}
set open_outputs 0
foreach entry $instances {
  lassign $entry cell instance connections
  set key [string tolower $cell]
  if {![info exists kit_pins($key)]} {
    fail "cell $cell of $instance is not in $kit_file"
  }
  array unset net
  if {[string trim $connections] ne ""} {
    foreach connection [split $connections ,] {
      if {![regexp {^\s*\.(\w+)\((.*)\)\s*$} $connection -> pin value]} {
        fail "$instance: unparsed connection '$connection'"
      }
      set value [string trim $value]
      if {$value eq "" || [regexp {'} $value]} {
        fail "$instance: pin $pin is open or tied to a constant"
      }
      set net([string toupper $pin]) [plain net $value]
    }
  }
  set signal_pins [lsearch -all -inline -not -regexp $kit_pins($key) {(?i)^(VDD|VSS)$}]
  if {$devices($key) == 0} {
    if {[llength $signal_pins] || [array size net]} {
      fail "$instance ($cell) is connected but has no devices in $kit_file"
    }
    dict incr empty $key
    continue
  }
  set nodes {}
  foreach pin $kit_pins($key) {
    set name [string toupper $pin]
    switch -- $name {
      VDD {lappend nodes dvdd}
      VSS {lappend nodes vss}
      default {
        if {[info exists net($name)]} {
          lappend nodes $net($name)
          unset net($name)
        } elseif {[dict exists $outputs $key $name]} {
          lappend nodes [plain net "open_[plain instance $instance]_[string tolower $name]"]
          incr open_outputs
        } else {
          fail "$instance ($cell) leaves input $pin unconnected"
        }
      }
    }
  }
  if {[array size net]} {
    fail "$instance ($cell) has pins [array names net] that the kit cell lacks"
  }
  lappend lines "x[plain instance $instance] [join $nodes] $key"
  dict incr used $key
}
lappend lines ".ends $subckt_name"

puts "* $module on sg13g2_stdcell, generated by scripts/gates_spice.tcl from [file tail $netlist_file]"
puts "* cells placed [tcl::mathop::+ 0 {*}[dict values $used]], kinds [dict size $used], open outputs $open_outputs"
foreach cell [lsort [dict keys $used]] {
  puts "* [format %4d [dict get $used $cell]] $cell"
}
foreach cell [lsort [dict keys $empty]] {
  puts "* [format %4d [dict get $empty $cell]] $cell, no devices, left out"
}
puts [join $lines \n]
