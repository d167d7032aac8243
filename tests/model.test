package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root build model adc_model]
set ideal [file join $root tests cases model_ideal.params]
set sndr [file join $root scripts model_sndr.tcl]
set folder [makeDirectory model]
set lsb [expr {2.0 / 1024}]

proc run_model {args} {
    set status [catch {exec $::runner {*}$args} output]
    return [list $status $output]
}

proc path {name} { return [file join $::folder $name] }

# the ideal parameter file with some values replaced, removed ({}) or lines added
proc write_params {name changes {extra {}}} {
    set handle [open $::ideal]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set written {}
    foreach line $lines {
        set key [lindex [split [string trim $line]] 0]
        if {[dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value ne ""} { lappend written "$key $value" }
        } else {
            lappend written $line
        }
    }
    set handle [open [path $name] w]
    puts $handle [join [concat $written $extra] \n]
    close $handle
    return [path $name]
}

proc record_codes {name} {
    set handle [open [path $name]]
    set codes [lmap line [split [string trim [read $handle]] \n] { lindex $line 1 }]
    close $handle
    return $codes
}

proc staircase {params name {seed 1}} {
    lassign [run_model +params=$params +record=staircase +out=[path $name] +seed=$seed] status output
    if {$status != 0} { return [list $status $output] }
    return [list 0 [record_codes $name]]
}

set ideal_codes {}
for {set level 0} {$level < 16} {incr level} { lappend ideal_codes [expr {64 + 60 * $level}] }

# residues of an ideal amplifier: each cycle moves the charge of its pair of capacitors onto the
# feedback capacitor, as the architecture's Conversion timing lays out
proc reference_code {input caps} {
    set cycles {
        {c1 c2 c3 c4} c1 {c2 c3 c4}
        {c2 c3 c4}    c2 {c3 c4}
        {c3 c4}       c3 c4
        {c7 c8}       c7 c8
        {c3 c4}       c3 c4
        {c7 c8}       c7 c8
        {c3 c4}       c3 c4
        {c7 c8}       c7 c8
    }
    set residue $input
    set code 0
    set weight 256
    foreach {island dac feedback} $cycles {
        set decision [expr {$residue > 0.25 ? 1 : ($residue > -0.25 ? 0 : -1)}]
        set total 0.0
        foreach cap $island { set total [expr {$total + [dict get $caps $cap]}] }
        set held 0.0
        foreach cap $feedback { set held [expr {$held + [dict get $caps $cap]}] }
        set residue [expr {($total * $residue - [dict get $caps $dac] * $decision) / $held}]
        incr code [expr {($decision + 1) * $weight}]
        set weight [expr {$weight / 2}]
    }
    return [expr {$code + ($residue > 0.5) + ($residue > 0.0) + ($residue > -0.5)}]
}

test model-built "the runner is built" -body {
    file executable $runner
} -result 1

