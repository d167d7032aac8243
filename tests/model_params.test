package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts model_params.tcl]
set cases [file join $root tests cases model_params]

# runs a body in a fresh tclsh that has sourced the script, and returns its status and output
proc call {body} {
    set path [makeFile "source {$::script}\n$body\n" call.tcl]
    set status [catch {exec tclsh $path} output]
    removeFile call.tcl
    return [list $status $output]
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set mim {area 1.5e-15 edge 40e-18 tc1 0 tc2 0 tnom 27 temperature 27}

# one 10 um square is 150 fF of area and 1.6 fF of edge
test capacitors-known "capacitors and summing nodes of a known array" -body {
    lassign [call "puts \[array_capacitors {[file join $cases array.spice]} {$mim}\]"] status output
    if {$status} { return $output }
    list [near [dict get $output c1p] 304.2e-15] [near [dict get $output c1n] 303.2e-15] \
        [near [dict get $output c2p] 151.6e-15] [near [dict get $output c3n] 153.6e-15] \
        [near [dict get $output c8n] 151.6e-15] [near [dict get $output csump] 130e-15] \
        [near [dict get $output csumn] 110e-15]
} -result {1 1 1 1 1 1 1}

foreach name {no_c8n garbled crossed} {
    test capacitors-refuse-$name "no capacitors from $name" -body {
        lindex [call "puts \[array_capacitors {[file join $cases $name.spice]} {$mim}\]"] 0
    } -result 1
}

test capacitors-refuse-missing "no capacitors without a netlist" -body {
    lindex [call "puts \[array_capacitors {[file join $cases no_such.spice]} {$mim}\]"] 0
} -result 1

# the made-up slow corner: 2 fF/um2, 10 aF/um, 1e-3/K at 50 K above nominal
test mim-slow "a corner section of a kit library" -setup {
    set header [makeFile ".lib [file join $cases kit cornerCAP.lib] cap_slow\n.temp 77" header.spice]
} -body {
    lassign [call "puts \[mim_capacitance \[mim_model {$header}\] 10e-6 10e-6\]"] status output
    list $status [near $output 210.42e-15]
} -cleanup {
    removeFile header.spice
} -result {0 1}

foreach {section temperature} {cap_none 27 cap_bad 27 cap_fast {}} {
    test mim-refuse-$section "no model from $section" -setup {
        set lines ".lib [file join $cases kit cornerCAP.lib] $section"
        if {$temperature ne ""} { append lines "\n.temp $temperature" }
        set header [makeFile $lines header.spice]
    } -body {
        lindex [call "puts \[mim_model {$header}\]"] 0
    } -cleanup {
        removeFile header.spice
    } -result 1
}

# the header of a deck's post comes from the top of the run's deck
test header-from-deck "header taken from run.sp" -setup {
    set folder [makeDirectory run]
    makeFile "* run at tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n.include cells.spice\nv1 a 0 1\n.end" run.sp $folder
} -body {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    lassign [call "set path \[corner_header {$folder}\]; set handle \[open \$path\]; puts \[read \$handle\]"] status output
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER)
    list $status [lrange [split [string trim $output] \n] 1 end]
} -cleanup {
    removeDirectory run
} -result {0 {{.lib models.lib mos_tt} {.temp 27} {.param vdd=3.3}}}

# noise: 30 uV sampled, 1e-17 V2/Hz over 5 ns in every cycle gives 2e-9 V2 times (1 - 4^-8)/3
test noise-known "conversion noise" -body {
    lassign [call "puts \[conversion_noise 30e-6 1e-17 5e-9 5e-9\]"] status output
    list $status [near $output [expr {sqrt(9e-10 + 2e-9 * (1 - pow(4, -8)) / 3)}]]
} -result {0 1}

test noise-slot-3 "cycles 3 to 8 take the second time constant" -body {
    lassign [call "puts \[conversion_noise 0 1e-17 1e-3 5e-9\]"] status output
    list $status [near $output [expr {sqrt(2e-9 * (pow(4, -2) - pow(4, -8)) / 3 + 1e-17 * (0.25 + 1.0 / 16) / 1e-3)}]]
} -result {0 1}

# readings of the four benches
set ota {ota_gain 2e5 ota_offset 1e-6 ota_noise_psd 1e-17}
set sample {tau_p_0 2.0e-9 tau_n_0 2.0e-9 tau_p_1 2.3e-9 tau_n_1 1.9e-9 sample_noise 20e-6}
set comparator {cmp_sub_high 0.24 cmp_sub_low -0.26 cmp_flash_high 0.49 cmp_flash_mid 0.001 cmp_flash_low -0.51}
set settling {ota_tau_1 7e-9 ota_tau_3 9e-9 ota_slew 5e7 end_1 0.05 end_3 0.2}

