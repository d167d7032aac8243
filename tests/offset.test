package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts offset.tcl]
set cases [file join $root tests cases offset]

proc run_offset {args} {
    set status [catch {exec tclsh $::script {*}$args} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

# known answers: no offset, both signs, the redundant decision path, a low reference
foreach {name offset} {
    exact          0.0000
    positive       1.3000
    negative       -2.1500
    redundant      0.2000
    low_reference  0.5000
} {
    test offset-$name "known answer: $name" -body {
        lassign [run_offset [file join $cases $name.txt]] status output
        list $status [figure $output offset_lsb]
    } -result [list 0 $offset]
}

# a converter that did not convert, a state that was off, and broken input print no figure
foreach name {
    stuck no_valid early_valid far_code half_gain code_mismatch swapped_dac swapped_residue stage_error
    dead_bias high_vcmi drifting split_outputs no_reset two_hot half_level flash_bubble
    failed_measure garbled unparsed missing repeated
} {
    test refuse-$name "no figure for $name" -body {
        lassign [run_offset [file join $cases $name.txt]] status output
        list $status [figure $output offset_lsb]
    } -result {1 {}}
}

test refuse-missing-file "no figure without readings" -body {
    lassign [run_offset [file join $cases no_such.txt]] status output
    list $status [figure $output offset_lsb]
} -result {1 {}}

test refuse-no-dir "no figure when neither readings nor SIGNOFF_DIR are given" -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [run_offset] status output
    array set ::env $saved
    list $status [figure $output offset_lsb]
} -result {1 {}}

test readings-from-dir "reads offset.txt of SIGNOFF_DIR" -setup {
    set folder [makeDirectory signoff_dir]
    file copy -force [file join $cases negative.txt] [file join $folder offset.txt]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    lassign [run_offset] status output
    unset ::env(SIGNOFF_DIR)
    list $status [figure $output offset_lsb]
} -cleanup {
    removeDirectory signoff_dir
} -result {0 -2.1500}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
