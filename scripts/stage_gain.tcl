# gain error of mdac cycles 1 to 8 from the readings of the stage_gain bench: two inputs a few mv
# apart, every decision at zero, so each cycle's gain is the ratio of the differences between the
# two runs at the end of that cycle and of the one before

set vcm 1.5
set swing_limit 0.5
set common_low 1.2
set common_high 1.8
set least_separation 2e-3
set gain_low 1.0
set gain_high 3.0

proc fail {message} {
    puts stderr "stage_gain: $message"
    exit 1
}

source [file join [file dirname [info script]] readings.tcl]

# differential output of one run at the end of cycle k, after checking both sides
proc output {readings run k} {
    global vcm swing_limit common_low common_high
    set plus [reading $readings outp_${run}_$k]
    set minus [reading $readings outn_${run}_$k]
    foreach side {plus minus} {
        if {abs([set $side] - $vcm) > $swing_limit} {
            fail [format "run %s, cycle %d: output %.4g V is more than %.2g V from vcm" $run $k [set $side] $swing_limit]
        }
    }
    set common [expr {($plus + $minus) / 2.0}]
    if {$common < $common_low || $common > $common_high} {
        fail [format "run %s, cycle %d: output common mode %.4g V is outside %.2g to %.2g V" $run $k $common $common_low $common_high]
    }
    return [expr {$plus - $minus}]
}

proc worst_error {readings} {
    global least_separation gain_low gain_high

    # the offset probe must have run, since both inputs are centred on it
    set offset [reading $readings probe_offset]
    puts [format "offset at the input %.4g V" $offset]

    set previous [expr {([reading $readings vinp_a] - [reading $readings vinn_a]) - ([reading $readings vinp_b] - [reading $readings vinn_b])}]
    if {abs($previous) < $least_separation} { fail [format "the two inputs are only %.4g V apart" $previous] }

    set worst 0.0
    for {set k 1} {$k <= 8} {incr k} {
        set separation [expr {[output $readings a $k] - [output $readings b $k]}]
        set gain [expr {$separation / $previous}]
        if {$gain < $gain_low || $gain > $gain_high} { fail [format "cycle %d: gain %.5g is outside %g to %g" $k $gain $gain_low $gain_high] }
        set error [expr {($gain / 2.0 - 1.0) * 100.0}]
        puts [format "cycle %d: gain %.6f, error %.5f %%" $k $gain $error]
        if {abs($error) > abs($worst)} { set worst $error }
        set previous $separation
    }
    return $worst
}

if {[info script] eq $argv0} {
    # default: the readings that the bench has just written
    if {[llength $argv] > 1} { fail "usage: stage_gain.tcl ?READINGS?" }
    set path [lindex $argv 0]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { fail "no readings given and SIGNOFF_DIR is not set" }
        set path [file join $::env(SIGNOFF_DIR) stage_gain.txt]
    }
    puts [format "error_pct = %.4f" [worst_error [read_readings $path]]]
}
