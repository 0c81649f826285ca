# Pull-up length study of the static cells on the schematic of ilde_ha_1.
#
#   tclsh benches/pullup_length.tcl            every run folder, then the report
#   tclsh benches/pullup_length.tcl run        the run folders only
#   tclsh benches/pullup_length.tcl report     reports/pullup_length.md from the stored results

namespace eval pullup_length {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell ilde_ha_1
    variable schematic [file join $root cells ilde_ha_1 ilde_ha_1.cdl]
    variable description_path [file join $root cells ilde_ha_1 ilde_ha_1.tcl]
    variable runs [file join $root build pullup_length]
    variable report [file join $root reports pullup_length.md]
    variable pullup sky130_fd_pr__pfet_01v8
    variable pulldown sky130_fd_pr__nfet_01v8
    variable lengths {0.15 0.16 0.17 0.18}
    variable reference 0.15
    variable corners {tt_025C_1v80 ss_100C_1v80}
    variable device_corner tt_025C_1v80
    variable devices {
        {model sky130_fd_pr__pfet_01v8 w 1 l 0.15}
        {model sky130_fd_pr__pfet_01v8 w 1 l 0.16}
        {model sky130_fd_pr__pfet_01v8 w 1 l 0.17}
        {model sky130_fd_pr__pfet_01v8 w 1 l 0.18}
        {model sky130_fd_pr__pfet_01v8_hvt w 1 l 0.15}
        {model sky130_fd_pr__nfet_01v8 w 1 l 0.15}
    }
    # grid point (2, 2): 53 ps and 3.4 fF
    variable point {2 2}
    # ngspice puts gmin across every junction, 1.8 pA at a reverse bias of
    # 1.8 V, several times what an off nfet itself leaks. Leakage is measured
    # at ngspice's default, as the characteriser runs, and at 1e-15 S.
    variable gmins {1e-12 1e-15}
    variable default_gmin 1e-12
    # off devices that carry the leakage of state A=1, B=1, each with the
    # full supply across it
    variable check_state {A 1 B 1}
    variable check_devices {XPA XPB XPS XNC XNO}
    variable check_lengths {0.15 0.18}
    variable check_tolerance 0.25
    # the pull-up length is the shortest whose off current lies within this
    # factor of pfet_01v8_hvt at 0.15 um, the kit's own pull-up
    variable choice_model sky130_fd_pr__pfet_01v8_hvt
    variable choice_length 0.15
    variable choice_factor 3
}

source [file join $pullup_length::root characterise char.tcl]

# names

proc pullup_length::length_folder {corner length} {
    variable runs
    return [file join $runs $corner L$length]
}

proc pullup_length::device_folder {} {
    variable runs
    return [file join $runs devices]
}

proc pullup_length::cell_description {} {
    variable description_path
    return [description::read $description_path]
}

proc pullup_length::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# schematic

# the schematic with l of every pull-up instance set to length
proc pullup_length::schematic_at {text length} {
    variable pullup
    if {![string is double -strict $length] || $length <= 0} {
        error "'$length' is not a length in um"
    }
    set lines {}
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]] && $pullup in $fields} {
            set found [lsearch -all -regexp $fields {(?i)^l=}]
            if {[llength $found] != 1} {
                error "line $number: $pullup instance [lindex $fields 0] has [llength $found] l= fields, not one"
            }
            lset fields [lindex $found 0] l=$length
            set line [join $fields]
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} { error "no $pullup instance to set" }
    return [join $lines \n]
}

# instances of a schematic: {NAME {model MODEL w W l L}}
proc pullup_length::instances {path} {
    set result [dict create]
    set number 0
    foreach line [split [library::read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]] || [llength $fields] < 6} { continue }
        set instance [dict create model [lindex $fields 5]]
        foreach field [lrange $fields 6 end] {
            if {[regexp {(?i)^(w|l)=(.*)$} $field - key value]} {
                if {![string is double -strict $value]} {
                    error "$path:$number: [lindex $fields 0] has $key=$value"
                }
                dict set instance [string tolower $key] $value
            }
        }
        if {![dict exists $instance w] || ![dict exists $instance l]} {
            error "$path:$number: [lindex $fields 0] lacks w or l"
        }
        dict set result [lindex $fields 0] $instance
    }
    return $result
}

