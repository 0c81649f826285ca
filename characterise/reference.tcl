# Reference tables of one input pin at a fifth of the step, and the check of
# a Liberty file against them.
#
#   tclsh characterise/reference.tcl run DESCRIPTION NETLIST CORNER PIN FOLDER [SETTINGS]
#   tclsh characterise/reference.tcl tables DESCRIPTION NETLIST CORNER PIN FOLDER COMMAND OUTPUT
#   tclsh characterise/reference.tcl check REFERENCE LIBERTY NETLIST
#   tclsh characterise/reference.tcl study CORNER EXPECTED_FOLDER FOUND_FOLDER

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]

namespace eval reference {
    # delay and transition within 1% or 1 ps, energy within 3% or 0.5 fJ,
    # in the Liberty's units (ns and pJ)
    variable timing_share 0.01
    variable timing_floor 1e-3
    variable energy_share 0.03
    variable energy_floor 5e-4
}

# every edge of pin in every side state that switches an output, over the
# whole table
proc reference::runs {description pin} {
    set runs {}
    set id 0
    foreach edge {rise fall} {
        foreach state [char::side_states $description $pin] {
            if {[dict size [char::senses $description $pin $state]] == 0} { continue }
            for {set slew 0} {$slew < [llength $library::transitions]} {incr slew} {
                for {set load 0} {$load < [llength $library::loads]} {incr load} {
                    lappend runs [char::make_run [incr id] $pin $edge $state $slew $load]
                }
            }
        }
    }
    return $runs
}

# sha256 of a file, in hex
proc reference::digest {path} {
    if {![file isfile $path]} {
        error "cannot read $path: no such file"
    }
    set line [exec sha256sum $path]
    if {![regexp {^([0-9a-f]{64})\s} $line - digest]} {
        error "sha256sum gave no digest of $path: $line"
    }
    return $digest
}

# --- tables -------------------------------------------------------------------------

# tables of pin as the Liberty must hold them: each figure at each grid point
# is the largest over every side state that makes the arc. Timing is kept by
# {OUTPUT SENSE EDGE} and energy by {OUTPUT EDGE}, as internal_power has no
# sense, and input capacitance (charge over the swing) by the input's edge.
# With by_state set, each input edge and side state keeps tables of its own,
# with {INPUT_EDGE STATE} added to the key. Returns {FIGURE {KEY TABLE}} in
# ns, pJ and pF.
proc reference::tables {results vdd {by_state 0}} {
    set rows [llength $library::transitions]
    set columns [llength $library::loads]
    set found [dict create]
    foreach result $results {
        set point [list [dict get $result slew] [dict get $result load]]
        set edge [dict get $result edge]
        set source [list $edge [dict get $result state]]
        set entries {}
        dict for {output figures} [dict get $result outputs] {
            set arc [list $output [dict get $figures sense] [dict get $figures edge]]
            set energy_key [list $output [dict get $figures edge]]
            lappend entries delay $arc [expr {[dict get $figures delay] * 1e9}] \
                transition $arc [expr {[dict get $figures transition] * 1e9}] \
                energy $energy_key [expr {[dict get $figures energy] * 1e12}]
        }
        set sign [expr {$edge eq "rise" ? 1 : -1}]
        lappend entries capacitance [list $edge] [expr {$sign * [dict get $result charge] / $vdd * 1e12}]
        foreach {figure key value} $entries {
            if {$by_state} { lappend key {*}$source }
            if {[dict exists $found $figure $key $source $point]} {
                error "two runs of [dict get $result pin] [join $source] at point $point"
            }
            dict set found $figure $key $source $point $value
        }
    }
    if {[dict size $found] == 0} {
        error "no runs to make tables of"
    }
    set result [dict create]
    dict for {figure keys} $found {
        dict for {key sources} $keys {
            set table ""
            dict for {source points} $sources {
                if {[dict size $points] != $rows * $columns} {
                    error "[join $key] in [join $source] has [dict size $points] grid points, not [expr {$rows * $columns}]"
                }
                set state_table {}
                for {set slew 0} {$slew < $rows} {incr slew} {
                    set row {}
                    for {set load 0} {$load < $columns} {incr load} {
                        lappend row [dict get $points [list $slew $load]]
                    }
                    lappend state_table $row
                }
                if {$table eq ""} {
                    set table $state_table
                } else {
                    set table [lmap row_a $table row_b $state_table {
                        lmap a $row_a b $row_b { expr {max($a, $b)} }
                    }]
                }
            }
            dict set result $figure $key $table
        }
    }
    return $result
}

