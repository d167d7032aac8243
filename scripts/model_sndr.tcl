# SNDR of the model's coherent sine record
# The input column gives the signal bin and the converter's gain and phase, so that a record
# whose codes do not follow its input prints no figure.

source [file join [file dirname [info script]] model_record.tcl]

set lsb [expr {2.0 / 1024}]

proc fail {message} {
    puts stderr "model_sndr: $message"
    exit 1
}

# radix-2 transform, in place on lists of real and imaginary parts
proc fft {reals imaginaries} {
    set count [llength $reals]
    set bits 0
    while {(1 << $bits) < $count} { incr bits }

    # bit-reversed order
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        if {$reversed > $index} {
            set swap [lindex $reals $index]
            lset reals $index [lindex $reals $reversed]
            lset reals $reversed $swap
            set swap [lindex $imaginaries $index]
            lset imaginaries $index [lindex $imaginaries $reversed]
            lset imaginaries $reversed $swap
        }
    }

    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set angle [expr {-2 * $pi * $offset / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $offset} {$start < $count} {incr start $size} {
                set partner [expr {$start + $half}]
                set ar [lindex $reals $start]
                set ai [lindex $imaginaries $start]
                set br [lindex $reals $partner]
                set bi [lindex $imaginaries $partner]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset reals $start [expr {$ar + $tr}]
                lset imaginaries $start [expr {$ai + $ti}]
                lset reals $partner [expr {$ar - $tr}]
                lset imaginaries $partner [expr {$ai - $ti}]
            }
        }
    }
    return [list $reals $imaginaries]
}

proc power_spectrum {values} {
    lassign [fft $values [lrepeat [llength $values] 0.0]] reals imaginaries
    set powers {}
    foreach real $reals imaginary $imaginaries {
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    return [list $powers $reals $imaginaries]
}

proc analyse {inputs codes} {
    set count [llength $codes]
    if {$count < 64 || ($count & ($count - 1)) != 0} { fail "$count samples; the record must hold a power of two, at least 64" }

    # signal bin from the input
    lassign [power_spectrum $inputs] input_powers input_reals input_imaginaries
    set bin 1
    for {set index 2} {$index < $count / 2} {incr index} {
        if {[lindex $input_powers $index] > [lindex $input_powers $bin]} { set bin $index }
    }
    set input_signal [lindex $input_powers $bin]
    set input_rest 0.0
    for {set index 1} {$index < $count} {incr index} {
        if {$index != $bin && $index != $count - $bin} { set input_rest [expr {$input_rest + [lindex $input_powers $index]}] }
    }
    if {$input_signal <= 0 || $input_rest > 1e-8 * $input_signal} { fail "the input is not a coherent sine" }
    if {$bin % 2 == 0} { fail "$bin cycles in $count samples repeat their phases; the record is not coherent" }

    # gain and phase of the codes against the input, at the signal bin
    lassign [power_spectrum $codes] powers reals imaginaries
    set code_real [lindex $reals $bin]
    set code_imaginary [lindex $imaginaries $bin]
    set input_real [lindex $input_reals $bin]
    set input_imaginary [lindex $input_imaginaries $bin]
    set gain [expr {sqrt([lindex $powers $bin] / $input_signal) * $::lsb}]
    set phase [expr {atan2($code_imaginary * $input_real - $code_real * $input_imaginary,
                           $code_real * $input_real + $code_imaginary * $input_imaginary)}]
    if {$gain < 0.9 || $gain > 1.1} { fail [format "gain %.3f is not within 10 %% of one code an LSB" $gain] }
    if {abs($phase) > 0.1} { fail [format "codes are %.3f rad off the input's phase" $phase] }

    set signal [expr {2 * [lindex $powers $bin]}]
    set noise 0.0
    for {set index 1} {$index < $count} {incr index} {
        if {$index != $bin && $index != $count - $bin} { set noise [expr {$noise + [lindex $powers $index]}] }
    }
    if {$noise <= 0} { fail "the record has no noise, so it cannot be a quantised sine" }

    set amplitude [expr {2 * sqrt($input_signal) / $count}]
    return [list [expr {20 * log10($amplitude)}] [expr {10 * log10($signal / $noise)}]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} { fail "usage: model_sndr.tcl RECORD" }
    lassign [read_model_record [lindex $argv 0]] inputs codes
    lassign [analyse $inputs $codes] amplitude sndr
    puts [format "amplitude_dbfs = %.2f" $amplitude]
    puts [format "sndr_db = %.2f" $sndr]
}
