set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut with metal around it on both layers, so every enclosure holds
proc via {cut x y} {
    set metals {v1 {m1 m2} v2 {m2 m3} v3 {m3 m4} v4 {m4 m5}}
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    rect $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# stacked vias from the layer named up to metal5
proc stack {from x y} {
    foreach {metal cut} {m1 v1 m2 v2 m3 v3 m4 v4} {
        if {$metal eq $from} { set climbing 1 }
        if {[info exists climbing]} { via $cut $x $y }
    }
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# half the length of a device cell along its gate
proc half_length {cell} {
    load $cell
    select top cell
    set bounds [box values]
    return [expr {max(-[lindex $bounds 1], [lindex $bounds 3])}]
}

# devices as in cells/mdac_array.spice and cells/tgate.spice
# Each transistor is one finger of the whole width, lying along its row. Magic extracts every gate rectangle
# as a device of its own and the kit's rules allow no other gate shape, so this is what keeps the extracted
# netlist at one device for each schematic device.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 24.5 l 24.5]
set nmos_row 0.415 ;# source and drain contact rows from the gate axis at l = 0.45 um
set pmos_row 0.39 ;# and at l = 0.4 um
foreach fingers {2 4 8 16} {
    set nmos($fingers) [magic::gencell_makecell sg13g2::sg13_hv_nmos w [expr {4 * $fingers}] l 0.45 nf 1 guard 1 topc 1 botc 1 viasrc 0 viadrn 0]
    set pmos($fingers) [magic::gencell_makecell sg13g2::sg13_hv_pmos w [expr {8 * $fingers}] l 0.4 nf 1 guard 1 topc 1 botc 1 viasrc 0 viadrn 0]
    set nmos_half($fingers) [half_length $nmos($fingers)]
    set pmos_half($fingers) [half_length $pmos($fingers)]
}

# transmission gate cells
# The devices are turned so that their gate contacts face the pads on the right, nmos nearer the pads.
# Terminal a is the upper contact row and b the lower one, each carried on a metal3 strip to its pad.
# The kit puts the gate contacts' metal2 within 0.17 um of the contact rows, so the row straps stop short
# of them on metal2 and only the metal3 strips pass. Each gate is contacted at both ends, which the kit
# needs for its implant to clear the gate.
# The gates rise to their pads 3.9 um from the centre, so that a vss link fits between each gate link
# and the signal links.
set gate_y 3.9
set shield_y 2.4
set link_y 1.0 ;# signal links 1.4 um apart, for less coupling between the two sides of a switch
set avdd_rail {2.5 4.5}
set vss_x [expr {[lindex $avdd_rail 1] + 1.0 + 2 * $pmos_half(16) + 2.0 + 2 * $nmos_half(16) + 0.5}]
set vss_rail [list $vss_x [expr {$vss_x + 2.0}]]
set pad_x [expr {$vss_x + 3.0}]
foreach fingers {2 4 8 16} {
    set cell mdac_tgate_$fingers
    cellname create $cell
    load $cell
    set xn [expr {$vss_x - 0.5 - $nmos_half($fingers)}]
    set xp [expr {$xn - $nmos_half($fingers) - 2.0 - $pmos_half($fingers)}]
    foreach {device center} [list $nmos($fingers) $xn $pmos($fingers) $xp] {
        box values 0 0 0 0
        getcell $device 90 child 0 0 parent ${center}um 0
    }

    # contact row straps
    foreach {center width row} [list $xn [expr {4 * $fingers}] $nmos_row $xp [expr {8 * $fingers}] $pmos_row] {
        set x1 [expr {$center - $width / 2.0 + 0.3}]
        set x2 [expr {$center + $width / 2.0 - 0.3}]
        foreach y [list $row -$row] {
            rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
            rect m2 [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
            rect v1 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
            rect v2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        }

        # the far gate contact's metal2 alone is under the minimum area
        rect m2 [expr {$center - $width / 2.0 - 0.65}] -0.15 [expr {$center - $width / 2.0 - 0.1}] 0.15
    }
    set strip_x [expr {$xp - 4 * $fingers}]
    rect m3 $strip_x 0.25 $pad_x 0.65
    rect m3 $strip_x -0.65 $pad_x -0.25
    stack m3 $pad_x $link_y
    stack m3 $pad_x -$link_y

    # gates
    set gap_x [expr {$xn - $nmos_half($fingers) - 1.0}]
    rect m2 [expr {$xn + 2 * $fingers + 0.1}] -0.15 [expr {$pad_x + 0.15}] 0.15
    rect m2 [expr {$pad_x - 0.15}] -0.15 [expr {$pad_x + 0.15}] $gate_y
    stack m2 $pad_x $gate_y
    rect m2 [expr {$xp + 4 * $fingers + 0.1}] -0.15 [expr {$gap_x + 0.15}] 0.15
    rect m2 [expr {$gap_x - 0.15}] [expr {-$gate_y - 0.15}] [expr {$gap_x + 0.15}] 0.15
    rect m2 [expr {$gap_x - 0.15}] [expr {-$gate_y - 0.15}] $pad_x [expr {-$gate_y + 0.15}]
    stack m2 $pad_x [expr {-$gate_y}]

    # wells to the rails
    rect m1 [expr {$xn + $nmos_half($fingers) - 0.45}] -0.6 $vss_x 0.6
    rect m1 [lindex $avdd_rail 1] -0.6 [expr {$xp - $pmos_half($fingers) + 0.8}] 0.6
}

# switches: name, a, b, control, fingers (% is the side)
set switches {
    s1% t1% sum% c1_top_sum 8
    s2% t2% sum% c2_top_sum 4
    s3% t3% sum% c34_top_sum 2
    s4% t4% sum% c34_top_sum 2
    s7% t7% sum% c78_top_sum 2
    s8% t8% sum% c78_top_sum 2
    m1% t1% vcmi c12_top_cmi 8
    m2% t2% vcmi c12_top_cmi 4
    m3% t3% vcmi c34_top_cmi 2
    m4% t4% vcmi c34_top_cmi 2
    m7% t7% vcmi c78_top_cmi 2
    m8% t8% vcmi c78_top_cmi 2
    i1% b1% vin% track1 16
    i2% b2% vin% track234 8
    i3% b3% vin% track234 4
    i4% b4% vin% track234 4
    o2% b2% out% c2_out 4
    o3% b3% out% c3_out 2
    o4% b4% out% c4_out 2
    o7% b7% out% c7_out 2
    o8% b8% out% c8_out 2
    d1% b1% bus% c1_dac 16
    d2% b2% bus% c2_dac 8
    d3% b3% bus% c3_dac 4
    d7% b7% bus% c7_dac 4
    r%p bus% high dacp 16
    r%z bus% vcm dacz 16
    r%m bus% low dacm 16
}

# array: rows from the top, d for a dummy, the rest as group and side
# Row 4 is row 2 with the sides swapped and row 3 mirrors itself, so that each plate has the same neighbours
# as its mirror.
set rows {
    {d  d  d  d  d  d  d  d  d  d}
    {d  1p 1n 1p 1n 1n 1p 1n 1p d}
    {d  2p 3p 4p 2n 2n 4n 3n 2p d}
    {d  7p 8n 8p 7n 7n 8p 8n 7p d}
    {d  2n 3n 4n 2p 2p 4p 3p 2n d}
    {d  1p 1n 1p 1n 1n 1p 1n 1p d}
    {d  d  d  d  d  d  d  d  d  d}
}

# channel order below each row, top plates first and then bottom plates in the same order
# A stub crosses the tracks above its own. Rows 2 and 4 take mirrored orders and row 3 a self-mirrored one,
# so that each crossing on one side has its mirror on the other.
set tracks {
    {}
    {1p 1n}
    {2p 3p 4p 2n 3n 4n}
    {7p 8n 8p 7n}
    {2n 3n 4n 2p 3p 4p}
    {1n 1p}
    {}
}
set column_pitch 28.0 ;# 25.7 um of bottom plate and 2.3 um between plates
set row_pitch 54.0 ;# plate, via stubs and a channel of 25 slots
set slot_pitch 0.8 ;# 0.5 um metal3 track or 0.3 um shield, 0.25 um clear of the 0.8 um via pads
set spine_pitch 1.2 ;# 0.6 um metal4, and room for the 0.8 um via pads
set signal_pitch 0.8 ;# the same spines with a 0.3 um vss shield between each two
set wide_pitch 2.4 ;# summing and output spines 1.95 um clear of their outer shields
set inner_pitch 2.0 ;# and 1.55 um of the shield between p and n
# Every n link runs beside its row's other link for the p-to-n spine step more than its p mirror does, so
# that step is kept short to hold the p/n coupling difference under 0.25 fF.

# signal spines, each between vss shields and each p net beside its n net, so that every link and track
# of one side crosses the other nets' spines as often as its mirror does
# The summing nodes and outputs come first, where their links are shortest and no track crosses them.
set signals {sump sumn outp outn vinp vinn busp busn b1p b1n b2p b2n b3p b3n b4p b4n b7p b7n b8p b8n
    t1p t1n t2p t2n t3p t3n t4p t4n t7p t7n t8p t8n}
set loaded {sump sumn outp outn}

cellname create mdac_array
load mdac_array

# switch column, with the output reset at the top
set tgate_pitch 9.0 ;# keeps 1.8 um of pwell between the nwells (NW.b1)
set terminals {}
set shields {}
set y 7.0
foreach side {p n} {
    set upper [expr {$side eq "p" ? "vrefp" : "vrefn"}]
    set lower [expr {$side eq "p" ? "vrefn" : "vrefp"}]
    foreach {name a b on fingers} $switches {
        set b [string map [list high $upper low $lower] $b]
        place mdac_tgate_$fingers 0 $y
        foreach {net x dy} [list [string map "% $side" $on] $pad_x $gate_y [string map "% $side" $a] $pad_x $link_y \
                [string map "% $side" $b] $pad_x -$link_y [string map "% $side" $on]_b $pad_x -$gate_y] {
            lappend terminals $net $x [expr {$y + $dy}]
        }
        lappend shields [expr {$y + $shield_y}] [expr {$y - $shield_y}]
        set y [expr {$y + $tgate_pitch}]
    }

    # one empty slot between the sides, so that the last p switch, on busp, is out of reach of s1n on sumn
    if {$side eq "p"} { set y [expr {$y + $tgate_pitch}] }
}
place mdac_tgate_2 0 $y
lappend terminals ota_reset $pad_x [expr {$y + $gate_y}] outp $pad_x [expr {$y + $link_y}] outn $pad_x [expr {$y - $link_y}] \
    ota_reset_b $pad_x [expr {$y - $gate_y}]
lappend shields [expr {$y + $shield_y}] [expr {$y - $shield_y}]
set column_top [expr {$y + 5.0}]

# rails
rect m1 [lindex $vss_rail 0] 0 [lindex $vss_rail 1] $column_top
rect m1 [lindex $avdd_rail 0] 0 [lindex $avdd_rail 1] $column_top

# spines: gate and fixed nets by name, then a vss spine, then the signals
set others {}
foreach {net x y} $terminals { if {$net ni $signals && $net ni $others} { lappend others $net } }
set x [expr {$pad_x + 2.0}]
foreach net [lsort $others] {
    set spine($net) $x
    set x [expr {$x + $spine_pitch}]
}
set boundary $x
set x [expr {$x + 2 * $signal_pitch}]
set vss_spines [list $boundary $x]
foreach net $signals {
    set left $signal_pitch
    set right $signal_pitch
    if {$net in $loaded} {
        set left [expr {[string index $net end] eq "p" ? $wide_pitch : $inner_pitch}]
        set right [expr {$wide_pitch + $inner_pitch - $left}]
    }
    set spine($net) [expr {$x + $left}]
    set x [expr {$spine($net) + $right}]
    lappend vss_spines $x
}
set array_x0 [expr {$x + 15.8}] ;# the dummy column's half width and 3 um clear of the last shield
set spine_bottom 1e9
set spine_top -1e9

proc reach {y} {
    global spine_bottom spine_top
    set spine_bottom [expr {min($spine_bottom, $y - 0.4)}]
    set spine_top [expr {max($spine_top, $y + 0.4)}]
}

# switch links on metal5, with a vss link on each side of the signal pair up to the vss spine
foreach {net x y} $terminals {
    rect m5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$spine($net) + 0.3}] [expr {$y + 0.3}]
    via v4 $spine($net) $y
    reach $y
}
foreach y $shields {
    rect m5 [expr {$pad_x - 0.3}] [expr {$y - 0.15}] [expr {$boundary + 0.3}] [expr {$y + 0.15}]
    via v4 $boundary $y
}

# units, stubs and channel tracks
# Each row drops its plates into the channel below it, top plates first, every track between vss shields.
# All tracks run the full width, so that every bottom-plate stub crosses each top-plate track of its row.
# the first shield carries the dummies' via pads, so it sits 0.2 um higher
proc slot_y {yc i} {
    global slot_pitch
    return [expr {$i == 0 ? $yc - 19.05 : $yc - 19.25 - $i * $slot_pitch}]
}

set row_count [llength $rows]
set array_y0 [expr {($column_top - ($row_count - 1) * $row_pitch) / 2.0 + 10.0}]
set array_right [expr {$array_x0 + ([llength [lindex $rows 0]] - 1) * $column_pitch + 13.0}]
for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $rows $r]
    set yc [expr {$array_y0 + ($row_count - 1 - $r) * $row_pitch}]
    set slots {vss}
    foreach plate {t b} {
        foreach entry [lindex $tracks $r] { lappend slots $plate$entry vss }
    }
    for {set c 0} {$c < [llength $row]} {incr c} {
        set entry [lindex $row $c]
        set xc [expr {$array_x0 + $c * $column_pitch}]
        place $unit $xc $yc
        rect m6 [expr {$xc - 10.3}] [expr {$yc - 16.7}] [expr {$xc - 7.7}] [expr {$yc - 11.5}]
        rect v5 [expr {$xc - 10.0}] [expr {$yc - 16.4}] [expr {$xc - 8.0}] [expr {$yc - 14.4}]
        rect m5 [expr {$xc - 10.0}] [expr {$yc - 18.2}] [expr {$xc - 8.0}] [expr {$yc - 14.4}]
        rect m5 [expr {$xc + 8.0}] [expr {$yc - 18.2}] [expr {$xc + 10.0}] [expr {$yc - 12.8}]
        if {$entry eq "d"} {
            # dummy: both plates on vss
            rect m5 [expr {$xc - 10.0}] [expr {$yc - 14.4}] [expr {$xc - 8.0}] [expr {$yc - 12.8}]
            set drops [list vss [expr {$xc + 9.0}]]
        } else {
            set drops [list t$entry [expr {$xc - 9.0}] b$entry [expr {$xc + 9.0}]]
        }
        foreach {net x} $drops {
            if {$net ni $slots} { error "row $r has no track for $net" }
            set ty [slot_y $yc [lsearch $slots $net]]
            via v4 $x [expr {$yc - 17.6}]
            rect m4 [expr {$x - 0.3}] $ty [expr {$x + 0.3}] [expr {$yc - 17.6}]
            via v3 $x $ty
        }
    }
    for {set i 0} {$i < [llength $slots]} {incr i} {
        set net [lindex $slots $i]
        set ty [slot_y $yc $i]
        if {$net eq "vss"} {
            rect m3 [expr {$boundary - 0.3}] [expr {$ty - 0.15}] $array_right [expr {$ty + 0.15}]
            via v3 $boundary $ty
        } else {
            rect m3 [expr {$spine($net) - 0.3}] [expr {$ty - 0.25}] $array_right [expr {$ty + 0.25}]
            via v3 $spine($net) $ty
        }
        reach $ty
    }
}