test derive-known "parameters from readings" -body {
    lassign [call "puts \[derive {c1p 1} {$ota} {$sample} {$comparator} {$settling}\]"] status output
    if {$status} { return $output }
    list [near [dict get $output sample_tau] 2.0e-9] [near [dict get $output sample_dtau] 0.1e-9 1e-6] \
        [dict get $output cmp_sub_low] [dict get $output ota_offset] [dict get $output c1p]
} -result {1 1 -0.26 1e-6 1}

foreach {name readings} [list \
    swapped_flash [list $ota $sample [dict replace $comparator cmp_flash_high -0.51 cmp_flash_low 0.49] $settling] \
    no_gain [list [dict remove $ota ota_gain] $sample $comparator $settling] \
    negative_tau [list $ota $sample $comparator [dict replace $settling ota_tau_3 -9e-9]] \
    half_residue [list $ota $sample $comparator [dict replace $settling end_1 0.025]] \
    low_residue [list $ota $sample $comparator [dict replace $settling end_3 0.145]] \
    high_residue [list $ota $sample $comparator [dict replace $settling end_1 0.065]] \
    reversed_residue [list $ota $sample $comparator [dict replace $settling end_1 -0.05]] \
    leading_sides [list $ota [dict replace $sample tau_p_0 -1.0e-9 tau_n_0 0.5e-9] $comparator $settling] \
    no_noise [list $ota [dict replace $sample sample_noise 0] $comparator $settling]] {
    test derive-refuse-$name "no parameters with $name" -body {
        lindex [call "puts \[derive {c1p 1} $readings\]"] 0
    } -result 1
}

# a working array drawn wrong: residue 15 % low, one side reading a lead, the mean lag positive
test derive-uneven-sides "parameters from an array whose sides differ" -body {
    set readings [list $ota [dict replace $sample tau_p_0 -0.016e-9 tau_n_0 2.52e-9] $comparator \
        [dict replace $settling end_1 0.0426]]
    lassign [call "puts \[derive {c1p 1} $readings\]"] status output
    if {$status} { return $output }
    near [dict get $output sample_tau] 1.252e-9
} -result 1

# log lines that void a run
foreach {name line answer} {
    timestep  {doAnalyses: TRAN:  Timestep too small; time = 1.2e-07} 1
    measure   {meas tran fall1_3 when error=0.01 fall=last failed!} 1
    vector    {Warning from checkvalid: vector ota_tau_1 is not available or has zero length.} 1
    error     {Error: no such vector residue} 1
    clean     {Note: Simulation executed from .control section} 0
    osdi      {OSDI(debug) n.xbias.xrn.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax} 0
} {
    test trouble-$name "log line: $name" -body {
        lassign [call "puts \[expr {\[spice_trouble {$line}\] ne {}}\]"] status output
        list $status $output
    } -result [list 0 $answer]
}

test write-known "parameter file" -setup {
    set folder [makeDirectory params]
} -body {
    set names {vrefp vrefn vcm c1p c1n c2p c2n c3p c3n c4p c4n c7p c7n c8p c8n csump csumn ota_gain ota_tau_1
        ota_tau_3 ota_slew ota_offset cmp_sub_high cmp_sub_low cmp_flash_high cmp_flash_mid cmp_flash_low
        sample_tau sample_dtau noise_rms}
    set parameters {}
    foreach name $names { lappend parameters $name 1.5 }
    set ::env(SIGNOFF_CORNER) tt
    lassign [call "write_parameters {[file join $folder model.params]} {$parameters} 7.8125e-3"] status output
    unset ::env(SIGNOFF_CORNER)
    set handle [open [file join $folder model.params]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set values [lsearch -all -inline -not $lines #*]
    list $status [llength $values] [lindex $values 0] [lindex $values end]
} -cleanup {
    removeDirectory params
} -result {0 31 {vrefp 1.500000e+00} {input_offset 7.812500e-03}}

test write-refuse-missing "no file without every parameter" -setup {
    set folder [makeDirectory params]
} -body {
    set ::env(SIGNOFF_CORNER) tt
    lassign [call "write_parameters {[file join $folder model.params]} {vrefp 2.0} 0"] status output
    unset ::env(SIGNOFF_CORNER)
    set status
} -cleanup {
    removeDirectory params
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
