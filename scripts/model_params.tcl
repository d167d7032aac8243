# converter model parameters at one corner, into FOLDER/model.params: model_params.tcl FOLDER ?INPUT_OFFSET?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readings.tcl]

proc fail {message} {
    puts stderr "model_params: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# spice number with an optional scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> mantissa suffix]} {
        fail "unreadable number: $text"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# lines of a spice text with continuations joined, comments dropped
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# the corner's header: signoff writes one for a command, and for a deck's post the models, options
# and parameters stand at the top of the run's deck, ahead of its cells
proc corner_header {folder} {
    set path $::env(SIGNOFF_HEADER)
    if {[file readable $path]} { return $path }
    set deck [file join $::env(SIGNOFF_DIR) run.sp]
    set lines [lrange [split [read_text $deck] \n] 1 end]
    set end [lsearch -exact $lines ".include cells.spice"]
    if {$end < 1} { fail "$deck has no header ahead of its cells" }
    set path [file join $folder header.spice]
    set handle [open $path w]
    puts $handle "* corner header from $deck"
    puts $handle [join [lrange $lines 0 $end-1] \n]
    close $handle
    return $path
}

# cap_cmim at the corner: area and edge terms, temperature coefficients, from the kit's own section
proc mim_model {header} {
    set text [read_text $header]
    if {![regexp -line {^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)\s*$} $text -> library section]} {
        fail "$header loads no capacitor corner"
    }
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temperature]} { fail "$header sets no temperature" }

    set body ""
    set inside 0
    foreach line [split [read_text $library] \n] {
        set words [split [regsub -all {\s+} [string tolower [string trim $line]] " "]]
        if {[lindex $words 0] eq ".lib" && [lindex $words 1] eq [string tolower $section]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".endl"} {
            break
        } elseif {$inside} {
            append body $line \n
        }
    }
    if {$body eq ""} { fail "$library has no section $section" }
    if {![regexp -nocase -line {^\.param\s+cap_carea\s*=\s*([-+*/.0-9eE ]+)$} $body -> area_expression]} {
        fail "section $section of $library sets no cap_carea"
    }
    if {![regexp -nocase -line {^\.include\s+(\S+)\s*$} $body -> included]} { fail "section $section of $library includes no model file" }
    set models [read_text [file join [file dirname $library] $included]]

    if {![regexp -nocase {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $models -> card]} { fail "$included has no cmim_core model" }
    set model [dict create]
    foreach {name value} [regsub -all {\s*=\s*} [string trim $card] " "] { dict set model [string tolower $name] $value }
    foreach name {tc1 tc2 tnom cj cjsw} {
        if {![dict exists $model $name]} { fail "cmim_core has no $name" }
    }
    if {[string tolower [dict get $model cj]] ne "cap_carea"} { fail "cmim_core takes its area term from [dict get $model cj], not cap_carea" }

    # the wrapper must hand the model its sides in um
    set start [string first ".subckt cap_cmim " [string tolower $models]]
    set wrapper [string range $models $start [string first ".ends" [string tolower $models] $start]]
    if {$start < 0
        || ![regexp -nocase {\n\s*C1\s+\S+\s+\S+\s+cmim_core\s+l=l/sf\s+w=w/sf} $wrapper]
        || ![regexp -nocase {\.param\s+sf\s*=\s*1E-6} $wrapper]} {
        fail "$included: cap_cmim does not pass its sides to cmim_core in um"
    }

    return [dict create area [expr $area_expression] edge [spice_number [dict get $model cjsw]] \
        tc1 [spice_number [dict get $model tc1]] tc2 [spice_number [dict get $model tc2]] \
        tnom [spice_number [dict get $model tnom]] temperature [spice_number $temperature]]
}

proc mim_capacitance {mim width length} {
    set width [expr {$width * 1e6}]
    set length [expr {$length * 1e6}]
    set capacitance [expr {[dict get $mim area] * $width * $length + 2 * [dict get $mim edge] * ($width + $length)}]
    set delta [expr {[dict get $mim temperature] - [dict get $mim tnom]}]
    return [expr {$capacitance * (1 + [dict get $mim tc1] * $delta + [dict get $mim tc2] * $delta * $delta)}]
}