# spines over the whole height, so that each link and track crosses every spine between its ends
foreach net [concat $others $signals] {
    rect m4 [expr {$spine($net) - 0.3}] $spine_bottom [expr {$spine($net) + 0.3}] $spine_top
}
stack m1 [expr {$vss_x + 1.0}] 1.0
rect m5 [expr {$vss_x + 0.6}] 0.7 [expr {[lindex $vss_spines end] + 0.4}] 1.3
# the boundary spine is as wide as the via pads on it, so that two pads close together leave no notch
foreach x $vss_spines {
    set half [expr {$x == $boundary ? 0.4 : 0.15}]
    rect m4 [expr {$x - $half}] 0.6 [expr {$x + $half}] $spine_top
    via v4 $x 1.0
}

# ports, in the schematic's order
set ports {sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
    c1_top_sum c1_top_sum_b c2_top_sum c2_top_sum_b c34_top_sum c34_top_sum_b c78_top_sum c78_top_sum_b
    c12_top_cmi c12_top_cmi_b c34_top_cmi c34_top_cmi_b c78_top_cmi c78_top_cmi_b track1 track1_b track234 track234_b
    c2_out c2_out_b c3_out c3_out_b c4_out c4_out_b c7_out c7_out_b c8_out c8_out_b
    dacp dacp_b dacz dacz_b dacm dacm_b c1_dac c1_dac_b c2_dac c2_dac_b c3_dac c3_dac_b c7_dac c7_dac_b
    ota_reset ota_reset_b}
set index 1
foreach net $ports {
    set x $spine($net)
    box values [expr {$x - 0.3}]um [expr {$spine_top - 0.6}]um [expr {$x + 0.3}]um ${spine_top}um
    label $net c m4
    port make $index
    incr index
}
box values [lindex $avdd_rail 0]um [expr {$column_top - 2.0}]um [lindex $avdd_rail 1]um ${column_top}um
label avdd c m1
port make $index
incr index
box values [lindex $vss_rail 0]um [expr {$column_top - 2.0}]um [lindex $vss_rail 1]um ${column_top}um
label vss c m1
port make $index

select top cell
puts "mdac_array: [box values] um"
gds write $out/mdac_array.gds
quit -noprompt
