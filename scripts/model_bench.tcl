# model bench at one corner, after the block benches of scripts/model_params.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_params.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

set sndr_script [file join $root scripts model_sndr.tcl]
set dnl_script [file join $root scripts dnl.tcl]
set offset_lsb 4
set lsb [expr {2.0 / 1024}]

# one figure of a measurement script, which must print it exactly once
proc figure {script record name} {
    if {[catch {exec tclsh $script $record 2>@1} output]} { fail "[file tail $script] refused the record: $output" }
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $output]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        fail "[file tail $script] printed no single $name"
    }
    return [lindex $values 1]
}

foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
foreach script [list $sndr_script $dnl_script] {
    if {![file readable $script]} { fail "no measurement $script" }
}
model_runner
set folder [file join $::env(SIGNOFF_DIR) model]
set parameters [measure $folder]
write_parameters [file join $folder ramp.params] $parameters 0
write_parameters [file join $folder sine.params] $parameters [expr {$offset_lsb * $lsb}]

model_record sine [file join $folder sine.params] [file join $folder sine.txt]
model_record ramp [file join $folder ramp.params] [file join $folder ramp.txt]
set sndr [figure $sndr_script [file join $folder sine.txt] sndr_db]
set dnl [figure $dnl_script [file join $folder ramp.txt] dnl_lsb]

# parameters in readable units, for the record of the run
puts [format "ota_gain_db = %.2f" [expr {20 * log10([dict get $parameters ota_gain])}]]
puts [format "ota_tau_1_ns = %.3f" [expr {[dict get $parameters ota_tau_1] * 1e9}]]
puts [format "ota_tau_3_ns = %.3f" [expr {[dict get $parameters ota_tau_3] * 1e9}]]
puts [format "ota_slew_v_per_us = %.1f" [expr {[dict get $parameters ota_slew] * 1e-6}]]
puts [format "sample_tau_ns = %.4f" [expr {[dict get $parameters sample_tau] * 1e9}]]
puts [format "sample_dtau_ps = %.2f" [expr {[dict get $parameters sample_dtau] * 1e12}]]
puts [format "noise_rms_uv = %.1f" [expr {[dict get $parameters noise_rms] * 1e6}]]
foreach name {cmp_sub_high cmp_sub_low cmp_flash_high cmp_flash_mid cmp_flash_low} {
    puts [format "%s_mv = %.1f" $name [expr {[dict get $parameters $name] * 1e3}]]
}
puts "sndr_db = $sndr"
puts "dnl_lsb = $dnl"
