package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts flow_figures.tcl]
set cases [file join $root tests cases flow]

proc run_figures {slow fast {drc drc_clean.rpt} {log route_clean.log}} {
    set paths [lmap name [list $slow $fast $drc $log] {file join $::cases $name}]
    set status [catch {exec tclsh $::script {*}$paths} output]
    return [list $status $output]
}

proc figures {output} {
    lmap name {setup_slack_ns hold_slack_ns violations} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { set value "" }
        set value
    }
}

# known answers, with the worst setup and the worst hold at different corners, in both orders
foreach {name slow fast result} {
    routed        slow.rpt            fast.rpt              {0.0760 0.0836 0}
    negative      slow_hold_worse.rpt fast_setup_worse.rpt  {-0.1530 -0.0412 0}
} {
    test worst-$name-slow-first "worst slacks of $name, slow report first" -body {
        lassign [run_figures $slow $fast] status output
        list $status [figures $output]
    } -result [list 0 $result]
    test worst-$name-fast-first "worst slacks of $name, fast report first" -body {
        lassign [run_figures $fast $slow] status output
        list $status [figures $output]
    } -result [list 0 $result]
}

# 3 routing violations, 2 slew violations and 3 unconstrained endpoints at slow, one untimed edge
# at fast, and one antenna violation that both corners see in the same layout
test violations-summed "every kind of violation counts once" -body {
    lassign [run_figures slow_limits.rpt fast_untimed.rpt drc_three.rpt route_three.log] status output
    list $status [figures $output] [regexp -line {^fast: strobe_sub is not timed to the window of the fall edge$} $output] \
        [regexp -line {^slow: c3_out is unconstrained$} $output]
} -result {0 {0.0760 0.0836 10} 1 1}

test violations-no-launch "a control that no clock edge launches" -body {
    lassign [run_figures slow.rpt fast_no_launch.rpt] status output
    list $status [figures $output] [regexp -line {^fast: no clock edge launches c3_out$} $output]
} -result {0 {0.0760 0.0836 1} 1}

# missing, garbled or inconsistent reports print no figure
foreach {name slow fast drc log} {
    no_hold          slow_no_hold.rpt        fast.rpt                drc_clean.rpt   route_clean.log
    garbled_slack    slow_garbled.rpt        fast.rpt                drc_clean.rpt   route_clean.log
    negative_count   slow_negative_count.rpt fast.rpt                drc_clean.rpt   route_clean.log
    same_corner      slow.rpt                slow.rpt                drc_clean.rpt   route_clean.log
    unknown_corner   typical.rpt             fast.rpt                drc_clean.rpt   route_clean.log
    wide_window      slow_wide_window.rpt    fast.rpt                drc_clean.rpt   route_clean.log
    hidden_window    slow_hidden_window.rpt  fast.rpt                drc_clean.rpt   route_clean.log
    untimed_count    slow.rpt                fast_untimed_count.rpt  drc_clean.rpt   route_clean.log
    unconstr_count   slow_unconstrained_count.rpt fast.rpt           drc_clean.rpt   route_clean.log
    garbled_drc      slow.rpt                fast.rpt                drc_garbled.rpt route_three.log
    drc_not_logged   slow.rpt                fast.rpt                drc_three.rpt   route_clean.log
    no_route_count   slow.rpt                fast.rpt                drc_clean.rpt   route_no_count.log
    missing_timing   slow.rpt                no_such.rpt             drc_clean.rpt   route_clean.log
    missing_drc      slow.rpt                fast.rpt                no_such.rpt     route_clean.log
} {
    test refuse-$name "no figure for $name" -body {
        lassign [run_figures $slow $fast $drc $log] status output
        list $status [figures $output]
    } -result {1 {{} {} {}}}
}

test refuse-arguments "no figure without all four files" -body {
    set status [catch {exec tclsh $::script [file join $::cases slow.rpt]} output]
    list $status [figures $output]
} -result {1 {{} {} {}}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
