# SNDR of a coherent sine record: reads "code_NN" and "valid_NN" lines and the record's
# "samples", "cycles", "amplitude_codes" and "phase_rad" lines from an ngspice log

proc fail {message} {
    puts stderr "sndr: $message"
    exit 1
}

proc read_record {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set record [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(code|valid)_(\d+)\s*=\s*(\S+)} $line -> kind index value]} {
            set key [list $kind [scan $index %d]]
        } elseif {[regexp {^\s*(samples|cycles|amplitude_codes|phase_rad)\s*=\s*(\S+)} $line -> kind value]} {
            set key $kind
        } else {
            continue
        }
        if {![string is double -strict $value]} { fail "unreadable value in: $line" }
        if {[dict exists $record $key]} { fail "$key given twice" }
        dict set record $key $value
    }
    return $record
}

proc setting {record name} {
    if {![dict exists $record $name]} { fail "the record has no $name" }
    return [dict get $record $name]
}

proc gcd {a b} {
    while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

proc analyse {record} {
    set count [setting $record samples]
    set cycles [setting $record cycles]
    set expected_amplitude [setting $record amplitude_codes]
    set expected_phase [setting $record phase_rad]
    if {$count != round($count) || $cycles != round($cycles)} { fail "samples and cycles must be whole numbers" }
    set count [expr {int(round($count))}]
    set cycles [expr {int(round($cycles))}]
    if {$count < 8 || $cycles < 1 || 2 * $cycles >= $count || [gcd $count $cycles] != 1} {
        fail "$cycles cycles in $count samples is not a coherent record"
    }

    set codes {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach kind {code valid} {
            if {![dict exists $record [list $kind $index]]} { fail "sample $index has no $kind" }
        }
        if {[dict get $record [list valid $index]] < 0.5} { fail "sample $index: no valid result" }
        set code [dict get $record [list code $index]]
        if {abs($code - round($code)) > 0.01 || $code < 0 || $code > 1023} { fail "sample $index: code $code is not a 10-bit code" }
        lappend codes [expr {round($code)}]
    }

    # discrete fourier transform, bins 1 to count - 1
    set pi [expr {acos(-1)}]
    set noise 0.0
    for {set bin 1} {$bin < $count} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach code $codes {
            set angle [expr {2 * $pi * $bin * $index / $count}]
            set real [expr {$real + $code * cos($angle)}]
            set imaginary [expr {$imaginary - $code * sin($angle)}]
            incr index
        }
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$bin == $cycles} {
            set signal [expr {2 * $power}]
            set amplitude [expr {2 * sqrt($power) / $count}]
            set phase [expr {atan2($imaginary, $real) + $pi / 2}]
        } elseif {$bin != $count - $cycles} {
            set noise [expr {$noise + $power}]
        }
    }

    # the converter must have converted: the sine's own amplitude and phase
    set ratio [expr {$amplitude / $expected_amplitude}]
    if {$ratio < 0.9 || $ratio > 1.1} { fail [format "amplitude %.1f codes is not within 10 %% of %.1f" $amplitude $expected_amplitude] }
    set offset [expr {$phase - $expected_phase}]
    set offset [expr {$offset - 2 * $pi * round($offset / (2 * $pi))}]
    if {abs($offset) > 0.5} { fail [format "phase %.3f rad is not within 0.5 rad of %.3f" $phase $expected_phase] }
    if {$noise <= 0} { fail "the record has no noise, so it cannot be a quantised sine" }

    return [list $amplitude $phase [expr {10 * log10($signal / $noise)}]]
}

if {[info script] eq $argv0} {
    # default: the log of the bench run that signoff has just made
    if {[llength $argv] > 1} { fail "usage: sndr.tcl ?LOG?" }
    lassign $argv path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { fail "no log given and SIGNOFF_DIR is not set" }
        set path [file join $::env(SIGNOFF_DIR) run.log]
    }
    lassign [analyse [read_record $path]] amplitude phase sndr
    puts [format "fit_amplitude_codes = %.2f" $amplitude]
    puts [format "fit_phase_rad = %.4f" $phase]
    puts [format "sndr_db = %.2f" $sndr]
}