# device deck

proc pullup_length::polarity {model} {
    if {![regexp {__([np])fet_} $model - kind]} {
        error "$model is neither an nfet nor a pfet"
    }
    return $kind
}

proc pullup_length::short {model} {
    return [string map {sky130_fd_pr__ {}} $model]
}

proc pullup_length::device_name {device} {
    return "[short [dict get $device model]] [dict get $device w]/[dict get $device l]"
}

# every device twice, off and on, each with the full supply from drain to
# source and its body on its source
proc pullup_length::device_deck {corner} {
    variable devices
    variable gmins
    set vdd [dict get $corner vdd]
    set lines [list "* single devices at [dict get $corner name], written by benches/pullup_length.tcl"]
    lappend lines ".lib [library::models] [dict get $corner process]" ".temp [dict get $corner temp]"
    lappend lines "v_vdd vdd 0 $vdd"
    set index 0
    foreach device $devices {
        incr index
        set size "w=[dict get $device w] l=[dict get $device l]"
        lappend lines "* device $index: [device_name $device]"
        if {[polarity [dict get $device model]] eq "p"} {
            lappend lines "v_off_$index off_$index 0 0" "x_off_$index off_$index vdd vdd vdd [dict get $device model] $size"
            lappend lines "v_on_$index on_$index 0 0" "x_on_$index on_$index 0 vdd vdd [dict get $device model] $size"
        } else {
            lappend lines "v_off_$index off_$index 0 $vdd" "x_off_$index off_$index 0 0 0 [dict get $device model] $size"
            lappend lines "v_on_$index on_$index 0 $vdd" "x_on_$index on_$index vdd 0 0 [dict get $device model] $size"
        }
    }
    lappend lines ".control"
    foreach gmin $gmins {
        lappend lines "option gmin=$gmin" "op"
        for {set index 1} {$index <= [llength $devices]} {incr index} {
            lappend lines "echo \"device $index $gmin \$&i(v_off_$index) \$&i(v_on_$index)\""
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the drain currents of every device from the log, as magnitudes in A:
# {DEVICE... gmin GMIN off OFF on ON} in the order of devices and gmins.
# ngspice counts a current positive into the drain source's + node, which a
# pfet's drain current enters and an nfet's leaves.
proc pullup_length::read_devices {log} {
    variable devices
    variable gmins
    set text [char::check_log $log]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^device\M} $line]} { continue }
        if {![regexp {^device ([0-9]+) (\S+) (\S+) (\S+)\s*$} $line - index gmin off on]
                || ![number $off] || ![number $on]} {
            error "$log:$number: not a device line: $line"
        }
        if {[dict exists $found $index $gmin]} {
            error "$log:$number: a second line of device $index at gmin $gmin"
        }
        dict set found $index $gmin [list $off $on]
    }
    set result {}
    set index 0
    foreach device $devices {
        incr index
        foreach gmin $gmins {
            if {![dict exists $found $index $gmin]} {
                error "$log: no currents of device $index ([device_name $device]) at gmin $gmin"
            }
            lassign [dict get $found $index $gmin] off on
            set sign [expr {[polarity [dict get $device model]] eq "p" ? 1 : -1}]
            if {$sign * $off <= 0 || $sign * $on <= 0} {
                error "$log: device $index ([device_name $device]) at gmin $gmin has currents $off and $on, of the wrong sign"
            }
            lappend result [dict merge $device [dict create gmin $gmin off [expr {abs($off)}] on [expr {abs($on)}]]]
        }
    }
    return $result
}

proc pullup_length::number {word} {
    return [expr {[string is double -strict $word] && ![string match -nocase *nan* $word]
        && ![string match -nocase *inf* $word]}]
}

# cell deck

