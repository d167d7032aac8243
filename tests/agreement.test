package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts agreement.tcl]
set cases [file join $root tests cases agreement]

proc run_agreement {args} {
    set status [catch {exec tclsh $::script {*}$args} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

# known answers, the worst difference in either order and of either sign
foreach {log record answer} {
    ideal ideal         0
    ideal one_up        1
    ideal two_down      2
    ideal high_then_low 3
    ideal low_then_high 3
} {
    test agreement-$record "known answer: $record" -body {
        lassign [run_agreement [file join $cases $log.log] [file join $cases $record.txt]] status output
        list $status [figure $output agreement_lsb]
    } -result [list 0 $answer]
}

# run.log of the staircase bench at tt by signoff sim on commit 47b7b1a, all 16 codes ideal,
# against an ideal record
test agreement-staircase-tt "a staircase run's log" -body {
    lassign [run_agreement [file join $cases staircase_tt.log] [file join $cases ideal.txt]] status output
    list $status [figure $output agreement_lsb]
} -result {0 0}

# broken logs and records print no figure
foreach {log record} {
    missing_code  ideal
    garbled       ideal
    no_valid      ideal
    fractional    ideal
    repeated      ideal
    extra_level   ideal
    ideal         missing_level
    ideal         extra_level
    ideal         shifted
    ideal         garbled
    ideal         three_columns
} {
    test refuse-$log-$record "no figure for $log against $record" -body {
        lassign [run_agreement [file join $cases $log.log] [file join $cases $record.txt]] status output
        list $status [figure $output agreement_lsb]
    } -result {1 {}}
}

test refuse-missing-record "no figure without a record" -body {
    lassign [run_agreement [file join $cases ideal.log] [file join $cases no_such.txt]] status output
    list $status [figure $output agreement_lsb]
} -result {1 {}}

test refuse-one-argument "no figure from a log alone" -body {
    lassign [run_agreement [file join $cases ideal.log]] status output
    list $status [figure $output agreement_lsb]
} -result {1 {}}

test refuse-no-run "no figure outside a signoff run" -body {
    set saved [array get ::env SIGNOFF_DIR]
    array unset ::env SIGNOFF_DIR
    lassign [run_agreement] status output
    array set ::env $saved
    list $status [figure $output agreement_lsb]
} -result {1 {}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