proc reference::write {path cell pin corner command digest count settings tables} {
    lappend lines "# generated by characterise/reference.tcl from ngspice runs at a fifth of the step; do not edit"
    lappend lines [list command $command]
    lappend lines [list cell $cell] [list pin $pin] [list corner $corner]
    lappend lines [list netlist $digest] [list runs $count] [list settings $settings]
    foreach figure {delay transition energy} {
        dict for {key table} [dict get $tables $figure] {
            lappend lines [list $figure $key [lmap row $table { lmap value $row { format %.6g $value } }]]
        }
    }
    char::write_file $path [join $lines \n]\n
}

# reads a reference file: a dict of its header fields and tables {FIGURE {KEY TABLE}}
proc reference::read_reference {path} {
    set text [library::read_text $path]
    set rows [llength $library::transitions]
    set columns [llength $library::loads]
    set fields [dict create tables [dict create]]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is list $line] || [llength $line] < 2} {
            error "$path:$number: not a reference line"
        }
        set keyword [lindex $line 0]
        switch -- $keyword {
            command - cell - pin - corner - netlist - runs - settings {
                if {[llength $line] != 2} { error "$path:$number: $keyword takes one value" }
                if {[dict exists $fields $keyword]} { error "$path:$number: a second $keyword line" }
                dict set fields $keyword [lindex $line 1]
            }
            delay - transition - energy {
                if {[llength $line] != 3} { error "$path:$number: $keyword takes a key and a table" }
                lassign $line - key table
                set length [expr {$keyword eq "energy" ? 2 : 3}]
                if {[llength $key] != $length} { error "$path:$number: $keyword key [list $key] has [llength $key] words, not $length" }
                if {[llength $table] != $rows} { error "$path:$number: [llength $table] rows, not $rows" }
                foreach row $table {
                    if {[llength $row] != $columns} { error "$path:$number: a row of [llength $row] entries, not $columns" }
                    foreach value $row {
                        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                            error "$path:$number: '$value' is not a number"
                        }
                    }
                }
                if {[dict exists $fields tables $keyword $key]} { error "$path:$number: a second $keyword table of [join $key]" }
                dict set fields tables $keyword $key $table
            }
            default { error "$path:$number: unknown line $keyword" }
        }
    }
    foreach keyword {command cell pin corner netlist} {
        if {![dict exists $fields $keyword]} { error "$path: no $keyword line" }
    }
    if {![regexp {^[0-9a-f]{64}$} [dict get $fields netlist]]} {
        error "$path: the netlist digest is no sha256"
    }
    foreach figure {delay transition energy} {
        if {![dict exists $fields tables $figure]} { error "$path: no $figure table" }
    }
    return $fields
}

# --- Liberty -----------------------------------------------------------------------

# the tokens of a Liberty text: {KIND TEXT} with KIND word, string, mark or
# comment; anything else between them fails
proc reference::tokens {text path} {
    set text [string map [list "\\\n" " "] $text]
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"[^"]*"|[(){};:,]|[^\s(){};:,"]+}
    set tokens {}
    set end 0
    foreach match [regexp -all -inline -indices $pattern $text] {
        lassign $match first last
        if {![string is space [string range $text $end [expr {$first - 1}]]]} {
            error "$path: cannot read '[string range $text $end [expr {$first - 1}]]'"
        }
        set token [string range $text $first $last]
        if {[string match /\** $token]} {
            lappend tokens [list comment $token]
        } elseif {[string index $token 0] eq "\""} {
            lappend tokens [list string [string range $token 1 end-1]]
        } elseif {[string length $token] == 1 && [string first $token "(){};:,"] >= 0} {
            lappend tokens [list mark $token]
        } else {
            lappend tokens [list word $token]
        }
        set end [expr {$last + 1}]
    }
    if {![string is space [string range $text $end end]]} {
        error "$path: cannot read '[string range $text $end end]'"
    }
    return $tokens
}