proc pullup_length::load {} {
    variable point
    return [expr {[lindex $library::loads [lindex $point 1]] * 1e-12}]
}

proc pullup_length::transition {} {
    variable point
    return [expr {[lindex $library::transitions [lindex $point 0]] * 1e-9}]
}

# each input edge in each side state that switches an output, at the point
proc pullup_length::events {description} {
    variable point
    set events {}
    set id 0
    foreach pin [char::inputs $description] {
        foreach edge {rise fall} {
            foreach state [char::side_states $description $pin] {
                if {[dict size [char::senses $description $pin $state]] == 0} { continue }
                lappend events [char::make_run [incr id] $pin $edge $state {*}$point]
            }
        }
    }
    return $events
}

proc pullup_length::input_states {description} {
    set pins [char::inputs $description]
    set count [llength $pins]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            lappend state $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend states $state
    }
    return $states
}

proc pullup_length::cell_deck {description netlist corner length} {
    variable gmins
    variable default_gmin
    set vdd [dict get $corner vdd]
    set lines [char::header $description $netlist $corner]
    lset lines 0 "* [dict get $description cell] with pull-ups at L = $length um at [dict get $corner name], written by benches/pullup_length.tcl"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"

    # leakage in every input state at each gmin
    foreach gmin $gmins {
        lappend lines "option gmin=$gmin"
        set code 0
        foreach state [input_states $description] {
            dict for {pin value} $state {
                set level [expr {$value ? $vdd : 0}]
                lappend lines "alter @v_[char::node $pin]\[pwl\] = \[ 0 $level 1 $level \]"
            }
            lappend lines "op" "echo \"leakage $gmin $code \$&i(v_vdd)\"" "destroy all"
            incr code
        }
    }

    # input edges at the characteriser's own step and gmin
    lappend lines "option gmin=$default_gmin"
    foreach run [events $description] {
        lappend lines "* run [dict get $run id]: [dict get $run pin] [dict get $run edge] [dict get $run state]"
        lappend lines {*}[char::run_lines $description $run $vdd]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# leakage power of every input state at each gmin: {GMIN {POWER ...}}
proc pullup_length::read_leakage {log vdd states} {
    variable gmins
    set text [char::check_log $log]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^leakage\M} $line]} { continue }
        if {![regexp {^leakage (\S+) ([0-9]+) (\S+)\s*$} $line - gmin code current] || ![number $current]} {
            error "$log:$number: not a leakage line: $line"
        }
        if {[dict exists $found $gmin $code]} {
            error "$log:$number: a second leakage of state $code at gmin $gmin"
        }
        dict set found $gmin $code [expr {-$current * $vdd}]
    }
    set result [dict create]
    foreach gmin $gmins {
        for {set code 0} {$code < $states} {incr code} {
            if {![dict exists $found $gmin $code]} {
                error "$log: no leakage of state $code at gmin $gmin"
            }
            if {[dict get $found $gmin $code] <= 0} {
                error "$log: the supply takes power in state $code at gmin $gmin"
            }
            dict lappend result $gmin [dict get $found $gmin $code]
        }
    }
    return $result
}

# runs

proc pullup_length::write_results {folder lines seconds} {
    set header [list "# written by benches/pullup_length.tcl from $folder/deck.sp" \
        "# [expr {$seconds / 1000.0}] s"]
    char::write_file [file join $folder results.tcl] [join [concat $header $lines] \n]\n
}

proc pullup_length::measure_runs {description folder events vdd} {
    return [lmap event $events { char::measure_run $description $folder $event $vdd }]
}

proc pullup_length::run_devices {} {
    variable device_corner
    set begun [clock milliseconds]
    set folder [device_folder]
    file mkdir $folder
    char::spiceinit $folder
    char::write_file [file join $folder deck.sp] [device_deck [library::corner $device_corner]]
    char::simulate $folder {}
    set lines [lmap device [read_devices [file join $folder ngspice.log]] { list device $device }]
    write_results $folder $lines [expr {[clock milliseconds] - $begun}]
}

