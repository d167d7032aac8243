package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The decks include their files by paths from the project root, and the measurement writes its
# loop gains into the folder it runs in, so each deck runs in a scratch folder on the root's path.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ota_loop_test_[pid]]
file mkdir $scratch
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set num_threads=1"
puts $handle "setcs sourcepath = ( \$sourcepath $root )"
close $handle

proc run_deck {name} {
    set saved [pwd]
    cd $::scratch
    catch {exec ngspice -b [file join $::root tests cases ota_loop $name.sp] 2>@1} output
    cd $saved
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

foreach name {known known_reversed} {
    test measure-$name "worst figures of the macro networks, $name order" -body {
        set output [run_deck $name]
        list [figure $output ota_loop_known_errors] [figure $output dc_gain_db] [figure $output phase_margin_deg] \
            [figure $output cm_phase_margin_deg] [figure $output booster_phase_margin_deg]
    } -result {0 79.9998 49.4166 46.6042 38.8452}
}

test refuse-rail "no figure when an output sits outside 1.2 V to 1.8 V" -body {
    set output [run_deck rail]
    list [figure $output ota_loop_rail_errors] [figure $output dc_gain_db] [figure $output phase_margin_deg] \
        [figure $output booster_phase_margin_deg]
} -result {0 {} {} {}}

test refuse-reversed-sign "a loop with positive feedback stops the deck" -body {
    set output [run_deck reversed_sign]
    list [regexp {Error: network s2a has a phase of \S+ degrees at 100 Hz in its dm loop} $output] \
        [figure $output phase_margin_deg] [figure $output booster_phase_margin_deg]
} -result {1 {} {}}

test withhold-no-crossover "a common-mode loop with no crossing withholds its figure alone" -body {
    set output [run_deck no_crossover]
    list [regexp {network s37b: no 0 dB crossing of its cm loop} $output] [figure $output cm_phase_margin_deg] \
        [expr {[figure $output phase_margin_deg] ne ""}] [expr {[figure $output booster_phase_margin_deg] ne ""}]
} -result {1 {} 1 1}

test withhold-no-booster-crossover "a booster loop with no crossing withholds the booster figure alone" -body {
    set output [run_deck no_booster_crossover]
    list [regexp {network s0a: no 0 dB crossing of its pd loop} $output] [figure $output booster_phase_margin_deg] \
        [expr {[figure $output cm_phase_margin_deg] ne ""}] [expr {[figure $output dc_gain_db] ne ""}]
} -result {1 {} 1 1}

test withhold-weak-reversed-booster "a booster loop of negative sign under 0 dB withholds the booster figure and stops nothing" -body {
    set output [run_deck weak_reversed_booster]
    list [regexp {Error:} $output] [regexp {network s0a: no 0 dB crossing of its nd loop} $output] \
        [figure $output booster_phase_margin_deg] [expr {[figure $output dc_gain_db] ne ""}] \
        [expr {[figure $output phase_margin_deg] ne ""}]
} -result {0 1 {} 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
