# Procedures of the kit benches (benches/kit_fa.tcl, benches/kit_ha.tcl). A
# bench sources this file inside its own namespace, after characterise/char.tcl,
# so every procedure here is defined there and reads that bench's cells, pins,
# outputs and logic procedure.

# the kit quotes fa_1 at this point of its grid: 53 ps and 3.4 fF
variable point {2 2}
variable corners {tt_025C_1v80 ss_100C_1v80}
variable start 50e-12
# Every run lasts 4 ns after the ramp. The outputs settle within about
# 1 ns at ss, but the supply current has a slow tail that still adds
# about 0.5% to an event's charge after 2 ns.
variable settle 4e-9
variable largest 1e-12
# share by which the bench's worst delay may differ from ilde's own Liberty
variable agreement 0.05
# the kit's Liberty folder; empty for the one under PDK_ROOT
variable kit_libraries ""

# events

proc state_count {} {
    variable pins
    return [expr {1 << [llength $pins]}]
}

# the values of pins in a state code, the first pin as the most significant bit
proc state {pins code} {
    set state [dict create]
    set bit [llength $pins]
    foreach pin $pins {
        dict set state $pin [expr {($code >> [incr bit -1]) & 1}]
    }
    return $state
}

# every input edge in every state of the other inputs
proc events {} {
    variable pins
    set events {}
    set id 0
    foreach pin $pins {
        set others [lsearch -all -inline -not -exact $pins $pin]
        foreach edge {rise fall} {
            for {set code 0} {$code < (1 << [llength $others])} {incr code} {
                lappend events [dict create id [incr id] file [format run_%02d.txt $id] \
                    pin $pin edge $edge state [state $others $code]]
            }
        }
    }
    return $events
}

# outputs that switch in an event, each with its edge
proc switching {event} {
    set state [dict get $event state]
    set before [logic [dict merge $state [list [dict get $event pin] [expr {[dict get $event edge] eq "fall"}]]]]
    set after [logic [dict merge $state [list [dict get $event pin] [expr {[dict get $event edge] eq "rise"}]]]]
    set result [dict create]
    dict for {output value} $after {
        if {$value != [dict get $before $output]} {
            dict set result $output [expr {$value ? "rise" : "fall"}]
        }
    }
    return $result
}

proc state_name {state} {
    set words {}
    dict for {pin value} $state { lappend words $pin=$value }
    return [join $words ,]
}