# Liberty groups as nested dicts: kind, arguments, attributes {NAME VALUE},
# complex {NAME {ARGUMENTS ...}} and groups {GROUP ...}
proc reference::parse {tokens path} {
    set position 0
    set top [parse_body $tokens position $path 1]
    if {[llength [dict get $top groups]] != 1} {
        error "$path: [llength [dict get $top groups]] top groups, not one library"
    }
    return [lindex [dict get $top groups] 0]
}

proc reference::take {tokens positionName path} {
    upvar 1 $positionName position
    if {$position >= [llength $tokens]} {
        error "$path: the text ends inside a group"
    }
    incr position
    return [lindex $tokens [expr {$position - 1}]]
}

proc reference::parse_body {tokens positionName path outermost {kind file} {arguments {}}} {
    upvar 1 $positionName position
    set group [dict create kind $kind arguments $arguments attributes {} complex {} groups {}]
    while {1} {
        if {$outermost && $position == [llength $tokens]} { return $group }
        lassign [take $tokens position $path] type text
        if {$type eq "comment"} { continue }
        if {!$outermost && $type eq "mark" && $text eq "\}"} { return $group }
        if {$type ne "word"} { error "$path: '$text' where a name belongs in $kind" }
        set name $text
        lassign [take $tokens position $path] type mark
        if {$type eq "mark" && $mark eq ":"} {
            set words {}
            while {1} {
                lassign [take $tokens position $path] type word
                if {$type eq "mark" && $word eq ";"} { break }
                lappend words $word
            }
            dict set group attributes $name [join $words]
            continue
        }
        if {$type ne "mark" || $mark ne "("} { error "$path: '$mark' after $name" }
        set values {}
        while {1} {
            lassign [take $tokens position $path] type word
            if {$type eq "mark" && $word eq ")"} { break }
            if {$type ne "mark"} { lappend values $word }
        }
        lassign [take $tokens position $path] type after
        if {$type eq "mark" && $after eq "\{"} {
            dict lappend group groups [parse_body $tokens position $path 0 $name $values]
        } elseif {$type eq "mark" && $after eq ";"} {
            set complex [dict get $group complex]
            dict lappend complex $name $values
            dict set group complex $complex
        } else {
            error "$path: '$after' after $name ($values)"
        }
    }
}

proc reference::children {group kind} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child kind] ne $kind} { continue }
        set child
    }]
}

proc reference::values {group kind path} {
    set found [children $group $kind]
    if {[llength $found] != 1} {
        error "$path: [llength $found] $kind tables in one group"
    }
    set rows [dict get [lindex $found 0] complex values]
    if {[llength $rows] != 1} {
        error "$path: $kind has [llength $rows] values lines"
    }
    set table {}
    foreach row [lindex $rows 0] {
        set entries [lmap word [split $row ,] { string trim $word }]
        foreach entry $entries {
            if {![string is double -strict $entry]} {
                error "$path: '$entry' in $kind is not a number"
            }
        }
        lappend table $entries
    }
    return $table
}

