package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts model_sndr.tcl]
source [file join $root tests cases model records.tcl]
set folder [makeDirectory model_sndr]

proc run_sndr {path} {
    set status [catch {exec tclsh $::script $path} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

proc case {name} { return [file join $::folder $name.txt] }

# an ideal 10-bit quantiser at -1 dBFS: 6.02 * 10 + 1.76 - 1.00 = 60.96 dB
test sndr-ideal "ideal quantiser at -1 dBFS" -setup {
    sine_record [case ideal]
} -body {
    lassign [run_sndr [case ideal]] status output
    list $status [figure $output amplitude_dbfs] [expr {abs([figure $output sndr_db] - 60.96) <= 0.2}]
} -result {0 -1.00 1}

# known answers: a third harmonic at -20 dBc, and 3 dB higher, over the quantisation noise
foreach {name harmonic sndr} {
    harmonic_20db 0.1       20.00
    harmonic_17db 0.1414214 16.99
} {
    test sndr-$name "known answer: $name" -setup {
        sine_record [case $name] 0.891 1.0 $harmonic
    } -body {
        lassign [run_sndr [case $name]] status output
        list $status [expr {abs([figure $output sndr_db] - $sndr) <= 0.05}]
    } -result {0 1}
}

# codes that do not follow the input print no figure
foreach {name make message} {
    half_gain   {sine_record $path 0.891 0.5}               {gain 0.500}
    double_gain {sine_record $path 0.4 2.0}                 {gain 2.000}
    flat        {sine_record $path 0.891 0.0}               {gain 0.000}
    reversed    {sine_record $path 0.891 -1.0}              {rad off the input's phase}
    even_cycles {sine_record $path 0.891 1.0 0.0 2006}      {not coherent}
    not_binary  {sine_record $path 0.891 1.0 0.0 1999 4000} {power of two}
} {
    test refuse-$name "no figure for $name" -setup {
        set path [case $name]
        eval $make
    } -body {
        lassign [run_sndr $path] status output
        list $status [figure $output sndr_db] [string match "*$message*" $output]
    } -result {1 {} 1}
}

# broken records
proc edit_record {name line text} {
    sine_record [case $name]
    set handle [open [case $name]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [lreplace $lines $line $line {*}$text]
    set handle [open [case $name] w]
    puts $handle [join $lines \n]
    close $handle
}

foreach {name line text message} {
    garbled      100 {{0.12x 600}}                {not an input and a code}
    fractional   100 {{0.12 600.5}}               {not an input and a code}
    extra_field  100 {{0.12 600 1}}               {not an input and a code}
    out_of_range 100 {{0.12 1024}}                {not a 10-bit code}
    noisy_input  100 {{0.125 600}}                {not a coherent sine}
    short        100 {}                           {power of two}
} {
    test refuse-$name "no figure for $name" -setup {
        edit_record $name $line $text
    } -body {
        lassign [run_sndr [case $name]] status output
        list $status [figure $output sndr_db] [string match "*$message*" $output]
    } -result {1 {} 1}
}

test refuse-missing "no figure without a record" -body {
    lassign [run_sndr [case no_such]] status output
    list $status [figure $output sndr_db] [string match "*cannot read*" $output]
} -result {1 {} 1}

test refuse-empty "no figure for an empty record" -setup {
    close [open [case empty] w]
} -body {
    lassign [run_sndr [case empty]] status output
    list $status [figure $output sndr_db] [string match "*empty*" $output]
} -result {1 {} 1}

set failed $::tcltest::numTests(Failed)
removeDirectory model_sndr
cleanupTests
exit [expr {$failed > 0}]