# a list in words: a, b and c
proc words {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# netlist and deck

proc node {tag port} {
    switch -- $port {
        VPWR - VPB { return ${tag}_vdd }
        VGND - VNB { return 0 }
    }
    return ${tag}_[string tolower $port]
}

proc ramp {} {
    variable point
    set transition [expr {[lindex $library::transitions [lindex $point 0]] * 1e-9}]
    return [format %.6g [expr {$transition / ($library::slew_high - $library::slew_low)}]]
}

proc load {} {
    variable point
    return [format %.6g [expr {[lindex $library::loads [lindex $point 1]] * 1e-12}]]
}

proc netlist {cell} {
    variable extracted
    return [file join $extracted $cell.spice]
}

proc deck {corner} {
    variable cells
    variable pins
    variable outputs
    variable start
    variable settle
    variable largest
    variable bench
    set vdd [dict get $corner vdd]
    set names {}
    foreach {tag cell} $cells { lappend names $cell }
    set lines [list "* [words $names] at [dict get $corner name], written by benches/$bench.tcl"]
    lappend lines ".lib [library::models] [dict get $corner process]"
    foreach {tag cell} $cells {
        lappend lines ".include [netlist $cell]"
    }
    lappend lines ".temp [dict get $corner temp]" ".option reltol=1e-4 method=gear"

    # each cell has its own supply, input sources and loads
    foreach {tag cell} $cells {
        set ports [char::ports [netlist $cell] $cell]
        foreach port [concat $pins $outputs VPWR VPB VGND VNB] {
            if {$port ni $ports} { error "[netlist $cell]: $cell has no port $port" }
        }
        lappend lines "v_vdd_$tag ${tag}_vdd 0 $vdd"
        foreach pin $pins {
            lappend lines "v_[node $tag $pin] [node $tag $pin] 0 pwl(0 0 1 0)"
        }
        foreach output $outputs {
            lappend lines "c_[node $tag $output] [node $tag $output] 0 [load]"
        }
        set nodes {}
        foreach port $ports { lappend nodes [node $tag $port] }
        lappend lines "x_$tag [join $nodes] $cell"
    }

    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"

    # leakage in every input state
    for {set code 0} {$code < [state_count]} {incr code} {
        dict for {pin value} [state $pins $code] {
            set level [expr {$value ? $vdd : 0}]
            foreach {tag cell} $cells {
                lappend lines "alter @v_[node $tag $pin]\[pwl\] = \[ 0 $level 1 $level \]"
            }
        }
        lappend lines "op"
        foreach {tag cell} $cells {
            lappend lines "echo \"leakage $code $tag \$&i(v_vdd_$tag)\""
        }
        lappend lines "destroy all"
    }

    # one transient for each input edge
    set ramp [ramp]
    set stop [expr {$start + $ramp + $settle}]
    foreach event [events] {
        set pin [dict get $event pin]
        set from [expr {[dict get $event edge] eq "rise" ? 0 : $vdd}]
        set to [expr {[dict get $event edge] eq "rise" ? $vdd : 0}]
        lappend lines "* run [dict get $event id]: $pin [dict get $event edge] [state_name [dict get $event state]]"
        set vectors {}
        foreach {tag cell} $cells {
            lappend lines "alter @v_[node $tag $pin]\[pwl\] = \[ 0 $from $start $from [expr {$start + $ramp}] $to \]"
            dict for {name value} [dict get $event state] {
                set level [expr {$value ? $vdd : 0}]
                lappend lines "alter @v_[node $tag $name]\[pwl\] = \[ 0 $level 1 $level \]"
            }
            lappend vectors "v([node $tag $pin])"
            foreach output $outputs { lappend vectors "v([node $tag $output])" }
            lappend vectors "i(v_vdd_$tag)" "i(v_[node $tag $pin])"
        }
        lappend lines "tran $largest $stop 0 $largest"
        lappend lines "wrdata [dict get $event file] [join $vectors]" "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ngspice runs

proc simulate {folder} {
    char::simulate $folder [lmap event [events] { dict get $event file }]
}

# leakage power of each cell in each input state, from the echo lines of the
# log: {TAG {POWER ...}} with the states in binary order
proc leakage {log vdd} {
    variable cells
    set text [char::check_log $log]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^leakage\M} $line]} { continue }
        if {![regexp {^leakage ([0-9]+) (\w+) (\S+)\s*$} $line - code tag current] || $code >= [state_count]
                || ![string is double -strict $current] || [string match -nocase *nan* $current]} {
            error "$log:$number: not a leakage line: $line"
        }
        if {[dict exists $found $tag $code]} {
            error "$log:$number: a second leakage of $tag in state $code"
        }
        dict set found $tag $code [expr {-$current * $vdd}]
    }
    set result [dict create]
    foreach {tag cell} $cells {
        for {set code 0} {$code < [state_count]} {incr code} {
            if {![dict exists $found $tag $code]} {
                error "$log: no leakage of $tag in state $code"
            }
            dict lappend result $tag [dict get $found $tag $code]
        }
    }
    return $result
}

# supply energy of an event, whole and less the CV2 of each rising output
proc energy {charge vdd load rising} {
    set total [expr {$charge * $vdd}]
    return [list $total [expr {$total - $rising * $load * $vdd * $vdd}]]
}

# the figures of one event for one cell: arcs {OUTPUT {edge delay
# transition}}, energies in J and the input pin's capacitance in F
proc measure_cell {waves event tag vdd} {
    variable start
    set pin [dict get $event pin]
    set edge [dict get $event edge]
    set input "v([node $tag $pin])"
    set arcs [dict create]
    set rising 0
    set moves [switching $event]
    dict for {output out_edge} $moves {
        lassign [measure::edge $waves $input $edge "v([node $tag $output])" $out_edge $vdd \
            $library::slew_low $library::slew_high] delay transition
        dict set arcs $output [dict create edge $out_edge delay $delay transition $transition]
        if {$out_edge eq "rise"} { incr rising }
    }

    # an output that does not switch must hold its level
    set after [logic [dict merge [dict get $event state] [list $pin [expr {$edge eq "rise"}]]]]
    dict for {output value} $after {
        if {![dict exists $moves $output]} {
            measure::settled $waves "v([node $tag $output])" [expr {$value ? "rise" : "fall"}] $vdd
        }
    }

    set end [lindex [measure::vector $waves time] end]
    set supply [measure::charge $waves "i(v_vdd_$tag)" $start $end]
    lassign [energy $supply $vdd [load] $rising] total internal
    set swing [expr {$edge eq "rise" ? $vdd : -$vdd}]
    set charge [measure::charge $waves "i(v_[node $tag $pin])" $start $end]
    return [dict create arcs $arcs total $total internal $internal capacitance [expr {$charge / $swing}]]
}

proc measure_event {folder event vdd} {
    variable cells
    set waves [measure::read_wrdata [file join $folder [dict get $event file]]]
    set result [dict create]
    foreach {tag cell} $cells {
        dict set result $tag [measure_cell $waves $event $tag $vdd]
    }
    return [dict merge $event [dict create cells $result]]
}

