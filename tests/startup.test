package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts startup.tcl]
set cases [file join $root tests cases startup]

proc run_startup {args} {
    set status [catch {exec tclsh $::script {*}$args} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

# known answers: a clean step, a step two codes long and three short, conversions in the wrong
# order, and a converter that gives one code for both
foreach {name step error} {
    exact    257 0
    wide     259 2
    narrow   254 3
    reversed -257 514
    stuck    0 257
} {
    test step-$name "known answer: $name" -body {
        lassign [run_startup [file join $cases $name.log]] status output
        list $status [figure $output step_codes] [figure $output error_lsb]
    } -result [list 0 $step $error]
}

# no result and broken input print no figure
foreach name {
    no_valid half_valid valid_level fractional code_high code_negative missing_code missing_valid
    garbled repeated failed_measure
} {
    test refuse-$name "no figure for $name" -body {
        lassign [run_startup [file join $cases $name.log]] status output
        list $status [figure $output step_codes] [figure $output error_lsb]
    } -result {1 {} {}}
}

test refuse-missing-file "no figure without a log" -body {
    lassign [run_startup [file join $cases no_such.log]] status output
    list $status [figure $output error_lsb]
} -result {1 {}}

test refuse-no-dir "no figure when neither a log nor SIGNOFF_DIR is given" -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [run_startup] status output
    array set ::env $saved
    list $status [figure $output error_lsb]
} -result {1 {}}

test log-from-dir "reads run.log of SIGNOFF_DIR" -setup {
    set folder [makeDirectory signoff_dir]
    file copy -force [file join $cases wide.log] [file join $folder run.log]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    lassign [run_startup] status output
    unset ::env(SIGNOFF_DIR)
    list $status [figure $output error_lsb]
} -cleanup {
    removeDirectory signoff_dir
} -result {0 2}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