proc pullup_length::run_length {corner_name length} {
    variable root
    variable schematic
    variable cell
    set begun [clock milliseconds]
    set description [cell_description]
    set corner [library::corner $corner_name]
    set vdd [dict get $corner vdd]
    set folder [length_folder $corner_name $length]
    file mkdir $folder
    char::spiceinit $folder
    set netlist [file join $folder $cell.cdl]
    set text [schematic_at [library::read_text $schematic] $length]
    set origin [string range $schematic [string length $root/] end]
    char::write_file $netlist "* written by benches/pullup_length.tcl: $origin with pull-ups at l=$length\n$text"
    char::write_file [file join $folder deck.sp] [cell_deck $description $netlist $corner $length]
    set events [events $description]
    char::simulate $folder [lmap event $events { dict get $event file }]
    set states [input_states $description]
    set leakage [read_leakage [file join $folder ngspice.log] $vdd [llength $states]]
    set lines {}
    dict for {gmin powers} $leakage {
        lappend lines [list leakage [dict create gmin $gmin states $states powers $powers]]
    }
    foreach result [measure_runs $description $folder $events $vdd] {
        lappend lines [list run $result]
    }
    write_results $folder $lines [expr {[clock milliseconds] - $begun}]
    foreach event $events {
        file delete [file join $folder [dict get $event file]]
    }
}

proc pullup_length::run {} {
    variable corners
    variable lengths
    run_devices
    foreach corner $corners {
        foreach length $lengths {
            run_length $corner $length
        }
    }
}

# stored results

# the lines of a results file: {KEYWORD VALUE ...}
proc pullup_length::read_results {path keywords} {
    set text [library::read_text $path]
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is list $line] || [llength $line] != 2 || [lindex $line 0] ni $keywords} {
            error "$path:$number: not a [join $keywords { or }] line"
        }
        lappend result {*}$line
    }
    if {$result eq ""} { error "$path: no results" }
    return $result
}

proc pullup_length::stored_devices {path} {
    variable devices
    variable gmins
    set found [lmap {- device} [read_results $path device] { set device }]
    set count [expr {[llength $devices] * [llength $gmins]}]
    if {[llength $found] != $count} {
        error "$path: [llength $found] devices, not $count"
    }
    return $found
}

proc pullup_length::stored_cell {path} {
    variable gmins
    set runs {}
    set leakage [dict create]
    foreach {keyword value} [read_results $path {run leakage}] {
        if {$keyword eq "run"} {
            lappend runs $value
        } else {
            dict set leakage [dict get $value gmin] $value
        }
    }
    set expected [llength [events [cell_description]]]
    if {[llength $runs] != $expected} {
        error "$path: [llength $runs] runs, not $expected"
    }
    foreach gmin $gmins {
        if {![dict exists $leakage $gmin]} { error "$path: no leakage at gmin $gmin" }
    }
    return [dict create runs $runs leakage $leakage]
}

# arithmetic