# each MDAC capacitor, plate to plate, with the extracted coupling between its own plates, and the
# summing nodes' extracted capacitance to every other net
proc array_capacitors {netlist mim} {
    set inside 0
    set found 0
    set values [dict create]
    foreach name {c1p c1n c2p c2n c3p c3n c4p c4n c7p c7n c8p c8n csump csumn} { dict set values $name 0.0 }
    foreach line [spice_lines [read_text $netlist]] {
        set words [split [regsub -all {\s+} $line " "]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "mdac_array"} {
            set inside 1
            incr found
            continue
        }
        if {!$inside} { continue }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        set nodes [string tolower [lrange $words 1 2]]
        set plates [lsort $nodes]
        set plate_pair [regexp {^b([123478])([pn]) t([123478])([pn])$} $plates -> bottom side top other]
        set pair_name ""
        if {$plate_pair && $bottom eq $top && $side eq $other} { set pair_name c$bottom$side }

        if {[string index $first 0] eq "x" && [string tolower [lindex $words 3]] eq "cap_cmim"} {
            set parameters [dict create]
            foreach word [lrange $words 4 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> key value]} { fail "unreadable cap_cmim parameter: $line" }
                dict set parameters [string tolower $key] $value
            }
            if {![dict exists $parameters w] || ![dict exists $parameters l]} { fail "cap_cmim without its sides: $line" }
            if {$nodes eq {vss vss}} { continue }
            if {$pair_name eq ""} { fail "cap_cmim between [join $nodes { and }] is no MDAC capacitor" }
            set value [mim_capacitance $mim [spice_number [dict get $parameters w]] [spice_number [dict get $parameters l]]]
            dict set values $pair_name [expr {[dict get $values $pair_name] + $value}]
        } elseif {[string index $first 0] eq "c"} {
            if {[llength $words] < 4} { fail "unreadable capacitor: $line" }
            set value [spice_number [lindex $words 3]]
            if {$pair_name ne ""} {
                dict set values $pair_name [expr {[dict get $values $pair_name] + $value}]
            }
            foreach node {sump sumn} {
                if {$node in $nodes && [lindex $nodes 0] ne [lindex $nodes 1]} {
                    dict set values cs[string range $node 1 end] [expr {[dict get $values cs[string range $node 1 end]] + $value}]
                }
            }
        }
    }
    if {$found != 1} { fail "$netlist holds mdac_array $found times" }
    foreach name {c1p c1n c2p c2n c3p c3n c4p c4n c7p c7n c8p c8n} {
        if {[dict get $values $name] <= 0} { fail "mdac_array in $netlist has no $name" }
    }
    return $values
}

# ngspice log lines that void a run
proc spice_trouble {text} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)}
        {error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {no such vector}
        {is not available or has zero length}
        {is not a valid .* line, ignored}
        {^Undefined parameter}
        {Unable to open input file}
        {failed!}
        {^Too (few|many) parameters for subcircuit}
    }
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} { return [string trim $line] }
        }
    }
    return ""
}