# the tables of cell that name pin as their related pin, in the form of
# reference::tables
proc reference::liberty_tables {path cell pin} {
    set library [parse [tokens [library::read_text $path] $path] $path]
    set cells [lmap group [children $library cell] {
        if {[dict get $group arguments] ne [list $cell]} { continue }
        set group
    }]
    if {[llength $cells] != 1} {
        error "$path: [llength $cells] cell groups of $cell"
    }
    set result [dict create delay {} transition {} energy {}]
    foreach output [children [lindex $cells 0] pin] {
        if {![dict exists $output attributes direction] || [dict get $output attributes direction] ne "output"} { continue }
        set name [lindex [dict get $output arguments] 0]
        foreach timing [children $output timing] {
            if {[dict get $timing attributes related_pin] ne $pin} { continue }
            set sense [dict get $timing attributes timing_sense]
            if {![regexp {^(positive|negative)_unate$} $sense - sense]} {
                error "$path: $name from $pin has timing_sense $sense"
            }
            foreach edge {rise fall} {
                foreach {figure kind} [list delay cell_$edge transition ${edge}_transition] {
                    set key [list $name $sense $edge]
                    if {[dict exists $result $figure $key]} {
                        error "$path: two $kind tables of $name $sense from $pin"
                    }
                    dict set result $figure $key [values $timing $kind $path]
                }
            }
        }
        foreach power [children $output internal_power] {
            if {[dict get $power attributes related_pin] ne $pin} { continue }
            foreach edge {rise fall} {
                set key [list $name $edge]
                if {[dict exists $result energy $key]} {
                    error "$path: two ${edge}_power tables of $name from $pin"
                }
                dict set result energy $key [values $power ${edge}_power $path]
            }
        }
    }
    return $result
}

# --- check -------------------------------------------------------------------------

# whether value lies within share or floor of reference, whichever is wider
proc reference::within {value reference share floor} {
    return [expr {abs($value - $reference) <= max($share * abs($reference), $floor)}]
}

# the largest relative difference of each figure of found from expected, as
# {FIGURE {SHARE KEY ROW COLUMN FOUND EXPECTED}}, every entry out of its
# bound, as {SHARE FIGURE KEY ROW COLUMN FOUND EXPECTED}, worst first, and
# the largest difference in the table's unit, as the first. Each
# key of expected must be in found and no other. Capacitance has no bound
# and is only compared.
proc reference::compare {expected found where {figures {delay transition energy}}} {
    variable timing_share
    variable timing_floor
    variable energy_share
    variable energy_floor
    set worst [dict create]
    set farthest [dict create]
    set failures {}
    set bounds [dict create delay [list $timing_share $timing_floor] transition [list $timing_share $timing_floor] \
        energy [list $energy_share $energy_floor]]
    foreach figure $figures {
        set wanted [dict get $expected $figure]
        set had [dict get $found $figure]
        foreach key [dict keys $had] {
            if {![dict exists $wanted $key]} {
                error "$where: a $figure table of [join $key] that the reference does not hold"
            }
        }
        dict for {key table} $wanted {
            if {![dict exists $had $key]} {
                error "$where: no $figure table of [join $key]"
            }
            set row 0
            foreach want_row $table have_row [dict get $had $key] {
                if {[llength $have_row] != [llength $want_row]} {
                    error "$where: $figure of [join $key] has a row of [llength $have_row] entries, not [llength $want_row]"
                }
                set column 0
                foreach want $want_row have $have_row {
                    set difference [expr {abs($have - $want) / max(abs($want), 1e-30)}]
                    if {![dict exists $worst $figure] || $difference > [lindex [dict get $worst $figure] 0]} {
                        dict set worst $figure [list $difference $key $row $column $have $want]
                    }
                    set distance [expr {abs($have - $want)}]
                    if {![dict exists $farthest $figure] || $distance > [lindex [dict get $farthest $figure] 0]} {
                        dict set farthest $figure [list $distance $key $row $column $have $want]
                    }
                    if {[dict exists $bounds $figure] && ![within $have $want {*}[dict get $bounds $figure]]} {
                        lappend failures [list $difference $figure $key $row $column $have $want]
                    }
                    incr column
                }
                incr row
            }
        }
    }
    return [list $worst [lsort -real -decreasing -index 0 $failures] $farthest]
}