proc pullup_length::mean {values} {
    if {[llength $values] == 0} { error "no values to average" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# every arc of the runs: {pin edge state output out_edge delay transition}
proc pullup_length::arcs {runs} {
    set result {}
    foreach run $runs {
        dict for {output figures} [dict get $run outputs] {
            lappend result [dict create pin [dict get $run pin] edge [dict get $run edge] \
                state [dict get $run state] output $output out_edge [dict get $figures edge] \
                delay [dict get $figures delay] transition [dict get $figures transition]]
        }
    }
    return $result
}

# the slowest arc; ties go to the first
proc pullup_length::worst {arcs} {
    set best ""
    foreach arc $arcs {
        if {$best eq "" || [dict get $arc delay] > [dict get $best delay]} {
            set best $arc
        }
    }
    if {$best eq ""} { error "no arcs to choose the worst from" }
    return $best
}

proc pullup_length::summary {results} {
    variable gmins
    set result [dict create worst [worst [arcs [dict get $results runs]]] \
        energy [mean [lmap run [dict get $results runs] { dict get $run energy }]]]
    foreach gmin $gmins {
        dict set result leakage $gmin [mean [dict get $results leakage $gmin powers]]
    }
    return $result
}

proc pullup_length::relative {value base} {
    if {$base == 0} { error "no figure to compare with: the reference is zero" }
    return [expr {$value / double($base) - 1}]
}

# the device of a model and length among the stored ones at a gmin
proc pullup_length::device_at {devices model length gmin} {
    foreach device $devices {
        if {[dict get $device model] eq $model && [same [dict get $device l] $length]
                && [same [dict get $device gmin] $gmin]} {
            return $device
        }
    }
    error "no $model at l=$length and gmin $gmin among the devices"
}

# the sum of the off currents of the named instances, each the device of its
# model and length scaled by width
proc pullup_length::hand_current {instances names devices gmin} {
    set sum 0.0
    foreach name $names {
        if {![dict exists $instances $name]} { error "the schematic has no instance $name" }
        set instance [dict get $instances $name]
        set device [device_at $devices [dict get $instance model] [dict get $instance l] $gmin]
        set sum [expr {$sum + [dict get $device off] * [dict get $instance w] / double([dict get $device w])}]
    }
    return $sum
}

# the cell's leakage current in a state at a gmin
proc pullup_length::state_current {results state gmin vdd} {
    set leakage [dict get $results leakage $gmin]
    set index [lsearch -exact [dict get $leakage states] $state]
    if {$index < 0} { error "no leakage of state $state" }
    return [expr {[lindex [dict get $leakage powers] $index] / $vdd}]
}

proc pullup_length::within {simulated hand} {
    variable check_tolerance
    return [expr {abs([relative $simulated $hand]) <= $check_tolerance}]
}

# the shortest length whose pull-up leaks no more than the factor times the
# chosen device; empty when none does
proc pullup_length::choose {devices gmin} {
    variable pullup
    variable lengths
    variable choice_model
    variable choice_length
    variable choice_factor
    set limit [expr {$choice_factor * [dict get [device_at $devices $choice_model $choice_length $gmin] off]}]
    set chosen ""
    foreach length $lengths {
        set off [dict get [device_at $devices $pullup $length $gmin] off]
        if {$off <= $limit && ($chosen eq "" || $length < $chosen)} {
            set chosen $length
        }
    }
    return $chosen
}

# report

# three significant figures without an exponent
proc pullup_length::significant {value} {
    if {$value == 0} { return 0 }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.${digits}f $value]
}

proc pullup_length::percent {share} {
    set text [format %+.1f%% [expr {100 * $share}]]
    if {$text in {+0.0% -0.0%}} { return 0.0% }
    return $text
}

proc pullup_length::change {share} {
    set words [expr {$share < 0 ? "falls" : "rises"}]
    return "$words by [format %.1f [expr {abs(100 * $share)}]]%"
}

proc pullup_length::state_name {state} {
    set words {}
    dict for {pin value} $state { lappend words $pin=$value }
    return [join $words ,]
}

proc pullup_length::describe {arc} {
    return "[dict get $arc pin] [dict get $arc edge] ([state_name [dict get $arc state]]) to [dict get $arc output] [dict get $arc out_edge]"
}

proc pullup_length::commit {} {
    variable root
    set hash [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- benches/pullup_length.tcl] ne ""} {
        append hash " with benches/pullup_length.tcl changed"
    }
    return $hash
}

proc pullup_length::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc pullup_length::device_rows {devices} {
    variable gmins
    variable default_gmin
    set rows {}
    foreach device $devices {
        if {![same [dict get $device gmin] $default_gmin]} { continue }
        set row [list [short [dict get $device model]] "[dict get $device w]/[dict get $device l]"]
        foreach gmin $gmins {
            set found [device_at $devices [dict get $device model] [dict get $device l] $gmin]
            lappend row [significant [expr {[dict get $found off] * 1e12}]]
        }
        lappend row [significant [expr {[dict get $device on] * 1e6}]]
        lappend rows $row
    }
    return $rows
}