proc spice_init {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach path [lsort [glob -nocomplain [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        puts $handle "osdi $path"
    }
    close $handle
}

# one bench: the deck with the corner's files filled in, run in the folder, its readings returned
proc run_bench {name folder header netlist} {
    set text [read_text [file join $::root benches $name.sp]]
    set text [string map [list {$SIGNOFF_HEADER} $header {$SIGNOFF_NETLIST} $netlist {$ROOT} $::root] $text]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    file delete -force [file join $folder $name.txt]

    set log [file join $folder $name.log]
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    array unset ::env SPICE_USERINIT_DIR
    array set ::env $saved
    if {$status} { fail "ngspice stopped on $name: $message (see $log)" }
    if {[set line [spice_trouble [read_text $log]]] ne ""} { fail "$name: $line (see $log)" }
    return [read_readings [file join $folder $name.txt]]
}

proc positive {readings name} {
    set value [reading $readings $name]
    if {!($value > 0)} { fail "$name = $value is not positive" }
    return $value
}

# The noise of a conversion, input-referred: the sampled kT/C from the tracking network's .noise,
# plus the ota's input density (its .noise, white part) over each amplify cycle's noise bandwidth
# 1/(4 tau) at a feedback factor of 1/2, divided by the gain ahead of that cycle. Cycles 1 and 2
# take the slot 1 time constant, cycles 3 to 8 that of slots 3 to 7. It is an estimate, because
# ngspice has no periodic noise analysis, and it leaves out flicker noise and the switches' noise
# after sampling.
proc conversion_noise {sample_noise density tau_1 tau_3} {
    set sum 0.0
    for {set cycle 1} {$cycle <= 8} {incr cycle} {
        set tau [expr {$cycle <= 2 ? $tau_1 : $tau_3}]
        set sum [expr {$sum + $density * 4 / (4 * $tau) / pow(4, $cycle)}]
    }
    return [expr {sqrt($sample_noise * $sample_noise + $sum)}]
}

# parameters from the four benches' readings and the array's capacitors
proc derive {capacitors ota sample comparator settling} {
    set parameters [dict create vrefp 2.0 vrefn 1.0 vcm 1.5]
    set parameters [dict merge $parameters $capacitors]

    dict set parameters ota_gain [positive $ota ota_gain]
    dict set parameters ota_tau_1 [positive $settling ota_tau_1]
    dict set parameters ota_tau_3 [positive $settling ota_tau_3]
    dict set parameters ota_slew [positive $settling ota_slew]
    dict set parameters ota_offset [reading $ota ota_offset]

    # The slot network must have amplified, within a quarter of twice the input in slot 1 and of
    # eight times in slot 3. A stuck, reversed or halved network lies outside. An array whose two
    # sides differ turns part of the summing nodes' common-mode motion into residue, and one with a
    # C1 an eighth short read 15 % low at ss_cold, while its time constants stay valid.
    foreach {slot gain} {1 2 3 8} {
        set residue [reading $settling end_$slot]
        if {abs($residue / (0.025 * $gain) - 1) > 0.25} { fail "slot $slot residue $residue V is not $gain times the 25 mV input" }
    }

    foreach name {cmp_sub_high cmp_sub_low cmp_flash_high cmp_flash_mid cmp_flash_low} {
        dict set parameters $name [reading $comparator $name]
    }
    if {!([dict get $parameters cmp_sub_low] < [dict get $parameters cmp_sub_high]
          && [dict get $parameters cmp_flash_low] < [dict get $parameters cmp_flash_mid]
          && [dict get $parameters cmp_flash_mid] < [dict get $parameters cmp_flash_high])} {
        fail "comparator thresholds out of order"
    }

    # The model takes the mean of the two sides. When the sides differ, vcmi and the top plates
    # move with the input, and one side alone can read a lead.
    set middle [expr {([reading $sample tau_p_0] + [reading $sample tau_n_0]) / 2}]
    set full [expr {([reading $sample tau_p_1] + [reading $sample tau_n_1]) / 2}]
    if {!($middle > 0 && $full > 0)} { fail "sampling time constants $middle s and $full s are not both positive" }
    dict set parameters sample_tau $middle
    dict set parameters sample_dtau [expr {$full - $middle}]

    dict set parameters noise_rms [conversion_noise [positive $sample sample_noise] [positive $ota ota_noise_psd] \
        [dict get $parameters ota_tau_1] [dict get $parameters ota_tau_3]]
    return $parameters
}

proc measure {folder} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)]} { fail "$name is not set" }
    }
    file mkdir $folder
    spice_init $folder
    set header [corner_header $folder]
    set netlist $::env(SIGNOFF_NETLIST)

    set capacitors [array_capacitors $netlist [mim_model $header]]
    set readings {}
    foreach name {model_ota model_sample model_comparator model_settling} {
        lappend readings [run_bench $name $folder $header $netlist]
    }
    return [derive $capacitors {*}$readings]
}

proc write_parameters {path parameters input_offset} {
    set names {vrefp vrefn vcm c1p c1n c2p c2n c3p c3n c4p c4n c7p c7n c8p c8n csump csumn
        ota_gain ota_tau_1 ota_tau_3 ota_slew ota_offset cmp_sub_high cmp_sub_low
        cmp_flash_high cmp_flash_mid cmp_flash_low sample_tau sample_dtau noise_rms}
    foreach name $names {
        if {![dict exists $parameters $name]} { fail "no parameter $name" }
    }
    set handle [open $path w]
    puts $handle "# converter model parameters, corner $::env(SIGNOFF_CORNER), from scripts/model_params.tcl"
    puts $handle "# noise_rms is an estimate from .noise"
    foreach name $names {
        puts $handle [format "%s %.6e" $name [dict get $parameters $name]]
    }
    puts $handle [format "input_offset %.6e" $input_offset]
    close $handle
}

proc model_runner {} {
    set runner [file join $::root build model adc_model]
    if {![file executable $runner]} { fail "no model runner at $runner (make model)" }
    return $runner
}

# one record of the model runner
proc model_record {kind parameters out} {
    set runner [model_runner]
    file delete -force $out
    if {[catch {exec $runner +params=$parameters +record=$kind +out=$out +seed=1 2>@1} message]} {
        fail "the model stopped on the $kind record: $message"
    }
    if {![file exists $out] || [file size $out] == 0} { fail "the model wrote no $kind record" }
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 1 || [llength $argv] > 2} { fail "usage: model_params.tcl FOLDER ?INPUT_OFFSET?" }
    lassign $argv folder input_offset
    if {$input_offset eq ""} { set input_offset 0 }
    if {![string is double -strict $input_offset]} { fail "input offset $input_offset is not a number" }
    write_parameters [file join $folder model.params] [measure $folder] $input_offset
}
