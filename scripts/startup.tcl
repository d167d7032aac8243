# code step of the startup bench: conversion 3 takes +128.5 lsb and conversion 4 takes -128.5 lsb,
# so a converter that started cleanly steps by 257 codes

set ideal_step 257

proc fail {message} {
    puts stderr "startup: $message"
    exit 1
}

proc read_conversions {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set conversions [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(code|valid)_(\d+)\s*=\s*(.*?)\s*$} $line -> kind index value]} { continue }
        if {![string is double -strict $value]} { fail "unreadable value in: $line" }
        set index [scan $index %d]
        if {[dict exists $conversions $index $kind]} { fail "$kind of conversion $index given twice" }
        dict set conversions $index $kind $value
    }
    return $conversions
}

proc code_of {conversions index} {
    foreach kind {code valid} {
        if {![dict exists $conversions $index $kind]} { fail "conversion $index has no $kind" }
    }

    # valid is a 0 or 1 level from the bench's bridge
    set valid [dict get $conversions $index valid]
    if {$valid < -0.01 || $valid > 1.01} { fail "conversion $index: valid = $valid is not a logic level" }
    if {$valid < 0.5} { fail "conversion $index: no valid result" }

    set code [dict get $conversions $index code]
    if {abs($code - round($code)) > 0.01 || $code < 0 || $code > 1023} { fail "conversion $index: code $code is not a 10-bit code" }
    return [expr {round($code)}]
}

proc step {conversions} {
    set high [code_of $conversions 3]
    set low [code_of $conversions 4]
    puts "conversion 3: code $high, conversion 4: code $low"
    return [expr {$high - $low}]
}

if {[info script] eq $argv0} {
    # default: the log of the bench run that signoff has just made
    if {[llength $argv] > 1} { fail "usage: startup.tcl ?LOG?" }
    set path [lindex $argv 0]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { fail "no log given and SIGNOFF_DIR is not set" }
        set path [file join $::env(SIGNOFF_DIR) run.log]
    }
    set codes [step [read_conversions $path]]
    puts "step_codes = $codes"
    puts "error_lsb = [expr {abs($codes - $ideal_step)}]"
}