proc pullup_length::device_section {devices} {
    variable device_corner
    variable gmins
    variable default_gmin
    set corner [library::corner $device_corner]
    set low [lindex $gmins end]
    set lines [list "## Devices" ""]
    lappend lines "Each device is 1 um wide at $device_corner, with its body on its source and [dict get $corner vdd] V from drain to source. It is off with its gate on its source and on with its gate at the other rail."
    lappend lines ""
    set header [list device "W/L (um)"]
    foreach gmin $gmins { lappend header "off, gmin $gmin S (pA)" }
    lappend header "on (uA)"
    lappend lines {*}[table $header [device_rows $devices]]
    lappend lines "" "ngspice places a conductance of gmin across every junction, so an off device at the default of $default_gmin S carries another [significant [expr {$default_gmin * [dict get $corner vdd] * 1e12}]] pA through its drain junction. That is most of what an off nfet_01v8 or pfet_01v8_hvt appears to leak at the default. The figures at $low S are the devices' own, and the choice below rests on them."
    return $lines
}

# delay, transition, energy and leakage of one corner; results {LENGTH RESULTS}
proc pullup_length::cell_section {corner results} {
    variable gmins
    set lengths [dict keys $results]
    set first [dict get $results [lindex $lengths 0]]
    set header [list arc]
    foreach length $lengths { lappend header "L = $length" }
    set lines [list "### $corner" "" "Delay (50% to 50%) and output transition (20% to 80%) in ps:" ""]
    set rows {}
    set reference [arcs [dict get $first runs]]
    for {set index 0} {$index < [llength $reference]} {incr index} {
        set name [describe [lindex $reference $index]]
        set row [list $name]
        dict for {length figures} $results {
            set arc [lindex [arcs [dict get $figures runs]] $index]
            if {$arc eq "" || [describe $arc] ne $name} {
                error "$corner: the arcs at L = $length are not those at L = [lindex $lengths 0]"
            }
            lappend row "[format %.1f [expr {[dict get $arc delay] * 1e12}]] / [format %.1f [expr {[dict get $arc transition] * 1e12}]]"
        }
        lappend rows $row
    }
    lappend lines {*}[table $header $rows]

    lappend lines "" "Energy per input change in fJ:" ""
    set rows {}
    set index 0
    foreach run [dict get $first runs] {
        set row [list "[dict get $run pin] [dict get $run edge] ([state_name [dict get $run state]])"]
        dict for {length figures} $results {
            lappend row [format %.2f [expr {[dict get [lindex [dict get $figures runs] $index] energy] * 1e15}]]
        }
        lappend rows $row
        incr index
    }
    lappend lines {*}[table [lreplace $header 0 0 "input change"] $rows]

    lappend lines "" "Leakage in pW:" ""
    set rows {}
    foreach gmin $gmins {
        set states [dict get $first leakage $gmin states]
        for {set index 0} {$index < [llength $states]} {incr index} {
            set row [list "[state_name [lindex $states $index]], gmin $gmin S"]
            dict for {length figures} $results {
                if {[lindex [dict get $figures leakage $gmin states] $index] ne [lindex $states $index]} {
                    error "$corner: the leakage states at L = $length are not those at L = [lindex $lengths 0]"
                }
                lappend row [significant [expr {[lindex [dict get $figures leakage $gmin powers] $index] * 1e12}]]
            }
            lappend rows $row
        }
        set row [list "mean, gmin $gmin S"]
        dict for {length figures} $results {
            lappend row [significant [expr {[mean [dict get $figures leakage $gmin powers]] * 1e12}]]
        }
        lappend rows $row
    }
    lappend lines {*}[table [lreplace $header 0 0 state] $rows]
    return $lines
}

