package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts gates_spice.tcl]
set cases [file join $root tests cases gates]
set stdcell [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.ref sg13g2_stdcell]

proc convert {netlist} {
    set status [catch {exec tclsh $::script [file join $::cases $netlist] \
        [file join $::stdcell spice sg13g2_stdcell.spice] [file join $::stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        [file join $::cases order.sv] pair} output]
    return [list $status $output]
}

# pins in the order of the module, not of the routed netlist; fill counted and left out; the
# dummy load's open output on a node of its own
test routed "known netlist" -body {
    lassign [convert routed.v] status output
    list $status \
        [regexp -inline -line {^\.subckt.*$} $output] \
        [regexp -inline -line {^\+ .*$} $output] \
        [regexp -all -line {^x} $output] \
        [regexp -inline -line {^\*\s+2 sg13g2_fill_2, no devices, left out$} $output] \
        [regexp -inline -line {^\*\s+1 sg13g2_fill_1, no devices, left out$} $output] \
        [regexp -inline -line {^xclkload0 open_clkload0_y clk dvdd vss sg13g2_inv_1$} $output] \
        [regexp -inline -line {^xoutput2 y_1_ hold_0_ dvdd vss sg13g2_buf_1$} $output]
} -result [list 0 {{.subckt pair}} {{+ clk a y_1_ y_0_ dvdd vss}} 5 \
    {{*    2 sg13g2_fill_2, no devices, left out}} {{*    1 sg13g2_fill_1, no devices, left out}} \
    {{xclkload0 open_clkload0_y clk dvdd vss sg13g2_inv_1}} {{xoutput2 y_1_ hold_0_ dvdd vss sg13g2_buf_1}}]

foreach name {open_input other_ports connected_fill unknown_cell assigned} {
    test refuse-$name "no netlist for $name" -body {
        lassign [convert $name.v] status output
        list $status [regexp {\.subckt} $output]
    } -result {1 0}
}

test refuse-missing "no netlist without the routed netlist" -body {
    lassign [convert no_such.v] status output
    list $status [regexp {\.subckt} $output]
} -result {1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
