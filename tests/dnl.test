package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts dnl.tcl]
source [file join $root tests cases model records.tcl]
set folder [makeDirectory dnl]

proc run_dnl {path} {
    set status [catch {exec tclsh $::script $path} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

proc case {name} { return [file join $::folder $name.txt] }

test dnl-ideal "ideal quantiser" -setup {
    ramp_record [case ideal]
} -body {
    lassign [run_dnl [case ideal]] status output
    list $status [expr {[figure $output dnl_lsb] <= 0.05}]
} -result {0 1}

# known answers: code widths in LSB, in both orders, and a narrow code that is the worst
foreach {name widths code dnl} {
    wide_first  {300 1.3 700 0.8} 300 0.3
    wide_last   {300 0.8 700 1.3} 700 0.3
    narrow_last {300 1.3 700 0.6} 700 0.4
} {
    test dnl-$name "known answer: $name" -setup {
        ramp_record [case $name] $widths
    } -body {
        lassign [run_dnl [case $name]] status output
        list $status [figure $output dnl_worst_code] [expr {abs([figure $output dnl_lsb] - $dnl) <= 0.05}]
    } -result [list 0 $code 1]
}

# records that cannot give a density of every code print no figure; these are short, because the
# sample count is checked last
foreach {name make message} {
    half_gain   {ramp_record $path {} 0.5 65536 2.0}               {gain 0.500}
    double_gain {ramp_record $path {} 2.0 65536 0.5}               {gain 2.000}
    narrow_ramp {ramp_record $path {} 1.0 65536 0.9}               {from code 0 to code 1023}
    too_short   {ramp_record $path {} 1.0 65536}                   {at least 1048576}
} {
    test refuse-$name "no figure for $name" -setup {
        set path [case $name]
        eval $make
    } -body {
        lassign [run_dnl $path] status output
        list $status [figure $output dnl_lsb] [string match "*$message*" $output]
    } -result {1 {} 1}
}

# the ideal short ramp, edited
proc edit_record {name change} {
    ramp_record [case $name] {} 1.0 65536
    set handle [open [case $name]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [{*}$change $lines]
    set handle [open [case $name] w]
    puts $handle [join $lines \n]
    close $handle
}

proc reversed_codes {lines} {
    lmap line $lines { lassign $line input code; format "%s %d" $input [expr {1023 - $code}] }
}

proc falling {lines} { lreverse $lines }

proc uneven {lines} { lreplace $lines 30000 30000 }

proc garbled {lines} { lreplace $lines 100 100 {-0.99x 2} }

proc fractional {lines} { lreplace $lines 100 100 {-0.99 2.5} }

proc out_of_range {lines} { lreplace $lines 100 100 {-0.99 -1} }

foreach {name message} {
    reversed_codes {from code 0 to code 1023}
    falling        {does not rise}
    uneven         {evenly stepped}
    garbled        {not an input and a code}
    fractional     {not an input and a code}
    out_of_range   {not a 10-bit code}
} {
    test refuse-$name "no figure for $name" -setup {
        edit_record $name $name
    } -body {
        lassign [run_dnl [case $name]] status output
        list $status [figure $output dnl_lsb] [string match "*$message*" $output]
    } -result {1 {} 1}
}

test refuse-missing "no figure without a record" -body {
    lassign [run_dnl [case no_such]] status output
    list $status [figure $output dnl_lsb] [string match "*cannot read*" $output]
} -result {1 {} 1}

set failed $::tcltest::numTests(Failed)
removeDirectory dnl
cleanupTests
exit [expr {$failed > 0}]