test staircase-ideal "ideal parameters give the ideal staircase" -body {
    lassign [run_model +params=$ideal +record=staircase +out=[path ideal_staircase.txt]] status output
    set handle [open [path ideal_staircase.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set inputs_right 1
    foreach line $lines code $ideal_codes {
        if {abs([lindex $line 0] - ($code - 511.5) * $lsb) > 1e-8} { set inputs_right 0 }
    }
    list $status [lmap line $lines { lindex $line 1 }] $inputs_right
} -result [list 0 $ideal_codes 1]

# the specification's 4 LSB, both ways
foreach {name offset shift} {
    positive_offset  0.0078125  4
    negative_offset -0.0078125 -4
} {
    test staircase-$name "input_offset of $shift LSB" -body {
        staircase [write_params $name.params [list input_offset $offset]] $name.txt
    } -result [list 0 [lmap code $ideal_codes { expr {$code + $shift} }]]
}

# each cycle's gain from its own capacitors
test staircase-ratios "mis-sized capacitors give the reference codes" -body {
    set cu 1.8086e-12
    set caps [dict create c1 [expr {4 * $cu}] c2 [expr {2.2 * $cu}] c3 [expr {1.05 * $cu}] \
        c4 $cu c7 [expr {0.95 * $cu}] c8 [expr {1.1 * $cu}]]
    set changes {}
    dict for {cap value} $caps { lappend changes ${cap}p $value ${cap}n $value }
    lassign [staircase [write_params ratios.params $changes] ratios.txt] status codes
    set expected [lmap code $ideal_codes { reference_code [expr {($code - 511.5) * $::lsb}] \
        [dict map {cap value} $caps { expr {$value / $cu} }] }]
    list $status [expr {$codes eq $expected}] [expr {$codes ne $ideal_codes}]
} -result {0 1 1}

# a slow amplifier must show in the codes
foreach {name change} {
    slow_cycle_1 {ota_tau_1 20e-9}
    slow_cycle_3 {ota_tau_3 40e-9}
    slewing      {ota_slew 5e6}
    low_gain     {ota_gain 20}
} {
    test staircase-$name "$name moves codes" -body {
        lassign [staircase [write_params $name.params $change] $name.txt] status codes
        list $status [expr {$codes ne $ideal_codes}]
    } -result {0 1}
}

# the seed sets the noise and nothing else
test seed-noise "noise follows the seed" -body {
    set params [write_params noisy.params {noise_rms 2e-3}]
    set first [staircase $params first.txt 5]
    set again [staircase $params again.txt 5]
    set other [staircase $params other.txt 6]
    list [lindex $first 0] [expr {$first eq $again}] [expr {$first ne $other}]
} -result {0 1 1}

test seed-quiet "no noise, no effect of the seed" -body {
    expr {[staircase $ideal quiet_1.txt 1] eq [staircase $ideal quiet_2.txt 2]}
} -result 1

test sine-ideal "ideal sine record reads the ideal quantiser's SNDR" -body {
    lassign [run_model +params=$ideal +record=sine +out=[path sine.txt]] status output
    set lines [llength [record_codes sine.txt]]
    set status_sndr [catch {exec tclsh $sndr [path sine.txt]} result]
    regexp -line {^sndr_db = (\S+)$} $result -> figure
    list $status $lines $status_sndr [expr {abs($figure - 60.96) <= 0.2}]
} -result {0 4096 0 1}

# refused runs
foreach {name arguments} {
    unknown_record {+params=IDEAL +record=triangle +out=OUT}
    no_params      {+record=staircase +out=OUT}
    no_record      {+params=IDEAL +out=OUT}
    no_out         {+params=IDEAL +record=staircase}
    missing_params {+params=MISSING +record=staircase +out=OUT}
} {
    test refuse-$name "exit status for $name" -body {
        set arguments [string map [list IDEAL $ideal OUT [path $name.txt] MISSING [path no_such.params]] $arguments]
        lindex [run_model {*}$arguments] 0
    } -result 1
}

foreach {name changes extra} {
    unknown_name  {}                   {{ota_bandwidth 1e9}}
    missing_name  {ota_slew {}}        {}
    twice         {}                   {{ota_gain 1e5}}
    garbled_value {ota_gain 1e5x}      {}
    two_values    {ota_gain {1e5 2e5}} {}
    no_value      {}                   {ota_offset}
    negative_cap  {c3n -1.8e-12}       {}
    zero_tau      {ota_tau_3 0}        {}
    swapped_refs  {vrefp 1.0 vrefn 2.0} {}
} {
    test refuse-$name "bad parameter file: $name" -body {
        lindex [run_model +params=[write_params $name.params $changes $extra] +record=staircase \
            +out=[path $name.txt]] 0
    } -result 1
}

test comments "comments and blank lines are read" -body {
    set params [write_params commented.params {} {{# a comment} {} {   }}]
    staircase $params commented.txt
} -result [list 0 $ideal_codes]

set failed $::tcltest::numTests(Failed)
removeDirectory model
cleanupTests
exit [expr {$failed > 0}]
