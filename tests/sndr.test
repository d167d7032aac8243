package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts sndr.tcl]
set cases [file join $root tests cases sine]

proc run_sndr {args} {
    set status [catch {exec tclsh $::script {*}$args} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

# known answers: a third harmonic at -20 dBc, the same 3 dB higher, and with an offset
foreach {name sndr} {
    harmonic_20db   20.00
    harmonic_17db   16.98
    harmonic_offset 20.00
} {
    test sndr-$name "known answer: $name" -body {
        lassign [run_sndr [file join $cases $name.log]] status output
        list $status [figure $output sndr_db]
    } -result [list 0 $sndr]
}

# an ideal 10-bit quantiser at -1 dBFS reads 61 dB within the spread of 31 samples
test sndr-ideal "ideal quantiser" -body {
    lassign [run_sndr [file join $cases ideal.log]] status output
    set sndr [figure $output sndr_db]
    list $status [expr {$sndr > 60.0 && $sndr < 62.0}]
} -result {0 1}

# a converter that did not convert, and broken input, print no figure
foreach name {half_gain clipped reversed flat missing_code garbled no_valid fractional repeated not_coherent no_cycles} {
    test refuse-$name "no figure for $name" -body {
        lassign [run_sndr [file join $cases $name.log]] status output
        list $status [figure $output sndr_db]
    } -result {1 {}}
}

test refuse-missing-file "no figure without a log" -body {
    lassign [run_sndr [file join $cases no_such.log]] status output
    list $status [figure $output sndr_db]
} -result {1 {}}

test record-from-dir "reads run.log of SIGNOFF_DIR" -setup {
    set folder [makeDirectory signoff_dir]
    file copy -force [file join $cases harmonic_20db.log] [file join $folder run.log]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    lassign [run_sndr] status output
    unset ::env(SIGNOFF_DIR)
    list $status [figure $output sndr_db]
} -cleanup {
    removeDirectory signoff_dir
} -result {0 20.00}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