# summaries {CORNER {LENGTH SUMMARY}}
proc pullup_length::comparison_section {summaries} {
    variable reference
    variable gmins
    set lines [list "## Comparison" ""]
    lappend lines "Each figure stands beside its change from L = $reference um at the same corner. The worst delay is the largest of the 12 arcs, the energy is the mean of the 8 input changes and the leakage is the mean of the 4 input states."
    lappend lines ""
    set header [list corner "L (um)" "worst delay (ps)" change "mean energy (fJ)" change]
    foreach gmin $gmins { lappend header "mean leakage, gmin $gmin S (pW)" change }
    set rows {}
    set worst_arcs {}
    dict for {corner by_length} $summaries {
        if {![dict exists $by_length $reference]} { error "$corner: no run at the reference length $reference" }
        set base [dict get $by_length $reference]
        dict for {length figures} $by_length {
            set row [list $corner $length \
                [format %.1f [expr {[dict get $figures worst delay] * 1e12}]] \
                [percent [relative [dict get $figures worst delay] [dict get $base worst delay]]] \
                [format %.2f [expr {[dict get $figures energy] * 1e15}]] \
                [percent [relative [dict get $figures energy] [dict get $base energy]]]]
            foreach gmin $gmins {
                lappend row [significant [expr {[dict get $figures leakage $gmin] * 1e12}]] \
                    [percent [relative [dict get $figures leakage $gmin] [dict get $base leakage $gmin]]]
            }
            lappend rows $row
            set arc [describe [dict get $figures worst]]
            if {$arc ni $worst_arcs} { lappend worst_arcs $arc }
        }
    }
    lappend lines {*}[table $header $rows]
    lappend lines "" "The worst arc is [join $worst_arcs { or }]."
    return $lines
}

# the hand check's lines and the rows that miss; results {LENGTH RESULTS} at
# the devices' corner
proc pullup_length::check_section {devices results} {
    variable device_corner
    variable gmins
    variable cell
    variable check_state
    variable check_devices
    variable check_lengths
    variable check_tolerance
    set vdd [dict get [library::corner $device_corner] vdd]
    set limit [expr {round(100 * $check_tolerance)}]
    set lines [list "## Hand check of the leakage" ""]
    lappend lines "In state [state_name $check_state] at $device_corner the leakage flows through the off devices that have the full supply across them: [join $check_devices {, }]. The other off devices have no voltage across them. The sum of their off currents, each taken from the 1 um device of its model and length and scaled by its width, must lie within $limit% of the cell's supply current in that state."
    lappend lines ""
    set rows {}
    set failures {}
    foreach length $check_lengths {
        if {![dict exists $results $length]} { error "no run at L = $length for the hand check" }
        set instances [instances [file join [length_folder $device_corner $length] $cell.cdl]]
        foreach gmin $gmins {
            set hand [hand_current $instances $check_devices $devices $gmin]
            set simulated [state_current [dict get $results $length] $check_state $gmin $vdd]
            set apart [percent [relative $simulated $hand]]
            lappend rows [list $length $gmin [significant [expr {$hand * 1e12}]] [significant [expr {$simulated * 1e12}]] $apart]
            if {![within $simulated $hand]} {
                lappend failures "L = $length um, gmin $gmin S: $apart"
            }
        }
    }
    lappend lines {*}[table [list "L (um)" "gmin (S)" "sum of devices (pA)" "cell (pA)" difference] $rows]
    lappend lines "" "At the default gmin the nfets' shunts do not scale with width, so the sum falls short where the pull-ups leak little."
    return [list $lines $failures]
}