# compares the Liberty's tables of the reference's pin with the reference;
# any entry out of its bound fails, naming the worst. Returns the worst of
# each figure, as reference::compare does.
proc reference::check {reference_path liberty_path netlist} {
    set reference [read_reference $reference_path]
    set digest [digest $netlist]
    if {$digest ne [dict get $reference netlist]} {
        error "$netlist differs from the netlist that $reference_path was made from (sha256 $digest, not [dict get $reference netlist]); run make reference to make it again"
    }
    set pin [dict get $reference pin]
    set liberty [liberty_tables $liberty_path [dict get $reference cell] $pin]
    lassign [compare [dict get $reference tables] $liberty "$liberty_path, tables from $pin"] worst failures
    if {$failures ne ""} {
        lassign [lindex $failures 0] difference figure key row column have want
        error "$liberty_path: entries outside the reference's bounds: [llength $failures]; the worst, $figure of [join $key] from $pin at ($row, $column), is $have against $want"
    }
    return $worst
}

proc reference::report {worst {unit %}} {
    set lines {}
    dict for {figure entry} $worst {
        lassign $entry difference key row column have want
        if {$unit eq "%"} {
            set amount [format "%.3f%%" [expr {100 * $difference}]]
        } else {
            set amount [format "%.4g %s" $difference [dict get {delay ns transition ns energy pJ capacitance pF} $figure]]
        }
        lappend lines [format "%s: largest difference %s, %s at (%d, %d), %.6g against %.6g" \
            $figure $amount [join $key] $row $column $have $want]
    }
    return $lines
}

# --- command line -------------------------------------------------------------------

proc reference::main {arguments} {
    set usage "usage: reference.tcl run DESCRIPTION NETLIST CORNER PIN FOLDER \[SETTINGS\]\n       reference.tcl tables DESCRIPTION NETLIST CORNER PIN FOLDER COMMAND OUTPUT\n       reference.tcl check REFERENCE LIBERTY NETLIST\n       reference.tcl study CORNER EXPECTED_FOLDER FOUND_FOLDER"
    switch -- [lindex $arguments 0] {
        run {
            if {[llength $arguments] ni {6 7}} { error $usage }
            lassign $arguments - path netlist corner_name pin folder settings
            if {$settings eq ""} { set settings reference }
            set description [description::read $path]
            if {$pin ni [char::inputs $description]} {
                error "$pin is not an input of [dict get $description cell]"
            }
            char::options $settings
            char::run_folder $description $netlist [library::corner $corner_name] $folder \
                [runs $description $pin] $settings
        }
        tables {
            if {[llength $arguments] != 8} { error $usage }
            lassign $arguments - path netlist corner_name pin folder command output
            set description [description::read $path]
            set results [char::read_results $folder]
            set expected [llength [runs $description $pin]]
            if {[llength $results] != $expected} {
                error "$folder holds [llength $results] runs, not the $expected of every edge and side state of $pin"
            }
            write $output [dict get $description cell] $pin $corner_name $command [digest $netlist] \
                [llength $results] [list options [char::options reference] share $char::reference_share] \
                [tables $results [dict get [library::corner $corner_name] vdd]]
        }
        check {
            if {[llength $arguments] != 4} { error $usage }
            puts [join [report [check {*}[lrange $arguments 1 end]]] \n]
        }
        study {
            if {[llength $arguments] != 4} { error $usage }
            lassign $arguments - corner_name expected_folder found_folder
            set vdd [dict get [library::corner $corner_name] vdd]
            set expected [char::read_results $expected_folder]
            set found [char::read_results $found_folder]
            foreach by_state {1 0} name {"each side state" "largest over side states"} {
                set wanted [tables $expected $vdd $by_state]
                set had [tables $found $vdd $by_state]
                lassign [compare $wanted $had $found_folder {delay transition energy capacitance}] worst failures farthest
                puts "$name: [llength $failures] entries outside the bounds"
                puts [join [report $worst] \n]
                puts [join [report $farthest unit] \n]

                # the point at which the Liberty reads capacitance
                set first [dict create]
                foreach figure {wanted had} {
                    dict for {key table} [dict get [set $figure] capacitance] {
                        dict set first $figure capacitance $key [list [list [lindex $table 0 0]]]
                    }
                }
                lassign [compare [dict get $first wanted] [dict get $first had] $found_folder capacitance] worst
                puts "at (0, 0): [join [report $worst] \n]"
            }
        }
        default { error $usage }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reference::main $argv} message]} {
        puts stderr "reference.tcl: $message"
        exit 1
    }
}
