# readings of a bench, one "name = number" line each; the sourcing script defines fail

proc read_readings {path {sentinel {}}} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set readings [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {![regexp {^([a-z0-9_]+)\s*=\s*(\S+)$} $line -> name value]} { fail "unparsed line: $line" }
        if {![string is double -strict $value]} { fail "unreadable value in: $line" }
        if {$sentinel ne "" && $value < $sentinel} { fail "measure $name did not run" }
        if {[dict exists $readings $name]} { fail "$name given twice" }
        dict set readings $name $value
    }
    return $readings
}

proc reading {readings name} {
    if {![dict exists $readings $name]} { fail "no reading of $name" }
    return [dict get $readings $name]
}
