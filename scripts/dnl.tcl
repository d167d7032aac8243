# DNL by code density from the model's ramp record
# The ramp must run past both ends of the range, so that every inner code sees its whole width,
# and its codes must follow its input, so that a dead or reversed converter prints no figure.

source [file join [file dirname [info script]] model_record.tcl]

set lsb [expr {2.0 / 1024}]
set minimum_samples [expr {1 << 20}]

proc fail {message} {
    puts stderr "dnl: $message"
    exit 1
}

proc analyse {inputs codes} {
    set count [llength $codes]
    if {$count < 2} { fail "$count samples" }

    # an evenly stepped rising ramp
    set step [expr {([lindex $inputs end] - [lindex $inputs 0]) / ($count - 1)}]
    if {$step <= 0} { fail "the input does not rise" }
    set previous [lindex $inputs 0]
    foreach input [lrange $inputs 1 end] {
        if {abs($input - $previous - $step) > 0.01 * $step} { fail "the input is not an evenly stepped ramp near $input V" }
        set previous $input
    }
    if {[lindex $codes 0] != 0 || [lindex $codes end] != 1023} { fail "the ramp does not run from code 0 to code 1023" }

    # slope of the inner codes against the input
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    set inner 0
    foreach input $inputs code $codes {
        if {$code == 0 || $code == 1023} { continue }
        set sum_x [expr {$sum_x + $input}]
        set sum_y [expr {$sum_y + $code}]
        set sum_xx [expr {$sum_xx + $input * $input}]
        set sum_xy [expr {$sum_xy + $input * $code}]
        incr inner
    }
    set spread [expr {$inner * $sum_xx - $sum_x * $sum_x}]
    if {$inner < 2 || $spread <= 0} { fail "no inner codes" }
    set gain [expr {($inner * $sum_xy - $sum_x * $sum_y) / $spread * $::lsb}]
    if {$gain < 0.9 || $gain > 1.1} { fail [format "gain %.3f is not within 10 %% of one code an LSB" $gain] }
    if {$count < $::minimum_samples} { fail "$count samples; code density needs at least $::minimum_samples" }

    # code density over codes 1 to 1022
    set hits [lrepeat 1024 0]
    foreach code $codes { lset hits $code [expr {[lindex $hits $code] + 1}] }
    set average [expr {double($inner) / 1022}]
    set worst 0.0
    set worst_code 1
    for {set code 1} {$code <= 1022} {incr code} {
        set dnl [expr {[lindex $hits $code] / $average - 1}]
        if {abs($dnl) > abs($worst)} {
            set worst $dnl
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} { fail "usage: dnl.tcl RECORD" }
    lassign [read_model_record [lindex $argv 0]] inputs codes
    lassign [analyse $inputs $codes] worst code
    puts [format "dnl_worst_code = %d" $code]
    puts [format "dnl_lsb = %.4f" [expr {abs($worst)}]]
}
