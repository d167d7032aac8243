# settling error of amplify slots 1 and 3 from the readings of the settling bench: the residue at
# the slot's normal end against the same slot held long, referred to the input

set lsb_volts [expr {2.0 / 1024}]
set least_stop_time 949e-9
set common_low 1.2
set common_high 1.8
set residue_tolerance 0.025
set drift_limit_lsb 0.02

# slot, residue held from the cycle before, residue the slot should reach
set cases {
    1 0.0 0.92
    3 0.27 -0.46
}

proc fail {message} {
    puts stderr "settling: $message"
    exit 1
}

source [file join [file dirname [info script]] readings.tcl]

proc residue {readings slot moment} {
    return [expr {[reading $readings outp_${slot}_$moment] - [reading $readings outn_${slot}_$moment]}]
}

proc common_mode {readings slot moment} {
    return [expr {([reading $readings outp_${slot}_$moment] + [reading $readings outn_${slot}_$moment]) / 2.0}]
}

# signed input-referred error of one slot, after checking that the slot did its step
proc slot_error {readings slot start ideal} {
    global lsb_volts common_low common_high residue_tolerance drift_limit_lsb
    set refer [expr {(1 << $slot) * $lsb_volts}]

    foreach moment {end held} {
        set common [common_mode $readings $slot $moment]
        if {$common < $common_low || $common > $common_high} {
            fail [format "slot %d: output common mode %.4g V at the %s reading is outside %.2g to %.2g V" \
                $slot $common $moment $common_low $common_high]
        }
    }

    set first [residue $readings $slot start]
    set normal [residue $readings $slot end]
    set held [residue $readings $slot held]
    if {abs($held - $ideal) > $residue_tolerance} {
        fail [format "slot %d: held residue %.4g V is not within %.3g V of %.3g V" $slot $held $residue_tolerance $ideal]
    }
    if {abs($held - $first) < abs($ideal - $start) / 2.0} {
        fail [format "slot %d: the residue moved only from %.4g V to %.4g V" $slot $first $held]
    }

    # the held value is the reference, so it must have stopped moving
    set drift [expr {($held - [residue $readings $slot held_early]) / $refer}]
    if {abs($drift) > $drift_limit_lsb} { fail [format "slot %d: the held residue still moves by %.4g lsb" $slot $drift] }

    set error [expr {($normal - $held) / $refer}]
    puts [format "slot %d: residue %.6f V at the slot end, %.6f V held, error %.6f lsb" $slot $normal $held $error]
    return $error
}

proc worst_error {readings} {
    global least_stop_time cases
    set stop [reading $readings stop_time]
    if {$stop < $least_stop_time} { fail [format "the transient stopped at %.4g s" $stop] }

    set worst 0.0
    foreach {slot start ideal} $cases {
        set error [slot_error $readings $slot $start $ideal]
        if {abs($error) > abs($worst)} { set worst $error }
    }
    return $worst
}

if {[info script] eq $argv0} {
    # default: the readings that the bench has just written
    if {[llength $argv] > 1} { fail "usage: settling.tcl ?READINGS?" }
    set path [lindex $argv 0]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { fail "no readings given and SIGNOFF_DIR is not set" }
        set path [file join $::env(SIGNOFF_DIR) settling.txt]
    }
    puts [format "error_lsb = %.6f" [expr {abs([worst_error [read_readings $path]])}]]
}
