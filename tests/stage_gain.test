package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts stage_gain.tcl]
set cases [file join $root tests cases stage_gain]

proc run_gain {args} {
    set status [catch {exec tclsh $::script {*}$args} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

# known answers: the worst cycle keeps its sign, in either order of two unequal errors
foreach {name error} {
    exact          0.0000
    one_cycle      -0.0062
    last_cycle     0.0450
    with_offset    -0.0300
    cycle_3_worse  -0.0800
    cycle_7_worse  -0.0800
    positive_worse 0.0700
    every_cycle    -0.0900
} {
    test gain-$name "known answer: $name" -body {
        lassign [run_gain [file join $cases $name.txt]] status output
        list $status [figure $output error_pct]
    } -result [list 0 $error]
}

test gain-cycles "cycle 3 and cycle 7 are read where they occur" -body {
    lassign [run_gain [file join $cases cycle_3_worse.txt]] status output
    list [regexp -line {^cycle 3: gain 1\.998400, error -0\.08000 %$} $output] \
        [regexp -line {^cycle 7: gain 2\.001000, error 0\.05000 %$} $output]
} -result {1 1}

# a stage that did not amplify, outputs out of range and broken input print no figure
foreach name {
    low_gain high_gain low_common high_common swing swapped_outputs same_input
    no_probe missing garbled unparsed repeated
} {
    test refuse-$name "no figure for $name" -body {
        lassign [run_gain [file join $cases $name.txt]] status output
        list $status [figure $output error_pct]
    } -result {1 {}}
}

test refuse-missing-file "no figure without readings" -body {
    lassign [run_gain [file join $cases no_such.txt]] status output
    list $status [figure $output error_pct]
} -result {1 {}}

test refuse-no-dir "no figure when neither readings nor SIGNOFF_DIR are given" -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [run_gain] status output
    array set ::env $saved
    list $status [figure $output error_pct]
} -result {1 {}}

test readings-from-dir "reads stage_gain.txt of SIGNOFF_DIR" -setup {
    set folder [makeDirectory signoff_dir]
    file copy -force [file join $cases one_cycle.txt] [file join $folder stage_gain.txt]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    lassign [run_gain] status output
    unset ::env(SIGNOFF_DIR)
    list $status [figure $output error_pct]
} -cleanup {
    removeDirectory signoff_dir
} -result {0 -0.0062}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