proc run {corner_name} {
    variable runs
    set corner [library::corner $corner_name]
    set vdd [dict get $corner vdd]
    set folder [file join $runs $corner_name]
    file mkdir $folder
    char::spiceinit $folder
    char::write_file [file join $folder deck.sp] [deck $corner]
    set begun [clock milliseconds]
    simulate $folder
    variable bench
    set lines [list "# written by benches/$bench.tcl from $folder/deck.sp"]
    lappend lines [list leakage [leakage [file join $folder ngspice.log] $vdd]]
    foreach event [events] {
        lappend lines [list run [measure_event $folder $event $vdd]]
    }
    lappend lines "# [llength [events]] transient runs in [expr {([clock milliseconds] - $begun) / 1000.0}] s"
    char::write_file [file join $folder results.tcl] [join $lines \n]\n
}

# stored results

proc read_results {path} {
    variable cells
    set text [library::read_text $path]
    set runs {}
    set leakage ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is list $line] || [llength $line] != 2 || [lindex $line 0] ni {run leakage}} {
            error "$path:$number: neither a run nor a leakage line"
        }
        if {[lindex $line 0] eq "leakage"} {
            set leakage [lindex $line 1]
        } else {
            lappend runs [lindex $line 1]
        }
    }
    if {[llength $runs] != [llength [events]]} {
        error "$path: [llength $runs] runs, not [llength [events]]"
    }
    foreach {tag cell} $cells {
        if {![dict exists $leakage $tag] || [llength [dict get $leakage $tag]] != [state_count]} {
            error "$path: no leakage of $tag in all [state_count] states"
        }
    }
    return [dict create runs $runs leakage $leakage]
}

# the slowest of a list of arcs {delay ...}; ties go to the first
proc worst {arcs} {
    set best ""
    foreach arc $arcs {
        if {$best eq "" || [dict get $arc delay] > [dict get $best delay]} {
            set best $arc
        }
    }
    if {$best eq ""} { error "no arcs to choose the worst from" }
    return $best
}