proc pullup_length::choice_section {devices summaries} {
    variable gmins
    variable pullup
    variable pulldown
    variable reference
    variable cell
    variable choice_model
    variable choice_length
    variable choice_factor
    set low [lindex $gmins end]
    set chosen [choose $devices $low]
    set limit [dict get [device_at $devices $choice_model $choice_length $low] off]
    set lines [list "## Choice" ""]
    set rule "the shortest studied length at which a 1 um [short $pullup] leaks at most $choice_factor times as much as [short $choice_model] at $choice_length um, the kit's own pull-up ([significant [expr {$limit * 1e12}]] pA at gmin $low S)"
    if {$chosen eq ""} {
        lappend lines "No studied length meets the rule, which asks for $rule."
        return $lines
    }
    set corner [lindex [dict keys $summaries] 0]
    set figures [dict get $summaries $corner $chosen]
    set base [dict get $summaries $corner $reference]
    set off [dict get [device_at $devices $pullup $chosen $low] off]
    set nfet [dict get [device_at $devices $pulldown $reference $low] off]
    lappend lines "The pull-ups of the static cells are to be drawn at L = $chosen um, $rule. A pull-up there leaks [significant [expr {$off * 1e12}]] pA a um, still [significant [expr {$off / $nfet}]] times as much as [short $pulldown] at $reference um, so the pull-ups remain the larger part of a static cell's leakage. At $corner $cell then leaks [significant [expr {[dict get $figures leakage $low] * 1e12}]] pW in the mean of its states against [significant [expr {[dict get $base leakage $low] * 1e12}]] pW at L = $reference um, while its worst delay [change [relative [dict get $figures worst delay] [dict get $base worst delay]]] and its energy per input change [change [relative [dict get $figures energy] [dict get $base energy]]]."
    return $lines
}

proc pullup_length::report {} {
    variable report
    variable corners
    variable lengths
    variable cell
    variable pullup
    variable device_corner
    variable check_tolerance

    set devices [stored_devices [file join [device_folder] results.tcl]]
    set results [dict create]
    set summaries [dict create]
    foreach corner $corners {
        foreach length $lengths {
            set stored [stored_cell [file join [length_folder $corner $length] results.tcl]]
            dict set results $corner $length $stored
            dict set summaries $corner $length [summary $stored]
        }
    }

    set lines [list "<!-- generated by benches/pullup_length.tcl from build/pullup_length/; do not edit -->" \
        "# Pull-up length of the static cells" ""]
    lappend lines "The static cells pull up through pfet_01v8, whose length is free. This study runs the schematic of $cell (cells/$cell/$cell.cdl, nfets 0.65/0.15 um, pfets 1 um wide) with the l of every [short $pullup] set to each of [join $lengths {, }] um, in ngspice with the kit's combined models (libs.tech/combined/sky130.lib.spice). The figures were made by `tclsh benches/pullup_length.tcl` on commit [commit], in the run folders under build/pullup_length/."
    lappend lines "" {*}[device_section $devices]
    lappend lines "" "## $cell" ""
    lappend lines "Every input edge is a straight ramp of [significant [expr {[transition] * 1e12}]] ps from 20% to 80%, and each output carries [significant [expr {[load] * 1e15}]] fF, the grid point where the kit quotes its adders. A and B each rise and fall with the other input low and high, which sensitises SUM in both states and COUT with the other input high. The decks use the characteriser's header, time step, settling window and measurements (characterise/char.tcl). Energy is the charge drawn from the supply over the run, less its static current, times the supply, less CV2 of the load for each rising output. Leakage is the supply current times the supply at the operating point of each input state, with VPWR and VPB on one source as in the characteriser."
    foreach corner $corners {
        lappend lines "" {*}[cell_section $corner [dict get $results $corner]]
    }
    lappend lines "" {*}[comparison_section $summaries]
    lassign [check_section $devices [dict get $results $device_corner]] check failures
    lappend lines "" {*}$check
    lappend lines "" {*}[choice_section $devices $summaries]

    char::write_file $report [join $lines \n]\n
    if {$failures ne ""} {
        error "the hand check misses by more than [expr {round(100 * $check_tolerance)}]%: [join $failures {; }]"
    }
}

# command line

proc pullup_length::main {arguments} {
    set usage "usage: pullup_length.tcl \[run | report\]"
    switch -- [lindex $arguments 0] {
        "" {
            if {[llength $arguments] != 0} { error $usage }
            run
            report
        }
        run {
            if {[llength $arguments] != 1} { error $usage }
            run
        }
        report {
            if {[llength $arguments] != 1} { error $usage }
            report
        }
        default { error $usage }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pullup_length::main $argv} message]} {
        puts stderr "pullup_length.tcl: $message"
        exit 1
    }
}
