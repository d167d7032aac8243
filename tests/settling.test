package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts settling.tcl]
set cases [file join $root tests cases settling]

proc run_settling {args} {
    set status [catch {exec tclsh $::script {*}$args} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

# known answers: the worst slot by magnitude, in either order and of either sign; the slow hold
# tells the settled reading from the one before it
foreach {name error} {
    typical      0.000267
    slot_1_worse 0.120000
    slot_3_worse 0.120000
    slot_3_only  0.100000
    slow_hold    0.030000
} {
    test settling-$name "known answer: $name" -body {
        lassign [run_settling [file join $cases $name.txt]] status output
        list $status [figure $output error_lsb]
    } -result [list 0 $error]
}

test settling-signs "each slot keeps its sign in the log" -body {
    lassign [run_settling [file join $cases slot_3_worse.txt]] status output
    list [regexp -line {^slot 1: .* error 0\.040000 lsb$} $output] \
        [regexp -line {^slot 3: .* error -0\.120000 lsb$} $output]
} -result {1 1}

# a slot that did not step, a hold that moves, outputs out of range and broken input print no figure
foreach name {
    far_residue stuck drifting low_common high_common swapped_outputs stopped
    missing no_stop garbled unparsed repeated
} {
    test refuse-$name "no figure for $name" -body {
        lassign [run_settling [file join $cases $name.txt]] status output
        list $status [figure $output error_lsb]
    } -result {1 {}}
}

test refuse-missing-file "no figure without readings" -body {
    lassign [run_settling [file join $cases no_such.txt]] status output
    list $status [figure $output error_lsb]
} -result {1 {}}

test refuse-no-dir "no figure when neither readings nor SIGNOFF_DIR are given" -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [run_settling] status output
    array set ::env $saved
    list $status [figure $output error_lsb]
} -result {1 {}}

test readings-from-dir "reads settling.txt of SIGNOFF_DIR" -setup {
    set folder [makeDirectory signoff_dir]
    file copy -force [file join $cases slot_3_only.txt] [file join $folder settling.txt]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    lassign [run_settling] status output
    unset ::env(SIGNOFF_DIR)
    list $status [figure $output error_lsb]
} -cleanup {
    removeDirectory signoff_dir
} -result {0 0.100000}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