proc mean {values} {
    if {[llength $values] == 0} { error "no values to average" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# one cell's figures at one corner
proc summary {results tag} {
    variable pins
    variable outputs
    set arcs {}
    set totals {}
    set internals {}
    foreach pin $pins { set capacitance($pin) {} }
    foreach run [dict get $results runs] {
        set figures [dict get $run cells $tag]
        dict for {output arc} [dict get $figures arcs] {
            lappend arcs [dict merge $arc [dict create pin [dict get $run pin] \
                in_edge [dict get $run edge] state [dict get $run state] output $output]]
        }
        lappend totals [dict get $figures total]
        lappend internals [dict get $figures internal]
        lappend capacitance([dict get $run pin]) [dict get $figures capacitance]
    }
    set result [dict create worst [worst $arcs] \
        total_mean [mean $totals] total_max [tcl::mathfunc::max {*}$totals] \
        internal_mean [mean $internals] internal_max [tcl::mathfunc::max {*}$internals] \
        leakage [mean [dict get $results leakage $tag]]]
    foreach pin $pins {
        dict set result capacitance $pin [mean $capacitance($pin)]
    }

    # every arc, and the slowest from each input to each output
    dict set result arcs $arcs
    foreach pin $pins {
        foreach output $outputs {
            set path {}
            foreach arc $arcs {
                if {[dict get $arc pin] eq $pin && [dict get $arc output] eq $output} { lappend path $arc }
            }
            if {$path ne ""} { dict set result paths "$pin $output" [worst $path] }
        }
    }
    return $result
}

# Liberty

# the text of a group that opens at the brace at index open
proc group {text open} {
    set depth 0
    set at $open
    while {1} {
        set next_open [string first "\{" $text $at]
        set next_close [string first "\}" $text $at]
        if {$next_close < 0} { error "a Liberty group that opens at character $open never closes" }
        if {$next_open >= 0 && $next_open < $next_close} {
            incr depth
            set at [expr {$next_open + 1}]
        } else {
            incr depth -1
            set at [expr {$next_close + 1}]
            if {$depth == 0} { return [string range $text $open $next_close] }
        }
    }
}

# every group of a kind inside text, at any depth below it: {NAME BODY ...}
proc groups {text kind {name {[^")]*}}} {
    set pattern [format {\m%s\s*\(\s*"?(%s)"?\s*\)\s*\{} $kind $name]
    set result {}
    set at 0
    while {[regexp -indices -start $at $pattern $text match found]} {
        set body [group $text [lindex $match 1]]
        lappend result [string range $text {*}$found] $body
        set at [expr {[lindex $match 1] + [string length $body]}]
    }
    return $result
}

proc numbers {text path} {
    set result {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} { error "$path: '$word' in a table is not a number" }
        lappend result $word
    }
    return $result
}

proc liberty_cell {path cell} {
    set cells [groups [library::read_text $path] cell $cell]
    if {![dict exists $cells $cell]} { error "$path: no cell $cell" }
    return [dict get $cells $cell]
}

# the text of a group without its inner groups
proc own_text {body} {
    set kept ""
    set depth 0
    set from 0
    foreach brace [regexp -all -inline -indices {[{}]} $body] {
        set at [lindex $brace 0]
        if {[string index $body $at] eq "\{"} {
            if {$depth == 1} { append kept [string range $body $from [expr {$at - 1}]] }
            incr depth
        } else {
            incr depth -1
            if {$depth == 0} { append kept [string range $body $from [expr {$at - 1}]] }
        }
        if {$depth == 1} { set from [expr {$at + 1}] }
    }
    return $kept
}

proc liberty_area {path cell} {
    if {![regexp {(?:^|[\s;])area\s*:\s*([^;\s]+)\s*;} [own_text [liberty_cell $path $cell]] - area]} {
        error "$path: cell $cell has no area"
    }
    if {![string is double -strict $area]} { error "$path: the area of $cell is '$area'" }
    return $area
}

# the largest cell_rise or cell_fall of cell at the grid point over all its
# timing groups: {delay NS pin OUTPUT related INPUT table KIND}
proc liberty_worst {path cell} {
    variable point
    lassign $point row column
    set best ""
    foreach {pin body} [groups [liberty_cell $path $cell] pin] {
        foreach {- timing} [groups $body timing] {
            if {![regexp {related_pin\s*:\s*"?(\w+)"?} $timing - related]} {
                error "$path: a timing group of $cell pin $pin has no related_pin"
            }
            foreach kind {cell_rise cell_fall} {
                foreach {- table} [groups $timing $kind] {
                    if {![regexp {index_1\s*\(\s*"([^"]*)"} $table - index_1]
                            || ![regexp {index_2\s*\(\s*"([^"]*)"} $table - index_2]
                            || ![regexp {values\s*\(([^)]*)\)} $table - values]} {
                        error "$path: a $kind table of $cell $related to $pin lacks its indices or values"
                    }
                    set slew [lindex [numbers $index_1 $path] $row]
                    set load [lindex [numbers $index_2 $path] $column]
                    if {abs($slew / [lindex $library::transitions $row] - 1) > 0.01
                            || abs($load / [lindex $library::loads $column] - 1) > 0.01} {
                        error "$path: $cell $related to $pin has $slew ns and $load pF at index $row $column"
                    }
                    set rows [regexp -all -inline {"[^"]*"} $values]
                    set delay [lindex [numbers [string trim [lindex $rows $row] \"] $path] $column]
                    if {$delay eq ""} { error "$path: a $kind table of $cell $related to $pin is too small" }
                    if {$best eq "" || $delay > [dict get $best delay]} {
                        set best [dict create delay $delay pin $pin related $related table $kind]
                    }
                }
            }
        }
    }
    if {$best eq ""} { error "$path: $cell has no cell_rise or cell_fall table" }
    return $best
}

proc kit_liberty {corner_name} {
    variable kit_libraries
    set folder $kit_libraries
    if {$folder eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
        set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    }
    return [file join $folder sky130_fd_sc_hd__$corner_name.lib]
}

# report

proc describe {arc} {
    return "[dict get $arc pin] [dict get $arc in_edge] ([state_name [dict get $arc state]]) to [dict get $arc output] [dict get $arc edge]"
}

proc difference {bench liberty} {
    return [expr {($bench - $liberty) / $liberty}]
}

proc commit {} {
    variable root
    variable bench
    set hash [exec git -C $root rev-parse --short HEAD]
    set changed {}
    foreach line [split [exec git -C $root status --porcelain -- benches/$bench.tcl benches/kit.tcl] \n] {
        if {$line ne ""} { lappend changed [string range $line 3 end] }
    }
    if {$changed ne ""} {
        append hash " with [words $changed] changed"
    }
    return $hash
}

# a cell's worst delay beside the Liberty's at the same point: the figures
# with liberty and apart added, and the share by which they differ
proc compare {figures library cell} {
    set quoted [liberty_worst $library $cell]
    set share [difference [expr {[dict get $figures worst delay] * 1e9}] [dict get $quoted delay]]
    dict set figures liberty [format "%.3f (%s to %s %s)" [dict get $quoted delay] \
        [dict get $quoted related] [dict get $quoted pin] [string range [dict get $quoted table] 5 end]]
    dict set figures apart [format "%+.2f%%" [expr {100 * $share}]]
    return [list $figures $share]
}

proc transition_ns {} {
    variable point
    return [lindex $library::transitions [lindex $point 0]]
}

proc load_ff {} {
    return [format %.5g [expr {[load] * 1e15}]]
}

