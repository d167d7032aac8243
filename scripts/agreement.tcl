# model against transistors on the staircase levels: agreement.tcl ?LOG RECORD?
# Without arguments it reads the staircase run in SIGNOFF_DIR and makes the model's record at its corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_params.tcl]
source [file join $root scripts model_record.tcl]

proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

set levels 16
set lsb [expr {2.0 / 1024}]

proc ideal_code {level} {
    return [expr {64 + 60 * ($level - 1)}]
}

proc is_code {value} {
    return [expr {[string is double -strict $value] && $value == round($value) && $value >= 0 && $value <= 1023}]
}

# code_NN and valid_NN lines of the staircase deck's log
proc transistor_codes {path} {
    set found [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*(code|valid)_(\d+)\s*=\s*(\S+)} $line -> kind index value]} { continue }
        set index [scan $index %d]
        if {[dict exists $found $index $kind]} { fail "$kind of level $index given twice" }
        dict set found $index $kind $value
    }
    set codes {}
    for {set level 1} {$level <= $::levels} {incr level} {
        foreach kind {code valid} {
            if {![dict exists $found $level $kind]} { fail "level $level has no $kind in $path" }
        }
        set valid [dict get $found $level valid]
        if {![string is double -strict $valid] || $valid < 0.5} { fail "level $level: no valid result" }
        set code [dict get $found $level code]
        if {![is_code $code]} { fail "level $level: $code is not a 10-bit code" }
        lappend codes [expr {int(round($code))}]
    }
    if {[dict size $found] != $::levels} { fail "$path has [dict size $found] levels, not $::levels" }
    return $codes
}

# the runner's staircase record, one line at each of the deck's levels
proc model_codes {path} {
    lassign [read_model_record $path] inputs codes
    if {[llength $codes] != $::levels} { fail "the record has [llength $codes] levels, not $::levels" }
    set level 0
    foreach input $inputs {
        incr level
        set expected [expr {([ideal_code $level] - 511.5) * $::lsb}]
        if {abs($input - $expected) > 1e-6} { fail "record line $level is at $input V, not at level $level ($expected V)" }
    }
    return $codes
}

proc agreement {transistor model} {
    set worst 0
    foreach ours $transistor theirs $model {
        set difference [expr {abs($theirs - $ours)}]
        if {$difference > $worst} { set worst $difference }
    }
    return $worst
}

if {[info script] eq $argv0} {
    if {[llength $argv] == 2} {
        lassign $argv log record
        set transistor [transistor_codes $log]
    } elseif {[llength $argv] == 0} {
        foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
            if {![info exists ::env($name)]} { fail "$name is not set" }
        }
        set transistor [transistor_codes [file join $::env(SIGNOFF_DIR) run.log]]
        model_runner
        set folder [file join $::env(SIGNOFF_DIR) model]
        set parameters [file join $folder staircase.params]
        write_parameters $parameters [measure $folder] 0
        set record [file join $folder staircase.txt]
        model_record staircase $parameters $record
    } else {
        fail "usage: agreement.tcl ?LOG RECORD?"
    }
    puts "agreement_lsb = [agreement $transistor [model_codes $record]]"
}
