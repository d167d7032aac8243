# synthetic records of the model runner, one "input_volts code" line a conversion, written by the
# tests into their own temporary folder

set lsb [expr {2.0 / 1024}]
set pi [expr {acos(-1)}]

proc quantise {level} {
    return [expr {min(1023, max(0, int(floor($level / $::lsb)) + 512))}]
}

# inputs already formatted as the runner writes them
proc write_record {path inputs codes} {
    set handle [open $path w]
    puts $handle [join [lmap input $inputs code $codes { string cat $input " " $code }] \n]
    close $handle
}

# a sine of amplitude volts through a quantiser of the given gain, with an optional third harmonic
# relative to the fundamental
proc sine_record {path {amplitude 0.891} {gain 1.0} {harmonic 0.0} {cycles 2007} {samples 4096}} {
    set inputs {}
    set codes {}
    for {set index 0} {$index < $samples} {incr index} {
        set angle [expr {2 * $::pi * $cycles * $index / $samples + 0.3}]
        set input [expr {$amplitude * sin($angle)}]
        lappend inputs [format %.9f $input]
        lappend codes [quantise [expr {$gain * ($input + $harmonic * $amplitude * sin(3 * $angle))}]]
    }
    write_record $path $inputs $codes
}

# transitions of an ideal quantiser, with the codes of widths (code width_lsb ...) widened or narrowed
proc transitions {widths} {
    set edges {}
    set edge [expr {(1 - 512) * $::lsb}]
    for {set code 1} {$code <= 1023} {incr code} {
        lappend edges $edge
        set width 1.0
        if {[dict exists $widths $code]} { set width [dict get $widths $code] }
        set edge [expr {$edge + $width * $::lsb}]
    }
    return $edges
}

# the inputs of a ramp, formatted as the runner writes them; kept, since several records share them
proc ramp_inputs {samples span} {
    set key [list $samples $span]
    if {![info exists ::ramp_inputs($key)]} {
        set step [expr {2 * $span / $samples}]
        set inputs {}
        for {set index 0} {$index < $samples} {incr index} {
            lappend inputs [format %.9f [expr {-$span + ($index + 0.5) * $step}]]
        }
        set ::ramp_inputs($key) $inputs
    }
    return $::ramp_inputs($key)
}

# a rising ramp over +-span volts through a quantiser of the given gain, by default from 2 LSB
# below code 0 to 2 LSB above code 1023 as the runner writes it
proc ramp_record {path {widths {}} {gain 1.0} {samples 1048576} {span {}}} {
    if {$span eq ""} { set span [expr {1.0 + 2 * $::lsb}] }
    set step [expr {2 * $span / $samples}]
    set inputs [ramp_inputs $samples $span]

    # each code runs from the first sample at or above its lower transition
    set codes {}
    set start 0
    set code 0
    foreach edge [concat [transitions $widths] [list Inf]] {
        set next [expr {$edge == Inf ? $samples : int(ceil(($edge / $gain + $span) / $step - 0.5))}]
        set next [expr {min($samples, max($start, $next))}]
        lappend codes {*}[lrepeat [expr {$next - $start}] $code]
        set start $next
        incr code
    }
    write_record $path $inputs $codes
}
