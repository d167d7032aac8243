# input-referred offset of the converter from the readings of the offset bench: one conversion at
# +32.5 lsb, estimated below one lsb from the decisions and the final residue

set lsb_volts [expr {2.0 / 1024}]
set input_lsb 32.5
set input_code 544
set code_tolerance 4
set estimate_tolerance 1.0
set stage_tolerance 0.02
set residue_limit 0.75

proc fail {message} {
    puts stderr "offset: $message"
    exit 1
}

source [file join [file dirname [info script]] readings.tcl]

proc within {readings name low high} {
    set value [reading $readings $name]
    if {$value < $low || $value > $high} { fail [format "%s = %.4g is outside %.4g to %.4g" $name $value $low $high] }
    return $value
}

proc steady {readings name limit} {
    set drift [expr {[reading $readings ${name}_start] - [reading $readings ${name}_early]}]
    if {abs($drift) > $limit} { fail [format "%s moved by %.4g V in the 8 ns before the clock" $name $drift] }
}

# a logic level read from the sequencer side, clean high or clean low
proc bit {readings name high} {
    set value [reading $readings $name]
    if {$value > 0.8 * $high} { return 1 }
    if {$value < 0.2 * $high} { return 0 }
    fail [format "%s = %.4g is neither low nor high" $name $value]
}

proc check_start {readings} {
    # operating point at the end of reset, before the first clock edge
    set high [within $readings dvdd_start 1.0 1.4]
    set vcm [within $readings vcm_start 1.45 1.55]
    set vcmi [within $readings vcmi_start 0.8 1.2]
    within $readings vbn_start 0.7 1.0
    within $readings vbp_start 2.1 2.5
    within $readings vcn_start 0.95 1.25
    within $readings vcp_start 1.7 2.1
    within $readings vrn_start 0.4 0.7
    within $readings vrp_start 2.65 3.0
    foreach name {vcmi vbn vbp vcn vcp} { steady $readings $name 0.002 }

    # ota in reset: outputs shorted near vcm, inputs held at vcmi
    set outp [within $readings outp_start [expr {$vcm - 0.1}] [expr {$vcm + 0.1}]]
    set outn [within $readings outn_start [expr {$vcm - 0.1}] [expr {$vcm + 0.1}]]
    if {abs($outp - $outn) > 0.005} { fail [format "ota outputs differ by %.4g V in reset" [expr {$outp - $outn}]] }
    foreach name {outp outn} { steady $readings $name 0.005 }
    within $readings sump_start [expr {$vcmi - 0.05}] [expr {$vcmi + 0.05}]
    within $readings sumn_start [expr {$vcmi - 0.05}] [expr {$vcmi + 0.05}]

    # sequencer in its reset state, which is that of slot 0
    if {[bit $readings track_start $high] != 1} { fail "the array does not track the input in reset" }
    if {[bit $readings ota_reset_n_start $high] != 0} { fail "the ota is not in reset before the clock" }
    return $high
}

proc decisions {readings high} {
    set result {}
    for {set slot 1} {$slot <= 8} {incr slot} {
        set plus [bit $readings dacp_$slot $high]
        set zero [bit $readings dacz_$slot $high]
        set minus [bit $readings dacm_$slot $high]
        switch -- "$plus$zero$minus" {
            100 { lappend result 1 }
            010 { lappend result 0 }
            001 { lappend result -1 }
            default { fail "dac bus in slot $slot is $plus$zero$minus, not one-hot" }
        }
    }
    return $result
}

proc flash_count {readings high} {
    set upper [bit $readings flash_high_bit $high]
    set middle [bit $readings flash_mid_bit $high]
    set lower [bit $readings flash_low_bit $high]
    if {$upper > $middle || $middle > $lower} { fail "flash bits $upper$middle$lower are not a thermometer code" }
    return [expr {$upper + $middle + $lower}]
}

proc estimate {readings} {
    global lsb_volts input_lsb input_code code_tolerance estimate_tolerance stage_tolerance residue_limit

    set high [check_start $readings]
    set reference [within $readings reference 0.95 1.05]

    # the converter converted: one valid pulse and a code near the input
    if {[reading $readings valid_before] > 0.5} { fail "valid is already high before the result" }
    if {[reading $readings valid_after] < 0.5} { fail "no valid pulse after slot 9" }
    set code [reading $readings output_code]
    if {abs($code - round($code)) > 0.01 || $code < 0 || $code > 1023} { fail "code $code is not a 10-bit code" }
    set code [expr {round($code)}]
    if {abs($code - $input_code) > $code_tolerance} { fail "code $code is more than $code_tolerance from $input_code" }

    # each cycle doubles its input and subtracts d(k) times the reference; the first cycle's input
    # carries the offset, so the arithmetic is checked from the second on
    set chosen [decisions $readings $high]
    set weighted 0
    for {set slot 1} {$slot <= 8} {incr slot} {
        set d [lindex $chosen $slot-1]
        set residue [reading $readings residue_$slot]
        if {abs($residue) > $residue_limit * $reference} { fail [format "residue %d = %.4g V is out of range" $slot $residue] }
        if {$slot > 1} {
            set expected [expr {2.0 * $previous - $d * $reference}]
            if {abs($residue - $expected) > $stage_tolerance} {
                fail [format "residue %d = %.4g V, where the cycle arithmetic gives %.4g V" $slot $residue $expected]
            }
        }
        set previous $residue
        incr weighted [expr {$d * (1 << (9 - $slot))}]
    }

    # the sequencer's code from the same decisions
    set flash [flash_count $readings $high]
    set rebuilt [expr {512 + $weighted + $flash - 2}]
    if {$rebuilt != $code} { fail "decisions and flash give code $rebuilt, the sequencer gave $code" }

    # estimate from d(1) to d(8) and the held final residue, which must fall in the code
    set residue [reading $readings residue_8]
    set converter_lsb [expr {$weighted + 2.0 * $residue / $reference}]
    if {abs($converter_lsb - ($code - 511.5)) > $estimate_tolerance} {
        fail [format "estimate %.3f lsb does not fall in code %d" $converter_lsb $code]
    }
    set input_volts [expr {$reference * $weighted / 512.0 + $residue / 256.0}]
    return [expr {$input_volts / $lsb_volts - $input_lsb}]
}

if {[info script] eq $argv0} {
    # default: the readings that the bench has just written
    if {[llength $argv] > 1} { fail "usage: offset.tcl ?READINGS?" }
    set path [lindex $argv 0]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { fail "no readings given and SIGNOFF_DIR is not set" }
        set path [file join $::env(SIGNOFF_DIR) offset.txt]
    }
    puts [format "offset_lsb = %.4f" [estimate [read_readings $path -1e29]]]
}
